==========================================
Integral capacitor read through the vmid buffer
==========================================

Cause
=====

The first block fit read both filter capacitors from the susceptance at
1 GHz and gave Cint as 1.16 pF at tt against its drawn 7.5 pF, and Cp as
357 fF against 370 fF. At 1 GHz the 7.5 pF capacitor is 21 Ω, and the vmid
buffer's output impedance, which is in series with both capacitors, is
larger than that.

Fix
===

Cint is read at 100 kHz and Cp at 30 MHz, near the ripple pole, where the
loop uses them. The fit then gives 7.50 pF and 360 fF at tt, and R as
12.02 kΩ from the conductance at 100 kHz.
