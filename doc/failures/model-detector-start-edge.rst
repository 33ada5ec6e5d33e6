==========================================
Model detector counts the first time point
==========================================

Cause
=====

The first runs of the ring with the divided clock only, at tt with a
reference lead of 0.1 Tref, slipped by one whole reference cycle during
acquisition and settled at 3200 ps. The divided clock started high, so its
``adc_bridge`` went from low to high at the first time point, and the
``d_dff`` of dn took that as a rising edge. The detector then drove dn for
the 1.6 ns up to the first reference edge, and vprop fell to 0.16 V. Giving
``v(fb)`` an initial value did not help, because the bridge starts low
whatever the analog node holds.

Fix
===

The divided clock starts just after a rising edge (divided phase 0.05), and
both detector flip-flops are held in reset for the first 20 ps through a
``d_or`` with a start pulse. The reference then rises 0.95 Tref less the
step, and the same run acquires without a slip, overshoots by 46 ps and
settles to −0.1 ps.
