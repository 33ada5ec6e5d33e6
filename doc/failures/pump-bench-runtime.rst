================================
Pump bench static runs too slow
================================

Cause
=====

The first pump bench ran each static-offset deck for eight reference cycles
at a 0.5 ps maximum step. Each deck of about 250 BSIM-CMG devices took
seven minutes at tt, and signoff stopped the bench after ten. A 10 ps
maximum step ended the transient at 0.19 ns with "Timestep too small" on the
bias block's nbias node, as in the comparator bench.

Fix
===

The runs use a 5 ps maximum step and measure three cycles after one of
settling, which the 0.5 ps run had shown to be enough. Against that run at
tt, code 3, the zero-charge offset moved by at most 0.3 ps at 0.3 and
0.5 vdd. The bench then takes 90 s of wall time at tt on two workers.
