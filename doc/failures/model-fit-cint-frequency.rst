===============================================
Integral capacitor read through the vmid buffer
===============================================

Cause
=====

The first block fit read both filter capacitors from the susceptance at
1 GHz and gave Cint as 1.16 pF at tt against its drawn 7.5 pF, and Cp as
357 fF against 370 fF. At 1 GHz the 7.5 pF capacitor is 21 Ω, and the vmid
buffer's output impedance, which is in series with both capacitors, is
larger than that.

A second cut read Cint at 100 kHz and Cp at 30 MHz (7.50 pF and 360 fF at
tt), but with the planted capacitor-unit fault (370 pF) the susceptance at
30 MHz came out negative, since the buffer's impedance then dominates, and
the loopgain bench stopped instead of reporting the lost phase margin.

Fix
===

The filters are measured in a run of their own in which both pumps have
their vmid pins on an ideal source and every switch off. R is read from the
conductance at 100 kHz, Cp from the susceptance at 30 MHz and Cint from the
susceptance at 100 kHz. At tt that gives 12.000 kΩ, 372.7 fF (the drawn
370 fF and its wire load) and 7.503 pF, and 370 pF with the fault.
