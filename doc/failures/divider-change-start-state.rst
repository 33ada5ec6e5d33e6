Divider change run laid out for one start state of div2
=======================================================

Cause
-----
The ratio-change run places its changes at fixed times from the clock start,
with segments of 2 N + 8 input periods. Those segments hold the third fb
rise only when each change meets the counter at the point of its count that
the schedule was laid out for. At ff with wire_scale 1, div2 powered up in
its other state, and fb first rose after input rise 2 (2.77 periods after
the clock start) in place of rise 1 (1.86 periods at ff with wire_scale 2).
The change from N = 8 to N = 16 at 24.125 periods then came early enough in
the count under way to stretch it to 16, the first fb rise after it came
10.65 periods later, and the 40-period segment held two rising edges where
the check needs three. The bench stopped with "no high time at N = [16]"
(divider bench, ff, wire_scale 1, schematic). The bench, not the divider,
was at fault, because the counter recovered as designed.

Fix
---
A start run of N + 4 input periods at N = 8 from power-up finds the input
rise that first raises fb, and the change schedule is laid out from that
rise, so every change meets the counter at the same point of its count for
either start state. The change run checks its own first fb rise against the
start run, runs once more on its own rise when the two differ, and stops
with an error when they differ again. At the normal corners the first rise
is rise 1 and the schedule is the one used before, so the figures are
unchanged. The start run adds about 2.6 s of ngspice CPU to a bench of
about 48 s.
