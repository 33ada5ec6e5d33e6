Overshoot agreement at ss
=========================

Cause
-----
At ss the settling run overshoots by 31.95 ps after the 0.1 Tref lead and
the model at the same operating point (band 10, 4.9473 GHz at vmid, Kp
0.871 GHz/V, Ki 5.670 GHz/V) by 40.17 ps, a difference of 25.7 % against
the 20 % of agreement_peak. The settling times agree (438.4 ns both). The
figures were computed from the settling run's record with the loop bench's
own agreement functions, because the bench stopped at ss before its
ten-cycle run (loop-trimmed-state). The settling run ends with a static
error of -1.81 ps, on the overshoot's side, so the offset does not explain
the difference. The cause is not found yet.

Fix
---
None yet. The causes still to check are the pump currents at the settled
vint rather than at 0.5 vdd, the detector's delays, and Kp and Ki where the
loop settles rather than at vmid.
