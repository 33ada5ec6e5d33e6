Static phase error from the behavioural divided clock
=====================================================

Cause
-----
The first settling run at tt fed the transistor detector from the
behavioural ring's divided clock with an edge gain of 10, which gives a
10 to 90 % rise of about 110 ps against 20 ps on the reference. The
detector switches away from mid-swing, so the slow edge read as a static
phase error of -15.2 ps that the transistor dividers do not have.

Fix
---
The divided clock of the settling run uses an edge gain of 50, for an edge
of about 20 ps like the counter's own. The same run then settled to -1.7 ps.
A 10 ps maximum step was tried to halve the run time and stopped with
"timestep too small" on the reference node at 0.15 ns, so the step stays at
5 ps.
