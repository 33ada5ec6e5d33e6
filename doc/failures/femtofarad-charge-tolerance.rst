=====================================================
Time step held small because of the charge tolerance
=====================================================

Cause
=====

The comparator bench ran at a 2 ps maximum step and the pump bench's static
runs at 5 ps, because longer steps aborted at the latch's evaluation edge
or at the detector's edges. The cause is ngspice's default charge
tolerance of 1e-14 C, which is larger than the whole charge of any node
in these blocks (a femtofarad at 0.7 V holds 7e-16 C). The truncation error
therefore never limited the step, ngspice took the whole maximum step
across an edge of a few picoseconds, and only the maximum step held the
runs together.

Fix
===

The pump and comparator decks set chgtol to 1e-18 C, so the truncation
error follows every edge, and their maximum step is 20 ps. At ss, code 3,
vint 0.3 vdd, the static deck gives a reset pulse of 45.86 ps and a
zero-charge offset of -3.93 ps against 45.89 ps and -3.89 ps from a 1 ps
maximum step, where the old 5 ps step gave 46.79 ps and -4.12 ps, and its
CPU time fell from 21 s to 14 s. The comparator's search deck at tt gives
the same trip points (-1.500 and 1.486 mV) and decision delay (70.2 ps) as
at 2 ps, in 27 s of CPU against 119 s.
