Oscillator range bench over its run time
========================================

Cause
-----
The first vco_range bench held each vint level for six periods at 0.55 of the
planned band frequency, with a time step of one hundredth of a cycle. At tt and
25 C it took 1036 s of ngspice CPU time (582 s on two workers), more than twice
its budget of 4 minutes. About 5 ms of CPU goes into every step of the bias and
oscillator deck, so the run time follows the number of steps alone.

Fix
---
A run with the time step swept from 0.5 to 4 ps (band 8 at vmid, tt) moved the
5 GHz period by 0.015 % at 1 ps, 0.07 % at 2 ps and 0.4 % at 4 ps, so the bench
now takes 50 steps a cycle of the fastest expected frequency. Each window holds
four periods at 0.7 of the band plan after 0.2 ns of settling, and three whole
periods are measured. A first cut with three periods a window lost an edge at
ss and -40 C and failed, as it must. With the 25 C reference runs the bench now
takes 385 to 480 s of CPU time per corner and temperature (tt, ss and ff at -40
and 125 C), which is still above its budget on two workers at ff.
