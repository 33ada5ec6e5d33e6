First divided period of the transistor run at ss
================================================

Cause
-----
With the trim window moved after vmid's recovery, the transistor run at tt
starts in lock (drift −0.083 ps a cycle), but at ss it drifts −1.226 ps a
cycle before the advance, against −0.795 ps before the change (loop bench
at ss, commit 314b232, and at commit 3effd9f). The trim is not the cause:
over the first divided period of the ss run the ring runs at 4.99997 GHz
with vprop 0.33 mV above vmid, so the trimmed vint is right to about
0.3 MHz. The cause is the first divided period itself. The reference's
first edge meets the first divided edge, but the first divided period is
19.2 ps longer than Tref (5.6 ps at commit 3effd9f with its 1.5 ps step,
−0.5 ps and 0.0 ps at tt), while the ring's periods are 200.0 ps from the
third on. The error therefore steps from −0.61 ps in cycle 0 to 18.55 ps in
cycle 1, the pumps answer it, vprop rises by 3 mV over the next four cycles
and the error falls along the trend that the bench reads as drift. The
first divided edge comes from the counter's held state, whose delay is not
that of the following edges.

Fix
---
A second probe runs the whole loop from the same state with one reference
edge on the first divided edge, and finds the second divided edge. The
transistor run's first reference period is that first divided period, and
the later edges follow at Tref from the second divided edge. The probe
takes about 50 s of CPU. With it the first divided period read 3219.18 ps
at ss and 3200.02 ps at tt, and the error drifted −0.084 and −0.083 ps a
cycle before the advance (``signoff sim signoff/tarvik.toml loop --corner
ss,tt`` on commit 09bb030, schematic).
