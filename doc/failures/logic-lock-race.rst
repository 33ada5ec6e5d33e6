=====================================================
Lock declared as vint crosses the search window's tap
=====================================================

Cause
=====

In the case with the target 3 mV beyond band 8's search window, vint crossed
the upper tap 265 ns after the preset, and the lock count of 64 cycles
completed 12 ns later, before comp_high had held for the eight cycles that
clear the count. Lock was declared in band 8, the window widened, and the
band froze with vint outside the search window, where the search should have
stepped to band 9.

Fix
===

A full lock count is declared only on a cycle with both comparators low. A
comparator that stays high then clears the count after eight cycles and steps
the band after the hold count, and one that toggles at a tap delays lock by
one cycle at most. The case now locks in band 9.
