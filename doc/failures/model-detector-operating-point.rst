Detector run of the model fit at ff
===================================

Cause
-----
The model fit first ran the pump bench's static deck (code 7, vint at
0.5 vdd) straight from its operating point. At tt and ss it converged, but
at ff the transient operating point failed with "timestep too small" and
"trouble with node wide", and the model bench stopped in the fit. The pump
bench itself never meets this, because it starts every static run from the
state at the end of its own supply ramp.

Fix
---
The fit now runs the static deck through the same start as the pump bench
(a supply ramp, then the run with the ramp's last point as .nodeset and
.ic), and the comparator window through the comparator bench's own start.
The model bench then fitted and ran at tt, ss and ff, and the ramp added
1.3 s of CPU at ff.
