Whole-loop operating point
==========================

Cause
-----
The first loop deck at tt started from an operating point with the supply
up. Gmin stepping, source stepping and the transient operating point all
failed, and the run stopped before its first step with "trouble with node
ref". The latches of div2 and the counter have two stable states and their
dynamic nodes float while the clock is static, so Newton found no solution
for the whole loop. The loop without the dividers converged in 4 s, and so
did the dividers alone once they had been clocked. Larger rshunt values made
the result depend on the value chosen (1e8 and 3e9 converged, 1e9 and 1e10
did not), so that option was dropped.

Fix
---
The loop bench now gives every node an initial condition. The blocks other
than the dividers come from their own operating point with vint, vprop and
fb held by sources, and the dividers from a short clocked run of their own
that ends with the clock low. Given by .ic, these values are clamped during
the operating point and released at the first time step, so the internal
nodes of every device are solved as well.
