Time step collapse on nbias in the comparator bench
===================================================

Cause
-----
The comparator bench starts from the operating point with the supply already
up. Every transient run at tt aborted with "Timestep too small ... trouble
with node nbias", at 40 to 120 ps with a maximum step of 5 or 10 ps and at
264 ns with 4 ps. Gear integration, tighter tolerances, uic and 50 fF of
decoupling on nbias and pbias did not help.

The bias block is not the cause. The bias block alone, with the supply at DC
from t = 0, a unit mirror read-out at 0.3 V and 7.5 pF on vmid, runs 50 ns
with a 2 ps maximum step at tt, ss and ff (schematic) and nbias stays at its
operating point. The comparator decks still abort when every bias line is
replaced by an ideal source, and then the named node is a threshold line or
clk. The cause lies in the comparators' evaluation edge and is described in
the note on the time step collapse at the comparator's evaluation edge.

Fix
---
None in the bias block, which is unchanged. The 50 fF capacitors on nbias
and pbias stay, since they are harmless. The comparator bench now uses a
2 ps maximum step.
