Trim window read the ring while vmid recovered
==============================================

Cause
-----
The ten-cycle transistor run drifted −0.485 ps a cycle before the advance at
tt (loop bench on commit 3effd9f), so the loop ran 0.74 MHz fast although
the trim had stepped vint to 5.0 GHz. The trim run held vint and vprop
against vmid and read the ring from 1 to 4 ns after its start. In that run
vmid rises by 0.85 mV within the first nanosecond and is back within 40 µV
only after 5 ns, and the ring reads 5.0082 GHz at 1 to 2 ns and 5.0099 GHz
on average from 4.5 to 9 ns (the same trim deck run to 9 ns). In the whole
loop vmid stays within 30 µV of its starting value from the first cycle, so
the loop's ring runs at the later, higher frequency. The window's mean was
about 0.8 MHz below it, which is the drift that the transistor run showed.

A second trim run was tried as well. With the window moved, the first trim
at tt read 5.00787 GHz at 0.339485 V, and the second, at the 0.338328 V that
the step along Ki gave, read 4.99993 GHz, within the 0.1 MHz tolerance. The
second run therefore only confirms the step, at about 100 s of CPU.

Fix
---
The trim window opens 5 ns after the ring's start and lasts one divided
period (3.2 ns). The transistor run at tt then drifts −0.083 ps a cycle
before the advance.

One trim run with one step along Ki is kept. A second trim run with a
secant step was tried for the +0.268 ps a cycle that the transistor run at
ff drifted (sign-off run on commit 09bb030). In the sign-off run on commit
9170d45 that second run read the ring alone at 4.99993, 4.99950 and
4.99996 GHz at tt, ss and ff, so the first step had already put the ring
alone within 0.5 MHz of 5.0 GHz, and the drift at ff stayed +0.268 ps a
cycle while at ss the second step took it from −0.084 to −0.395 ps a cycle.
The ring alone and the ring in the loop therefore differ by up to 0.5 MHz,
which a trim of the ring alone cannot take out, and the second run was
dropped.

The difference was then traced to vprop. The proportional pump's up and
down currents differ by 2.9 µA at ff (65.5 and 68.4 µA at code 7), so the
reset pulse of every locked cycle leaves a net charge on Cp, and vprop
sits 0.1 to 0.3 mV below vmid in the loop, where the trim held it at
vmid. The trim deck now has the detector, with both inputs on the divided
clock, and the proportional pump with its filter, and vprop is left free. The
whole run starts with vprop at its mean over the trim window (−0.205 mV at
ff). The drift at ff before the advance fell from +0.224 to +0.166 ps a
cycle (loop bench at ff with the detector started in reset, before and
after this change).

With vprop from the trim, the drift at tt became −0.195 ps a cycle
(−0.083 ps before) and at ss −0.052 ps. The trim's step along Ki took Ki
as the chord through ±10 mV about vmid, while the loop settles 9 to 12 mV
below vmid. Kp and Ki are now read about the vint that the band's
frequency at vmid and the plan's 7.0 GHz/V predict, and the behavioural
ring of the settling run and the model is the tangent there. Ki moved
from 6.805 to 6.806 GHz/V at tt, 5.670 to 5.691 at ss and 7.336 to 7.583
at ff, and the drift before the advance read −0.143, −0.169 and +0.008 ps
a cycle at tt, ss and ff (loop bench at all three corners on this change,
settling run at 20 ps).

