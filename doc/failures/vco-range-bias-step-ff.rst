Oscillator range run at ff and -40 C with single wire loads
===========================================================

Cause
-----
In the wire-load sweep the vco_range bench stopped at ff and -40 C with
wire_scale 1. Its band 0 run at vmid (mid00) aborted at 0.378 ns with
"Timestep too small ... trouble with node nbias", 0.9 s into the run. The
deck starts from a .nodeset of the bias block's solution and steps at a
fixed 8 ps. The same deck, with nothing changed but the step, finished at
6 ps and at 4 ps. The run at wire_scale 2, the sign-off setting, finished
at every corner and temperature.

Fix
---
Proposed for the vco_range bench, not applied here: after a time step too
small, run the deck again at a smaller maximum step (6 ps, then 4 ps), as
the divider bench does with its runs. The bias and ring circuits are
unchanged.
