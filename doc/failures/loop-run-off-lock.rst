Transistor run started off lock
===============================

Cause
-----
The ten-cycle transistor run took vint from the band sweep's Ki at vmid and
held vprop at vmid. In the loop the ring ran 0.04 to 0.09 % fast (5.0043,
5.0029 and 5.0022 GHz at tt, ss and ff), so the phase error drifted 1.4 to
2.8 ps a cycle, the way a correction would go, before the reference was
advanced. The check compared one error before the advance with one after it,
so drift alone passed it. Three things set the offset: the band sweep reads
only three ring periods a window, the ring in the loop drives div2 and the
output buffer instead of a 1 fF load, and the ring's control bias needs about
3 ns after the start to reach its oscillating level, so a frequency read
earlier is low by up to 3 MHz.

Fix
---
vint is trimmed on the ring with exactly its loop loads (bias, ring, div2,
counter, output buffer with its fanout, and the detector's input on fb),
held at vint and vmid, over 3 to 6 ns after the start, and stepped along Ki
to 5.0 GHz. The transistor run starts from that vint, with the first
reference edge on the first divided edge. Error and vint after the advance
are judged against the straight line through their own cycles 1 to 4 before
the advance (cycle 0 holds the ring's start-up): the error must win back at
least 10 % of the advance on its trend, and vint must end at least 20 µV
above its trend. Synthetic loops in the tests show that a drifting loop with
no correction and a loop with the integral sign reversed both fail.
