===========================================================
Co-simulation library not loaded from a path with capitals
===========================================================

Cause
=====

The logic and model benches named the d_cosim library by its absolute
path in the deck. ngspice lowercases the deck, the path included, so in a
clone whose path has capitals it looked for a file that does not exist
(``d_cosim failed to load simulation binary``). ngspice still ended the run
and printed its end mark, and the benches failed later on the missing
report of the bring-up code.

Fix
===

The deck names the library as ``./tarvik_cosim.so``, and the bench places a
link of that name in each run folder, pointing at the built library. ngspice
runs in the run folder, so the path survives lowercasing. A test copies the
library under a path with capitals, runs the harness deck through the link
and checks its lock, and checks that the absolute path fails there.
