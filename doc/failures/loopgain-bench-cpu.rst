=================================
Loopgain bench over its CPU share
=================================

Cause
=====

The loopgain bench took 172 to 184 s of ngspice CPU a corner in the
sign-off run, and the fault prop_cap_units runs it again at every corner.
At tt, 11 gain runs took 10.2 to 11.9 s each, four probe runs 6.8 to
10.0 s and the blocks, filters and operating-point runs 9.7 s. A gain run
held three stepped windows of about 2.5 ns at 57 steps a cycle of the
target, 1100 to 1300 time steps, every one at the maximum step, of about
four Newton iterations each (92 % of the time in the device models).

The cut was to keep the least and greatest bandwidth within 1 % and the
least phase margin within 0.3°. Any change to the time grid of the stepped
windows moves Kp by several per cent, because their readings are off by
more than that. At 57 steps a cycle the ring's period moves by up to
0.15 % from cycle to cycle, and the second window starts 0.37 ns after the
20 mV step of vint while the ring is still settling. The same stepped deck
at half its step reads the period within 0.01 % from cycle to cycle and
shows the settling. At tt, N = 16, band 7, the ring still runs 0.01 % fast
over the second window, and its settled periods give Kp 1.06 GHz/V against
1.012 GHz/V read by the bench. At ss, N = 16, band 10, the period still
falls by 2.4, 1.2, 0.6 and 0.3 MHz from cycle to cycle in that window, and
the settled periods give Kp 0.84 GHz/V against 0.745 GHz/V.

Attempts
========

1. Newton tolerances on the stepped deck of N = 8, band 0 at tt (abstol
   1e-9, vntol 1e-5 or reltol 2e-3) took the iterations from 4462 to 4408
   at the most and moved the ring's edges by up to 0.12 ps. A charge
   tolerance of 1e-16 C added 316 time steps, 200 of them rejected.

2. Restarted windows were tried at several steps, three periods each, at
   N = 8, band 0. The period moved from cycle to cycle by up to 0.3 % at
   57 steps a cycle, 0.11 % at 80, 0.07 % at 100 and 0.02 % at 115. At 100
   steps a cycle one period read Kp 1.079 GHz/V at N = 16, band 7, against
   1.063 GHz/V over the settled periods at 115.

3. The blocks run's four codes were put into one DC sweep of both the code
   bits and the switches. Direct Newton failed at every change of code, so
   gmin stepping still ran five times and the run took 7.0 s against 5.4 s
   alone. With every up state ahead of every down state it ran nine times
   (11.9 s). Gmin stepping in four or eight fixed steps failed over to
   source stepping and was stopped after 60 s, and source stepping alone
   took 203 s.

4. Leaving out the direct Newton try of the blocks run (noopiter), which
   fails at all five of its operating points, took its iterations from 3887
   to 3291 (5.4 to 4.6 s alone), with every reading within 3e-7.

5. On the probe readings of the runs at each corner, the probes' middle
   level moves the predicted vint by about 1 mV at the most, and leaving
   out one of the four probed bands moves it by up to 0.5 mV at tt and
   2.2 mV at ss, against prediction errors of 0 to 2.6 mV. The middle level
   was left out and the four bands were kept.

Fix
===

Every probe and gain window now starts the ring from its own operating
point, so it waits for no step to settle. A gain window runs at 115 steps a
cycle of the target and reads one period from the ring's first falling
edge, and the probes read both taps of the search window only, one period
from the ring's first rise. The blocks run leaves out the direct Newton try.
Run back to back with the bench as it was, at a load average of 4 to 5,
the bench took 74.4 s against 151.0 s at tt and 50.4 s against 108.9 s at
ff. At ss it took 73.9 s. The same ff run took 89.6 s at a load average of
5.6, so only runs of a pair compare.

The figures moved beyond the bounds, as the following table gives (before
from the sign-off run, after from the bench on the restarted windows).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, before and after
     - tt
     - ss
     - ff
   * - Bandwidth, least (MHz)
     - 9.88, 10.38
     - 6.65, 7.69
     - 11.91, 12.25
   * - Bandwidth, greatest (MHz)
     - 11.69, 11.72
     - 8.85, 9.56
     - 13.52, 13.35
   * - Phase margin, least (°)
     - 63.5, 63.5
     - 62.8, 63.3
     - 61.5, 62.4

Kp moved by −2 to +7 % at tt and rose by 7 to 18 % at ss, and Ki rose by
0.6 to 2.9 %, while the pump currents are unchanged. One period at 115
steps a cycle still leaves Kp within about 2 % (1.11 to 1.16 GHz/V over
three single periods at N = 12, band 5, at tt), against a bias of −5 % at
tt and −11 % at ss in the stepped windows.
