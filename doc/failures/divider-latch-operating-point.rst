Counter operating point fails at full supply
============================================

Cause
-----
The first counter decks started from an operating point with the supply
already at 0.665 V (ss, schematic). ngspice reported "Transient op failed,
timestep too small" for every ratio, because each static flip-flop and the
TSPC stages have two stable states and the operating point has no way to
choose one.

Fix
---
The bench ramps both supplies from 0 V to vdd in 100 ps, so the operating
point is taken at 0 V and every latch settles into some state during the
ramp. The counter has no reset and reaches its count from any state, so no
initial state is forced.
