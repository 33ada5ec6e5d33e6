Lock-window sweep over the range bench's time
=============================================

Cause
-----
The first bench that measured Ki over the lock window swept seven vint levels
at both temperature extremes for every band whose search window holds a
target frequency (nine bands at ss), after the search-window sweep of all
sixteen bands and a vmid run of each at the other extreme. With 1.2 ns of
settling and four periods a window at 50 steps a cycle of 1.3 times the band
plan, one run at ss and -40 C took 190,000 time steps and 1244 s of ngspice
CPU time on a loaded host, against 456 s for each run of the previous bench.

Fix
---
Each run now sweeps the lock window only at the other temperature extreme,
so the two runs of a corner still give Ki over the lock window at both
extremes. The vmid run at the other extreme is kept only for bands outside
that sweep. Each window settles for 0.25 ns plus 6 ns per volt of its own
step (the first follows the operating point), holds two periods of its own
expected rate at 0.8 of the band plan and measures one, and the step is 50
a cycle of the band plan's rate without the 1.3 margin. The Kp runs hold
vint still and measure three periods, and Ki at each ratio's operating point
is taken from the search-window curve, which is flat within 8 % now. A run
then takes 39,000 to 41,000 time steps at tt and ss, against about 52,000
for the previous bench and 190,000 for the first cut.
