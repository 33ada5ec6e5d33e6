Mismatch zeros outside the pump bench's offsets
===============================================

Cause
-----
The pump bench reads the zero-charge offset between fb offsets of -10, 0
and +10 ps. Under mismatch the zeros spread from -13 to +22 ps at tt, and
three offsets spaced 20 ps apart (-20, 0, +20 ps) found no zero crossing on
seed 108, whose zero at 0.70 vdd lies at +22 ps. Three offsets at -40, 0
and +40 ps bracket every die, but the charge per cycle rises faster near
0 ps than further out (on seed 101 at code 3, 0.30 vdd, about 2.9 aC/ps
from -10 to 0 ps against 2.0 aC/ps from -40 to -30 ps). A line from 0 to
-40 ps therefore put that die's zero of -8.6 ps at -10.7 ps.

Fix
---
The mismatch bench reads five offsets, at 0, ±15 and ±40 ps, after one
settling cycle at 0 ps, and interpolates between the two that bracket the
zero. On seed 101 a line from 0 to -15 ps put the zero within 0.3 ps of
the reading between -10 and -5 ps. A zero beyond ±40 ps is refused. Every
measured cycle follows one at a different offset; repeating an offset for
three cycles moved its charge by at most 0.9 aC (seed 101, 0 and -10 ps).
