Loop state at doubled wire loads
================================

Cause
-----
At ff with wire_scale 2 the operating point of the loop bench's state run
(every block but the latches, with vint, vprop and fb held) failed with
"Timestep too small; trouble with node nbias", and the bench stopped. The
beta multiplier has a second, zero-current solution, and whether gmin and
source stepping reach the working one depends on the corner.

Fix
---
The bias block is first brought up alone by a 20 ns supply ramp and run to
400 ns, as the start-up leg brings it up on the chip. Its node voltages at
the end are given to the state run's operating point as .nodeset, so Newton
starts at the working solution at every corner.
