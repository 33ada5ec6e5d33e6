=====================================
Oscillator range bench over its CPU
=====================================

Cause
=====

The vco_range bench took 2488 s of ngspice CPU over its six runs (tt, ss and
ff at -40 and 125 C), 382 to 402 s of wall time each. At tt and 125 C its 36
ngspice runs took 41,200 time steps. Every step is held to the maximum step
(50 a cycle at the fastest level of a run) and costs about four Newton
iterations of 2 ms, 92 % of it in the BSIM-CMG model code, so the CPU time
follows the number of steps. Of those steps, 35 % went into the settling
after each step of vint or vprop (0.25 ns plus 6 ns per volt), 6 % into the
ring's start in each run, and 18 % into window time before the first and
after the last measured edge, because windows were sized for 0.8 of the
band plan.

Attempts
========

1. KLU in place of Sparse 1.3 gave the same time per Newton iteration
   (2.1 ms), because the matrix solve takes 5 % of it.

2. A shorter settling time in the stepped windows was weighed on the
   baseline waveforms. After a 56 mV step the ring's frequency is 0.3 % low
   at 0.28 ns, 0.08 % low at 0.45 ns and within 0.01 % at 0.62 ns, so the
   settling can drop by about 0.15 ns only. An estimate on the same
   waveforms, with one period measured and windows sized from the measured
   rates, came to 26,000 to 31,000 steps, 1.3 to 1.6 times fewer.

3. Restarting the ring from its own operating point for every window needs
   no settling, but each operating point took 600 to 870 Newton iterations
   with dynamic gmin stepping, as much as the window's transient. A nodeset
   from band 8's solution at the same temperature converged in about 50
   iterations for bands 12 and 15 but not for bands 0, 3 and 7, and a
   nodeset from 125 C failed at -40 C for every band. Leaving the band
   units' nodes out of the nodeset made it converge in 48 to 52 iterations
   for bands 0, 3, 7, 12 and 15 at 0.30 and 0.70 vdd at its own
   temperature.

4. The ring was started from a snapshot of its running waveform (ring
   nodes and the stages' inner nodes, taken from a seed run 0.15 of a
   period ahead of a rising output), so that the first clean period would
   end 0.35 of a period sooner. At 125 C the first period was within
   0.06 % of the running rate, but at -40 C it read up to 0.3 % low
   (band 4 at 0.5 vdd, band 6 at 0.58 vdd), and the search-window table
   moved by up to 14 MHz against the baseline. The snapshot was dropped.

5. A coarser step was measured from the operating point on at tt and
   125 C. Against 100 steps a cycle, the ring reads 0.16 % slow at 58 steps
   (band 8 at 0.5 vdd), 0.27 % at 50 and 0.48 % at 40, and band 15 at
   0.58 vdd reads 0.34 % slow at 45 steps.

6. Restarted lock windows with their own step (50 a cycle of the band plan
   at each level, where the stepped run took the plan at 0.70 vdd for all
   seven) took a fifth fewer steps. Their vmid readings fell by about
   10 MHz, and the two tt runs then disagreed on the same band's drift by
   up to 16.8 MHz, against 11.8 MHz for the stepped bench. The lock windows
   keep the stepped run's step.

Fix
===

Every window now starts the ring from its own operating point, with the
nodeset of attempt 3 taken from one seed run at each temperature, and reads
the first whole period that starts after the ring's first rising edge
(three periods for the gain windows and for the vmid windows of the bands
outside the lock sweep). The period that ends on the second rising edge
runs fast by up to 0.3 %, so it is not used. Windows are sized from the
band plan for the end bands at vmid, from those two readings for the other
bands at vmid, from each band's vmid reading for the search window's edges,
from the search-window line at the other temperature for the lock window,
and from the target for the gain windows. A window that ends too soon is
run again 1.6 times longer. Every window keeps the step of the stepped run
it replaces.

A run at tt now takes 20,700 time steps at 125 C and 19,800 at -40 C,
against 41,200 and 39,300, and 217 and 220 s of CPU against 446 and 414 s
on the same loaded host. The six runs take 1295 s in all against 2728 s,
so the bench is still above its target of 800 s. The floor is the ring's
start and one whole period at the stepped runs' step in each of about 130
windows a run, about 2.1 periods of 50 to 125 steps each, and going below
it needs a coarser step (attempt 5) or fewer windows.

At ss the restarted windows read 5 to 16 MHz (0.1 to 0.35 %) above the
stepped ones at every level but the first of a run. The stepped windows had
not settled there: band 10 at 0.5 vdd and 125 C still rose from 4.926 to
4.934 GHz over the last two periods of its window.
