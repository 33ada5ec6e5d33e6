Loop state operating point lost a millivolt away
=================================================

Cause
-----
The transistor run's state is solved twice: once at the vint that the band
sweep predicts, for the trim run, and once at the vint after the trim step.
Both operating points started from the bias block's ramped state alone, so
the ring's and the pumps' nodes started from zero, and whether gmin and
source stepping reached the solution depended on a millivolt of vint. At tt
with wire_scale 2 the first (vint 0.339485 V) was found, but the second
(0.338151 V) stopped with "timestep too small, trouble with node vprop"
after 2.7 minutes of CPU, and the bench gave no figures. At ss the first
state (0.341788 V, band 10) failed the same way, while the same deck
solved in seconds at 0.3325, 0.3370, 0.3400 and 0.3450 V. Gear integration
and a charge tolerance of 1e-18 C in the operating point's transient
fallback did not help (three runs of 3 minutes each, all failed).

Fix
---
Every state after the first is given the one before as .nodeset, with vint
and vprop left out because their sources hold them. The tt deck then solves
in 0.15 s of CPU, its bias nodes agree with the first state's to within
3 nV and the ring's first node moves by 1.4 µV. A state that still fails is
solved at a vint 2 or 5 mV to either side, and that solution is the
.nodeset of a second try at the vint asked for. The failing ss deck solves
in 0.1 s from the solution at 0.3400 V. A supply ramp of the same deck was
tried first and was stopped after 10 minutes of CPU, because the ring
oscillates through the ramp.

In the sign-off run of commit 724d356 the settling run's own state (bias,
detector and pumps without the ring) found no operating point at ff at its
vint (0.376268 V) or at any neighbour 2 or 5 mV away, each try failing after
about 3 minutes of CPU, so the loop bench stopped at ff. The same blocks
with the ring solved from a neighbour at that vint. One state of the blocks
with the ring is now solved before the two runs start, and both take it:
the settling run keeps the nodes of its own blocks, and the first trim
state takes it as .nodeset.
