Band 0 runs at ff and -40 C with single wire loads
==================================================

Cause
-----
In the wire-load sweep two benches stopped at ff (-40 C) with wire_scale 1,
both in a band 0 run of the grouped ring runs in vco_range, which loopgain
also uses. The vco_range run at vmid (mid00) aborted at 0.378 ns and the
loopgain probe (probe_b00) at 0.322 ns, each with "Timestep too small ...
trouble with node nbias". Both decks start from a .nodeset of the bias
block's solution and step at the routine's longest step, 8 ps. Each deck,
with nothing changed but the step, finished at 6 ps and at 4 ps. At
wire_scale 2, the sign-off setting, both benches finished at every corner.

Fix
---
Proposed for the grouped runs in vco_range, not applied here: after a time
step too small, run the deck again at a smaller step (6 ps, then 4 ps), as
the divider bench does with its runs. The bias and ring circuits are
unchanged.
