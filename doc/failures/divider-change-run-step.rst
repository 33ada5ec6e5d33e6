Divider change run not shortened by its time step
=================================================

Cause
-----
The ratio-change run of the divider bench simulates 41.7 ns at 5 GHz with a
fixed 1.5 ps step and takes 150 to 165 s of ngspice CPU a corner, more
than half of the bench. About 91 % of that time is device load, at about
three Newton iterations a time point, so only fewer time points can make it
faster. Every setting in the table below was tried on the first 5 ns of the
tt deck (N = 8, trapezoidal integration unless stated) and compared with
a run at a 0.75 ps step, against which the 1.5 ps run places every vco, q
and fb edge within 0.05 ps.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (s)
     - Outcome
   * - 1.5 ps fixed (as used)
     - 20.5
     - reference
   * - chgtol 1e-18 C, 10 ps maximum step
     - 22.8
     - 3110 points and 957 rejected, against 3652
   * - chgtol 1e-18 C, trtol 30, 10 ps maximum step
     - 2.3
     - timestep too small at 0.13 ns
   * - chgtol 1e-16 C, 10 ps maximum step
     - 3.1
     - timestep too small at 0.52 ns, as div2 switches
   * - chgtol 1e-16 C, trtol 1, 10 ps maximum step
     - 15.9
     - fb rising edges off by up to 0.27 ps
   * - chgtol 1e-15 C, 10 ps maximum step
     - 6.7
     - timestep too small at 2.52 ns
   * - Gear, chgtol 1e-18 C, 10 ps maximum step
     - 27.0
     - 4668 points and 1656 rejected
   * - reltol 3e-3, or abstol 1e-9 A with vntol 1e-5 V
     - 19.8
     - no fewer iterations
   * - Gear, 2 / 2.5 / 3 ps fixed
     - 11.4 / 8.3 / 7.1
     - fb rising edges late by up to 0.28 / 0.43 / 0.53 ps

The whole change run at ss with chgtol 1e-18 C and the 4 ps step that the
50 steps a period allow took 155 s against 165 s, with fb_delay_ps 0.11 ps
higher. With Gear at 2.5 ps it took 68 s, and fb_delay_ps rose from 96.79
to 97.07 ps while high_pct_min fell from 74.988 to 74.980 %. Under a tight
charge tolerance the truncation error holds the step near 2 ps even
between edges, because the counter's femtofarad nodes keep moving, and with
a looser one the run aborts as div2 or the counter switches inside a long
step.

Trapezoidal integration at a fixed 2 ps step was later tried on the whole
change run with its shorter segments, each deck run side by side with the
same deck at 1.5 ps. It took 17,562 time points against 22,605, and 62 s
against 81 s of CPU at tt, 77 s against 93 s at ss and 75 s against 93 s
at ff. fb_delay_ps rose by 0.040 ps at tt (70.428 to 70.468), 0.014 ps at
ss (96.788 to 96.802) and 0.074 ps at ff (52.245 to 52.320), the last
past the 0.05 ps to which the 1.5 ps run places each edge. At 1.75 ps it
rose by 0.021, 0.007 and 0.015 ps.

Fix
---
The change run keeps trapezoidal integration at a fixed step of 1.75 ps,
with 1.5 and 1 ps after a time step too small. Gear at 2.5 ps would bring
the change run near 70 s, at the cost of fb delays about 0.3 ps late.
Each segment now lasts 2 N + 8 input periods, one divided period less
than the bound of N + 4 input periods to the first fb edge with two whole
periods and a margin, so every change still meets the counter in the same
state.
