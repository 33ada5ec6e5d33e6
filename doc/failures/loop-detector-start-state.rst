Detector started half asserted at ff
====================================

Cause
-----
At ff the settling run's first try at a 20 ps step stopped at 0.20 ns with
"timestep too small" on node ref, and the ten-cycle transistor run lost
0.85 mV on vprop within its first 100 ps (sign-off run on commit 71b90de).
Both runs start from the operating point of the bias block, detector,
pumps and ring with both detector inputs held low. Each detector flop holds
its output with a keeper while its clock is low, so that circuit has a
second solution with the flop outputs, the reset line and the NOR near mid
supply (uplow 0.336 V, rst 0.379 V, up and dn both at vdd). Newton found
that solution at ff and the reset state at tt and ss. From it the reset
fired in the first step, both pumps conducted for about 100 ps, and the
proportional pump's 4 % mismatch landed on vprop.

A nodeset of the reset state on the detector's nodes was tried first. The
operating point then failed at ff at the run's own vint and at all four
neighbouring values of vint.

Fix
---
The detector is treated as the latching block it is. Its state comes from
a short clocked run of its own with both inputs on the reference, which
ends in reset, and the other blocks' operating point is found with the
detector's outputs held in reset by sources. At ff the operating point is
then found at the run's own vint without the neighbour fallback, and the
settling run goes through at its 20 ps step (370 s of CPU against 884 s at
the 5 ps fallback). Its static error reads 0.39 ps (1.06 ps before) and its
settling time 279.4 ns (289.0 ns before), loop bench at ff on this change.
