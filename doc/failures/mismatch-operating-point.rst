Mismatch dies off the nominal operating point
=============================================

Cause
-----
The mismatch bench gives every die the nodesets of the supply ramp without
mismatch. In the first run at tt (mismatch bench on commit 48a7678 less its
gmin option, one worker), 13 of the 40 dies took about twice the CPU of the
others, 18 to 25 s against 11 to 14 s, with about the same number of time
points (seeds 101, 106 and 107). On seed 106 at code 3 and 0.30 vdd, Newton
failed from the nodesets, dynamic and true gmin stepping failed after it,
and source stepping found the point. The operating point took 3,693 of the
run's 6,643 iterations. At that point the vmid buffer's pmos output gate
(xbias.gp) sits at 0.680 V against 0.416 V without mismatch, and its nmos
output gate (xbias.gn) at 0.171 V against 0.284 V. Each output device is
driven by its own input stage with its own offset, so on this die the pmos
output device is held near off and the nodesets lie far from the point.
The operating points of the other 12 slow dies were not read.

Fix
---
The bench's decks set gminsteps=0, so that a failed Newton goes straight
to source stepping. The same deck of seed 106 then took 3.5 s of CPU
against 5.6 s, and its zero-charge offset stayed within 0.4 ps of a run at
the pump bench's charge tolerance and step. Newton still solves a die such
as seed 101 from the nodesets in about 20 iterations. The vmid buffer's
output device held off under mismatch is left as a finding on the bias
block.
