Transistor runs at a 3 ps step
==============================

Cause
-----
The ten-cycle transistor run and its trim and probe runs take about 800 s of
CPU a corner at their 2 ps step, so a 3 ps step was tried. The ten-cycle
deck of the tt sign-off run (commit 71b90de) was first run unchanged
except for its step: at 3 ps it took 386 s against 640 s, at 4 ps 316 s,
but the first divided edge came 18 and 43 ps earlier. The trapezoidal
step shortens the ring's period by about 0.8 % at 3 ps, so the run's
errors are set by the step rather than the loop.

The whole loop bench at tt was then run with the trim and probe runs at
3 ps as well, so that the trim takes the step's own frequency out. The
transistor run took 426 s of CPU. The pre-advance drift became −0.225 ps
a cycle (−0.083 ps at 2 ps), cycle_diff_pct 2.2 % (0.46 %) and the spur
−82.0 dBc (−83.1 dBc). Power and duty cycle were unchanged.

Fix
---
None. The runs keep their 2 ps step, because at 3 ps the drift before the
advance is larger than the 0.2 ps a cycle aimed at.
