Time step too small in a restarted ring window at ff and -40 C
==============================================================

Cause
-----
At ff, -40 C and wire_scale 1, the vmid window of band 0 in the search sweep
(mid00) aborted at 0.378 ns with "Timestep too small ... trouble with node
nbias" (vco_range bench, schematic). The wire-load sweep found the loop-gain
bench's probe_b00, which runs through the same restarted-window routine,
aborting at 0.322 ns in the same way. Both decks start from a nodeset of the
bias block's solution and step at the bench's longest step of 8 ps, and the
sweep found that each finished at 6 ps and at 4 ps with nothing else
changed. At wire_scale 2 the vco_range bench runs every deck at its own
step.

Fix
---
A restarted-window deck that stops with a time step too small, and only
that failure, runs again with no step longer than 6 ps, then 4 ps. Any
other failure still stops the bench, as does a time step too small at 4 ps
or in a deck whose windows already step at 4 ps or less. Every retry is
logged. In the vco_range bench at ff, -40 C and wire_scale 1, mid00 and
edge00 (band 0 at the search window's edges) were run again at 6 ps and
finished, and the bench completed with 60 s of ngspice CPU against 51 s at
wire_scale 2. At tt and at ff with wire_scale 2 no deck was run again, and
every figure matched the run before the change.
