Loop bench steps not lengthened by the charge tolerance
=======================================================

Cause
-----
The loop bench takes about 30 minutes of ngspice CPU a corner. Nearly all of
it goes into two runs of about 13 minutes each: the settling run (trapezoidal
integration, default charge tolerance, 5 ps maximum step, 560 ns) and the
transistor run (1.5 ps fixed step, 33 ns). At ff on the blocks as they stood
before the present ring and detector sizes, they took 12:43 and 13:16 of wall
time, each alone on its core.

The block benches run at a 20 ps maximum step once chgtol is 1e-18 C, so the
same setting was tried on both loop runs, each deck taken unchanged from that
ff run except for its options and steps. The table below gives the outcome.

.. list-table::
   :header-rows: 1

   * - Run
     - Integration and charge tolerance
     - Maximum step
     - Outcome
   * - settling
     - trapezoidal, 1e-18 C
     - 20 ps
     - timestep too small at 0.333 ns, node ref
   * - settling
     - trapezoidal, 1e-16 C
     - 20 ps
     - timestep too small at 0.383 ns, node ref
   * - settling
     - gear, default
     - 20 ps
     - timestep too small at 0.626 ns, node nbias
   * - settling
     - gear, 1e-16 C
     - 20 ps
     - timestep too small at 0.621 ns, node ref
   * - settling
     - gear, 1e-18 C
     - 20 ps
     - not ended after 9.2 minutes of CPU, stopped
   * - transistor
     - trapezoidal, 1e-18 C
     - 10 ps, step adapting
     - not ended after 13.8 minutes of CPU, stopped

Every stop of the settling run came before the first reference edge at
0.99 ns, while the ring's divided clock was still low, so the long steps
fail in the settling blocks themselves and not at a detector edge. Where
the charge tolerance is tight enough for the run to go on, the truncation
error follows every edge of the detector, pumps and ring, and the step it
allows is as short on average as the fixed steps in use. The transistor run
holds a 5 GHz ring whose stages switch nearly all the time, so an adapting
step gains nothing over the 1.5 ps that the dividers need.

Fix
---
Neither run changes: the settling run keeps trapezoidal integration at a
5 ps maximum step with the default charge tolerance, and the transistor run
its 1.5 ps fixed step. The charge tolerance of 1e-18 C shortens runs only
where long quiet stretches lie between edges, as in the block benches. A cut
in the loop bench's CPU time must come from a shorter settling run or fewer
transistor cycles, which changes what the bench measures.
