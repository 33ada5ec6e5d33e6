Settling run not stopped at the settling time
=============================================

Cause
-----
The settling run lasts 560 ns, and the settling time at tt was 381.8 ns
(loop bench at tt on commit 3effd9f), so a run stopped after the settling
time and 20 more cycles was tried on paper to save a fifth of its CPU. The
settled check and the settling time were taken again from that run's own
record cut at each cycle. The error creeps towards its final value by about
0.1 ps a cycle over the whole tail, so both figures follow the length of the
record rather than the loop. The following table gives the figures of the
cut records.

.. list-table::
   :header-rows: 1

   * - Record ends at
     - Settled
     - Settling time
     - Static error
   * - 317.8 ns
     - yes
     - 257.0 ns
     - −5.90 ps
   * - 381.8 ns
     - yes
     - 308.2 ns
     - −2.86 ps
   * - 445.8 ns
     - yes
     - 343.4 ns
     - −1.20 ps
   * - 509.8 ns
     - yes
     - 365.8 ns
     - −0.31 ps
   * - 557.8 ns
     - yes
     - 381.8 ns
     - 0.10 ps

Fix
---
None. The run keeps its 560 ns, because every shorter record gives a shorter
settling time and a larger static error for the same loop. The CPU is cut by
the step control instead (settling-run charge tolerance note).
