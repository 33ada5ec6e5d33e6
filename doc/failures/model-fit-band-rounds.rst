=======================================
Model fit stopped short of the ss bands
=======================================

Cause
=====

The fit measures band curves only for the bands that the runs can meet,
from band 8 to every band whose search window holds a target and one band
beyond. It starts from bands 0 to 9 and adds bands in rounds. At ss the
ring is slow, so 5.0 GHz is held by bands 10 and 11. Each added band at the
edge held the target again and asked for one more, and the third round
ended with band 12 still wanted, which stopped the bench before any run.

Fix
===

A target that no measured band holds now reaches past the measured bands by
the band spacing at vmid and one band more, and the rounds go on while a
band at the edge still holds a target, up to six rounds. At ss the fit
now measures bands 0 to 12, at tt and ff bands 0 to 9.
