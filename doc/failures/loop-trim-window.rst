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

One trim run with one step along Ki was kept at first, but at ff that step
left the ring about 0.4 MHz slow, and the error drifted +0.268 ps a cycle
(sign-off run on commit 09bb030), because the loaded ring's gain there lies
about 4 % above the band sweep's Ki. A second trim run is therefore taken,
with a secant step through both, and it ends the trim at once where the
first step already lies within the tolerance.
