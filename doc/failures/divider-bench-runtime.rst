Divider bench too slow with the first counter
=============================================

Cause
-----
The first counter used flip-flops with their own clock inverters and 12
transistor XOR gates, 184 devices in all. With div2 and a 0.5 ps maximum
step, one run of 12 ns at ss took 150 s of CPU time, and one of 4 ns took
50 s. Four ratios at six input frequencies and the ratio-change runs would
have needed far more than the bench's three minutes at one corner.

Fix
---
The counter now shares one pair of clock phases among its flip-flops and
folds the XOR and clear terms into complex gates, which leaves 126 devices.
The bench runs one ratio-change deck on one worker while the other sweeps
the input frequency from the top down and stops at the first frequency at
which every ratio counts. The 5.0 GHz count and high-time figures come from
the settled periods of the ratio-change run.
