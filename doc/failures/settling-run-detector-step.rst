Settling-run step limited by the transistor detector
====================================================

Cause
-----
With the behavioural ring that gives only the divided clock, the settling
run was tried with a 50 ps and a 20 ps maximum step to cut its CPU time.
Both stopped with "timestep too small" on the reference node within 1 ns,
right after the first falling edge at a detector input (the divided clock
at 0.93 ns, or the reference at 1.67 ns when the divided clock started low).
The same stop came with gear integration, with itl4=100, with the detector's
outputs given as reset by .ic, and with a PWL source in place of the ring, so
the cause lies in the transistor detector under long steps after an input
edge, not in the ring.

Fix
---
The settling run keeps a 10 ps maximum step, which runs through at every
corner. With no 5 GHz output the run at tt takes about 7 minutes of CPU
instead of 11.
