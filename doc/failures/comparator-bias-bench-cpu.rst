=====================================
Comparator and bias benches over CPU
=====================================

Cause
=====

The comparator bench ran each window for 62.6 ns: a 5 ns hold, a ramp of
vint from 12 mV under the nominal tap to 12 mV over it at 1.5 mV a
reference cycle, and two cycles at the top. Every cycle took about 290 time
steps at a 20 ps maximum step, half of them at the two clock edges, so a run
took 47 s of CPU at tt and the bench 92 to 105 s a corner. The bias bench
ran 1200 ns at a 0.2 ns maximum step, 6040 steps and about 21 s a run, while
the block rests for all but a few nanoseconds after each event.

Attempts
========

1. The comparator's ramp source was stepped up by its lag (slope times
   200 ohm times 7.5 pF, 0.70 mV) when the ramp started, so that vint would
   move by a whole step from the first cycle. The lag does not follow that
   time constant. Without the source step, one cycle into the ramp vint
   lagged the source by 0.24 mV where the time constant alone gives
   0.61 mV, and the lag grew to 0.86 mV before it settled near 0.66 mV.
   With the step, vint still moved by up to 1.59 mV a cycle at a 1.5 mV
   step (tt, schematic), against up to 1.58 mV without it. The source step
   was dropped.

2. A 200 ps maximum step in the comparator deck ended the transient at the
   second evaluation (4.8 ns, tt) with "Timestep too small" on nbias.
   100 ps ran and gave the same samples as 20 ps.

3. The bias deck at a 1 ns maximum step gave every window mean to its
   last printed digit at tt and -40 C, but the step after wide rose was
   0.35 ns, vth_high read 1.4 mV off the 0.2 ns run at 600.75 ns, and the
   taps' settling time read 0.745 ns against 0.887 ns from a run with a
   breakpoint every 10 ps.

Fix
===

Each comparator window now starts from its supply ramp's state and ramps
vint from 5.4 mV under the tap that the ladder gives in that state to
5.4 mV over it, at 1.35 mV a cycle, with the first clock edge at 1.6 ns.
The run ends at 29 ns and the maximum step is 50 ps. A trip that is not
bounded by two ramp samples at most 1.5 mV apart, or that comes at the
first evaluation, is refused. The bias deck runs at a 1 ns maximum step
with a breakpoint every 0.1 ns for 4 ns after wide rises, and the start and
settling times are interpolated between samples. The settling time at tt
and -40 C is then 0.890 ns against 0.887 ns at a breakpoint every 10 ps.

At tt, ss and ff the comparator bench takes 36 to 41 s of ngspice CPU a
corner against 92 to 105 s, and a bias run 3.2 to 5.2 s against 18.7 to
22.4 s, on the same shared host. The remaining comparator time is about 210 time steps a cycle at
the clock edges and two supply ramps of 2.5 to 3.3 s each.
