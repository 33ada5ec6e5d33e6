Settling-run step limited by the transistor detector
====================================================

Cause
-----
With the behavioural ring that gives only the divided clock, the settling
run was tried with a 50 ps and a 20 ps maximum step to cut its CPU time.
Both stopped at tt with "timestep too small" on the reference node within
1 ns, right after the first falling edge at a detector input (the divided
clock at 0.93 ns, or the reference at 1.67 ns when the divided clock started
low). The same stop came with gear integration, with itl4=100, with the
detector's outputs given as reset by .ic, and with a PWL source in place of
the ring, so the cause lies in the transistor detector under long steps
after an input edge, not in the ring. A 10 ps step ran through at tt and ss.
At ff with doubled wire loads the deck's own operating point then failed
("trouble with node nbias", and "trouble with node ref" with the bias block
clamped), and from a clamped state a 10 ps step stopped at 1.35 ns and an
8 ps step at 0.15 ns.

Fix
---
The settling run starts from the operating point of its own transistor
blocks (bias, detector and pumps) with vint, vprop, ref and fb held, found
from the bias block's ramped state, given by .ic. The divided clock is high
for half its period, so that it starts low as in that state. The maximum
step is 5 ps, which ran through at ff.
