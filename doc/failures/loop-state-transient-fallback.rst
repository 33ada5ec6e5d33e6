Transient fallback of the loop bench's operating points
=======================================================

Cause
-----
At ss and ff the loop bench's block state found no operating point at the
vint that the band sweep predicts, and the bench went on to a neighbour's
solution, as it should. Each failed attempt first ran ngspice's transient
operating point, which is on by default and runs 10 µs of the blocks. It
never found the point, and it cost 161 s of CPU at ss and 145 s plus 158 s
at ff (sign-off run on commit 09bb030), all on the path to the settling and
transistor runs.

Fix
---
The block state's deck sets ``optran 1 1 1 0 0 0``, which keeps Newton,
gmin stepping and source stepping and leaves the transient fallback out.
The ff decks of that run, run again with it, failed in 13 s and 17 s, and
the neighbour that served found the same point in 11 s.
