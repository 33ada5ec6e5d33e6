Comparator hysteresis from the set-reset load
=============================================

Cause
-----
The first comp_high drove the NAND set-reset gates straight from the
StrongARM outputs. The NAND input capacitance depends on the latch state, so
the output that had to fall carried more load in one state than the other. The
comparator bench at tt (lock window, schematic) tripped 15.2 mV above the
0.70 vdd tap, and the search-window run found no trip within 20 mV.

Fix
---
Each StrongARM output now drives one equal inverter, and the inverted pair
feeds the set-reset latch (NOR in comp_high, NAND in comp_low). In the
comparator bench at tt (schematic, both windows, driven from the bias block's
ladder) every trip point then lies within 1.6 mV of its tap, against 15.2 mV
before. That bench ramps vint upwards only, at 1.5 mV a reference cycle, so
it resolves the trip to 0.75 mV but does not measure the trip on a falling
ramp. Hysteresis is therefore bounded only by the match between the rising
trip and the tap.
