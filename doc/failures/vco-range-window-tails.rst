Oscillator range windows stopped at their last crossing
=======================================================

Cause
-----
The vco_range bench took 155 s of ngspice CPU at tt and 125 C and 165 s at
tt and -40 C (vco_range bench at tt on commit 71b90de, schematic), in
20,736 and 19,827 time points at about 7.5 ms each (3.8 Newton iterations
a point). Each restarted window is sized for the slowest rate it may see,
and the crossing that ends its reading came at 69 to 95 % of its length,
so about 10 % of the points followed the last read crossing. Of the rest,
about half are the ring's start before the first whole period, and the
lock windows take the step of their band at 0.70 vdd at every level. The
restarted windows and their steps are set as the range bench notes
(Oscillator range bench over its CPU) describe, and each cut of them moved
the readings by several MHz, so only the points past the last read
crossing were taken out.

Attempts
--------
A chain of ngspice stop conditions on the crossings of out, each followed
by resume, was tried on the lock run of band 0 at -40 C from the run at
tt and 125 C (seven windows). Every resume printed the initial transient solution again and
started the analysis anew, the chain ended after the first rising edge,
and the run took 19.6 s of CPU against 8.6 s.

A single stop condition on time, after which the next falling crossing of
out stops the window, ended each window at the right crossing. ngspice
places a breakpoint at such a time, so every point after it moved: at the
same index out differed by up to 0.72 V from the run without the condition,
and the crossings read from those points with it.

Fix
---
The same condition is taken on an elapsed-time source, 1 V a nanosecond and
tied to nothing, which places no breakpoint. A window stops at the first
falling crossing after half a slowest period before its end. On commit
65b6733 the six runs took 9 to 10 % fewer time points (20,736 to 18,742 at
tt and 125 C), and no window had to be run again. Each deck of the run at
tt and 125 C, run side by side with the same deck before the change, took
157.4 s of CPU in all against 172.3 s. Every frequency reading moved by
less than 1 ppm, from rounding in the larger matrix. The most was 5 kHz,
band 15 at 125 C in the run at ss and -40 C, which took drift_ghz_b15 from
-0.226186 to -0.226191 GHz. The bench still spends about nine tenths of its
CPU on the ring's start and one whole period in each window at the step of
its stepped run, so it stays far from a third below its earlier CPU.
