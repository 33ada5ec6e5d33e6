Settling run at a longer step
=============================

Cause
-----
The settling run took 943 s of the loop bench's 2013 s of ngspice CPU at tt
(commit 3effd9f, on a loaded machine) at a 5 ps maximum step with the
default charge tolerance. Its first 40 ns were run again from the same deck
with other step controls, each against a run at a charge tolerance of
1e-18 C taken as the reference. The following table gives the CPU of each
40 ns run and the largest difference of its per-cycle phase error from the
reference over the first 13 cycles, where the error falls from 319 ps to
28 ps.

.. list-table::
   :header-rows: 1

   * - Reference source
     - Charge tolerance
     - Maximum step
     - CPU
     - Largest difference
   * - 200 Ω
     - default
     - 5 ps
     - 51.3 s
     - 0.31 ps
   * - 200 Ω
     - 1e-18 C
     - 20 ps
     - 55.9 s
     - reference
   * - 200 Ω
     - 1e-17 C
     - 20 ps
     - 47.3 s
     - 0.04 ps
   * - 200 Ω
     - 1e-16 C
     - 20 ps
     - 34.3 s
     - 0.56 ps
   * - 200 Ω
     - default
     - 8 ps
     - 40.7 s
     - 1.52 ps
   * - 200 Ω
     - default
     - 10 ps
     - 37.4 s
     - 1.93 ps, vint 31 µV low
   * - ideal
     - default
     - 20 ps
     - stopped at 1.34 ns
     - timestep too small, node nbias
   * - ideal
     - 1e-18 C
     - 20 ps
     - 52.9 s
     - 0.44 ps
   * - ideal
     - 1e-16 C
     - 20 ps
     - 37.0 s
     - 0.53 ps
   * - ideal
     - 1e-17 C
     - 40 ps
     - 39.8 s
     - 0.44 ps

A reference source without its 200 Ω moves every error by a steady 0.44 ps,
because the detector's input no longer loads the edge, so it was not taken.
The whole settling run at 1e-16 C and 20 ps stopped at 437.8 ns with
"timestep too small" on node ref, just after a falling reference edge, after
341 s of CPU, and was then run again at 5 ps.

Fix
---
The settling run takes a 20 ps maximum step at a charge tolerance of
1e-17 C, with the reference kept behind its 200 Ω. The whole run at tt then
took 577.5 s of CPU instead of 943.3 s on the same loaded machine, and gave
a static error of −0.34 ps (0.10 ps before) and a settling time of 372.2 ns
(381.8 ns before). Over the first 40 ns the 5 ps run itself lies 0.31 ps
from the 1e-18 C reference and the new one 0.04 ps, so these moves are of
the size of the old run's own integration error. Where the first try stops
with "timestep too small", the run is made again at the old 5 ps step with
the default charge tolerance. At ss the first try ran
through (531.4 s against 1016.9 s, static error −1.93 ps against −1.81 ps,
settling time 433.0 ns against 439.4 ns). At ff it stopped at 0.20 ns with
"timestep too small" on node ref, before the first reference edge, after
3.9 s of CPU, so ff keeps the 5 ps run.

With the detector started in reset (loop detector start note), the first
try went through at every corner, so a 40 ps maximum step was tried on the
settling deck of the loop bench at tt, unchanged otherwise. It took 34,223
time points against 46,291 at 20 ps, and its per-cycle errors lay within
0.054 ps of the 20 ps run over all 175 cycles (static error −0.340 against
−0.338 ps, settling time 372.2 ns in both). An 80 ps step was then tried
on the settling decks of the sign-off run on commit 27db4d0 at tt and ff.
It took 29,165 and 30,079 time points against 34,258 and 35,271 at 40 ps,
its errors lay within 0.028 and 0.022 ps of the 40 ps run, and the static
errors agreed within 0.003 ps. The settling time at tt moved by one cycle
(372.2 against 375.4 ns), because the error crosses the 2 ps band there
within that much. The first try is now 80 ps, then 40 ps, then 20 ps, then
5 ps at the default tolerance.
