Ten-cycle run started off the pumps' balance
============================================

Cause
-----
At ss the ten-cycle transistor run did not start in lock (loop bench on
commit 53a9b0e). Its error read −0.62, −0.61, −0.72, −0.90 and −1.12 ps at
cycles 0 to 4, so it stepped −0.11, −0.18 and −0.22 ps a cycle before the
advance, faster every cycle. Over the same periods the ring ran from
5.000164 to 5.000392 GHz while vprop − vmid rose from +0.336 to +0.539 mV
on its period mean. Two errors of the trim were found.

- vprop. The trim deck's detector has both inputs on the divided clock, and
  its reset pulse lowered vprop by 0.13 mV at ss. The whole run started from
  the trim's mean of −0.18 mV. In the loop the reference comes through its
  driver's 200 Ω and the error is read at mid-swing, and the first pulse at
  a measured error of −0.6 ps raised vprop by 0.33 mV. That pulse balances
  at +0.65 mV over a period, so vprop climbed towards it through the run.
- vint. The trim stepped vint by 1.40 mV along the band sweep's Ki
  (5.691 GHz/V). The trim deck run again at the stepped vint read
  4.99969 GHz, 0.31 MHz short of the 5.0 GHz aimed at, because the ring
  with its loop loads rose 5.98 GHz/V there. At ss the two errors partly
  cancelled.

Both were read from the trim deck run for 20 ns at each vint. Referred to
vmid through Kp, the ring read steady from 0.85 ns on, within ±80 kHz over
windows of eight periods, and the ring of the whole run in its first
period matched that reading within 16 kHz. A step of vint in the trim deck
settled within 1 ns.

A first fix took the balance from the second probe and solved the whole
loop's state again at the new vint and vprop, with only the first divided
edge probed again. At ff that edge moved by −120 ps for a change of 13 µV
in vint and 45 µV in vprop, although no node of the two states differed by
more than 50 µV, and the first divided period moved with it. The error
stepped by +1.9 ps from cycle 0 to 1, and the loop's answer to it stepped
−0.20, −0.29 and −0.29 ps before the advance, so correction_ok failed.

Fix
---
One trim run reads the ring at two levels of vint: the plan's over six
ring periods from 2 ns, and one 0.17 % of the target lower along Ki over
one divided period from 4.45 ns, 1 ns after the step. Each reading is
referred to vmid through Kp, and vint comes from the line through both. A
short probe of the whole loop with one reference edge on its first divided
edge gives the charge of one pump pulse at that error, and from it the mean
of vprop over a period in lock (the charge times R over Tref) and its value
ahead of each pulse. vint is placed for 5.0 GHz at that mean, the state is
solved there, and both divided edges are probed on that final state. The
trim run is 7.9 ns long (8.25 ns before), and the pulse probe and the
probe of its first edge are new.

The following table gives the steps of the error before the advance
(``signoff sim signoff/tarvik.toml loop`` at each corner, before and after
this change).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Steps before the advance (ps)
     - tt
     - ss
     - ff
   * - Commit 53a9b0e
     - −0.114, −0.150, −0.162
     - −0.105, −0.176, −0.223
     - +0.005, +0.004, +0.018
   * - This change
     - −0.012, −0.021, −0.029
     - −0.009, −0.017, −0.027
     - +0.086, +0.090, +0.052

At ff the new start is worse than the old one, which met the loop there
because its errors cancelled. Referred to vmid through Kp, the ring of the
whole run at ff reads 100 to 170 kHz below the trim's line at the same
vint, where at ss the two agreed within 16 kHz. The referred frequency of
the trim deck at ff also moves by about 0.3 MHz within a divided period
after each pulse, which Kp does not take out. The cause of the offset was
not found. Solving the trim's state at the lower level and reading it first
over one divided period from 2 ns, with the plan's level read after the
step, moved vint 16 µV lower and gave +0.173, +0.117 and +0.074 ps at ff,
so that order was not kept.

The bench now fails correction_ok on any step of 0.2 ps or more.
