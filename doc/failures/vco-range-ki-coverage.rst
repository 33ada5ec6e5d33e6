Ki over the lock window at a band's own extreme
===============================================

Cause
-----
Each run of the vco_range bench swept the lock window (0.30 to 0.70 vdd)
only at the other temperature extreme, over the bands whose search window
holds a target frequency at its own. A band that holds a target at one
extreme but not at the other was therefore swept at one extreme only. At
tt, band 9 holds 5.0 GHz at 125 C (4.966 to 5.683 GHz) but not at -40 C
(5.018 to 5.780 GHz), so its Ki at 125 C was never measured. At ss the same
held for band 0 at -40 C and band 11 at 125 C, and at ff for band 4 at
-40 C and band 5 at 125 C. ki_ratio_min and ki_ratio_max were printed and
judged by no row.

Attempts
--------
Sweeping every held band at the run's own extreme as well, with the search
sweep's three levels reused, would add four windows a band (36 in the run
at tt and 125 C). From the cost of the lock windows in that run, this comes
to about a quarter of the bench's CPU, so it was not built.

A run can tell from its own lock sweep at the other extreme, read at 0.42
and 0.58 vdd, which of its bands hold a target there, and so which of them
the run there sweeps at this temperature. Taken without a margin, that
test left band 5 at ff unswept at 125 C by both runs. The run at 125 C read
it at 5.007 GHz at -40 C and 0.58 vdd, so held there, while the run at
-40 C read 4.989 GHz in its search sweep and did not hold it. The lock
sweep takes the step of the band plan at 0.70 vdd and the search sweep
that at 0.58 vdd, and the two read one band at one level and temperature
up to 0.35 % (tt), 0.17 % (ss) and 0.52 % (ff) apart.

Fix
---
Every run sweeps its own extreme over the lock window for each of its held
bands that does not hold a target at the other extreme, by its own lock
sweep there, with the target at least 1.5 % of itself inside both edges of
the search window. A band near an edge is then swept by both runs rather
than by neither. Each run's ki_ratio_min and ki_ratio_max are the worst
over both of its sweeps, and the rows at -40 and 125 C together cover both
extremes over every band held at either.

The runs swept bands 5 and 9 at tt and 125 C, none at tt and -40 C, band 11
at ss and 125 C, bands 0 and 9 at ss and -40 C, band 5 at ff and 125 C and
band 4 at ff and -40 C. The 49 windows took 15.5 s of the six runs' 292 s
of ngspice CPU (5.3 %), with other work on the host. The newly measured
curves read 0.93 to 1.07 of their mid slope, and the least ratio at ss fell
from 0.939 to 0.934 (band 11 at 125 C, from 0.64 to 0.70 vdd).
