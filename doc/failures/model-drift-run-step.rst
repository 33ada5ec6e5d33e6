Drift runs not shortened by a longer model step
===============================================

Cause
-----
The four drift runs of the model bench take about 65 s of its ngspice CPU
at tt, 15 to 19 s each for 22 to 24 µs. Their maximum step is 200 ps, so a
longer one was tried to cut them. The first 8 µs of drift_n08_up at tt
(model fitted on 71b90de) were run again with only the maximum step of the
deck and of the ring changed, and the time points of every step were
written out. The following table gives the outcome.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Time points
     - CPU
     - Lock
   * - 200 ps
     - 134,813
     - 6.41 s
     - 2.9278 µs
   * - 400 ps
     - 123,716
     - 6.26 s
     - 2.9278 µs
   * - 800 ps
     - 126,141
     - 6.73 s
     - 2.9150 µs

At 200 ps the run takes about 53 time points a reference period in lock, of
which only about 10 are steps held to the maximum. About 31 follow the
reference's rise, where the divided edge, the detector and pump events and
the reset 40 ps later each cut the step to a fraction of a picosecond, from
which it doubles back up. About 11 follow the reference's 50 ps fall. A
longer maximum step therefore removes few points, and at 800 ps the CPU
even rose.

Fix
---
The drift runs keep their 200 ps step. The model bench's CPU is cut in
the fit instead, whose ring windows now restart from the stored operating
point.
