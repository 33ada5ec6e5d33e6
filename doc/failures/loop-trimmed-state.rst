Loop state at the trimmed vint
==============================

Cause
-----
At tt with wire_scale 2 the loop bench's state run at the trimmed vint
(0.338151 V) failed its operating point with "Timestep too small; trouble
with node vprop", while the same deck at the untrimmed vint (0.339485 V)
solved. Only the bias block's nodes were given as .nodeset, so the ring's
and the pumps' nodes started from zero, and whether gmin and source
stepping reached the solution depended on a millivolt of vint. The bench
stopped after the settling run, and the agreement rows had no transistor
record.

Fix
---
The state run at the trimmed vint takes every node of the blocks' solution
at the untrimmed vint as .nodeset, besides the bias block's. The operating
point then starts a millivolt away from its solution and solves in 0.2 s.
A supply ramp of the same deck was tried first and was stopped after
10 minutes of CPU, because the ring oscillates through the ramp.

At ss the state run at the untrimmed vint (0.341788 V, band 10) fails the
same way ("trouble with node vprop"), where no earlier solution exists, so the bench still stops at ss after its settling run.
Starting that run from the solution of the settling run's state deck, which
holds the same blocks but the ring and solves at ss, has not been tried.
