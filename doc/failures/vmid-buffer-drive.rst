vmid buffer short of drive at 150 uA
====================================

Cause
-----
With output devices of ten times their mirror loads, a 150 uA load pulled
the PMOS output gate of the vmid buffer down to 0.11 V at ss, 125 C, and vmid
moved by 73 mV (DC sweep of the bias block, schematic). The output pair was
in strong inversion before it reached the load current.

Fix
---
The output devices were made 32 (PMOS) and 24 (NMOS) times their loads. The
bias bench at every corner and both temperature extremes then gave at most
6.4 mV of vmid movement for 150 uA either way.
