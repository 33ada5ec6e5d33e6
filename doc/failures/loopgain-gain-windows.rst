=====================================
Loopgain gain runs with short windows
=====================================

Cause
=====

The loopgain bench spends most of its CPU in the gain runs, three windows
at each ratio's operating point in every band that can lock it. Each window
is sized to hold four periods at 0.68 of the target, and the step is 50 a
cycle of 1.15 times the target. A cut sized the windows for 0.92 of the
target and the step for 1.08 of it, which took about 30 % off every gain
run at tt.

Kp then moved by up to 16 % (N = 12, band 5, 1.089 to 0.911 GHz/V), the
least bandwidth from 9.88 to 9.14 MHz and the least phase margin from 63.5°
to 61.7°. Kp is the difference of two windows 20 mV apart on vprop, about
23 MHz at 2.5 GHz, and each window averages fewer periods when it is
shorter. Band 9 at N = 16, whose operating point lies at the search
window's edge, also moved inside the window and added a point. Shifting
the same three windows by 37 or 91 ps at tt moved Kp by up to 6 % and Ki
by 0.5 %, which is the resolution of the gain runs as they stand.

Fix
===

The gain runs keep their windows and step. The loopgain bench saves its
CPU on the operating points of the ring runs and on the blocks run
instead.
