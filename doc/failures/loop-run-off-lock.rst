Transistor run started off lock
===============================

Cause
-----
The ten-cycle transistor run took vint from the band sweep's Ki at vmid and
held vprop at vmid. In the loop the ring ran 0.04 to 0.09 % fast (5.0043,
5.0029 and 5.0022 GHz at tt, ss and ff), so the phase error drifted 1.4 to
2.8 ps a cycle, the way a correction would go, before the reference was
advanced. The check compared one error before the advance with one after it,
so drift alone passed it. The band sweep reads only three ring periods a
window, and the ring in the loop drives div2 and the output buffer instead
of a 1 fF load.

A first trim on the ring alone held vint against ground and missed by up to
3 MHz. vmid rises by nearly 1 mV as the ring starts and takes 5 ns to
recover, and in the loop Cint and Cp carry vint and vprop with it, so the
ring's frequency there settles within 1 ns while the trim read the recovery
as a slow rise. The first divided edge, taken from the trim run, missed the
whole run's by 6.5 ps in one try and by a whole ring period (206 ps) in
another, because the ring's start from its held state is not the same in
another deck.

Fix
---
vint is trimmed on the ring with exactly its loop loads (bias, ring, div2,
counter, output buffer with its fanout, and the detector's input on fb),
with vint and vprop held against vmid, over 1 to 4 ns after the start, and
stepped along Ki to 5.0 GHz. The first divided edge is found in the whole
loop itself, with the reference held low for 2.5 ns from the same state,
and the transistor run puts its first reference edge there. Error and vint after the advance are
judged against the straight line through their own cycles 1 to 4 before the
advance (cycle 0 holds the ring's start-up): the error must win back at
least 10 % of the advance on its trend, and vint must end at least 20 µV
above its trend. Synthetic loops in the tests show that a drifting loop with
no correction and a loop with the integral sign reversed both fail.
