Pump static decks not shortened
===============================

Cause
-----
After the current sweeps and the preset run were made cheaper, the six
static-offset decks and the eight supply ramps still take about 90 % of the
pump bench's ngspice CPU, and the bench stays above 100 s a corner at tt
and ff. Four ways to cut them were tried against the figures, taking
0.01 ps for the static error, 0.1 ps for the reset pulse and skew and 0.1 %
for the charge gain as their resolution.

A maximum step of 50 ps instead of 20 ps on the static decks removes about
a quarter of their time points, almost all between edges, and about 14 %
of their CPU. At tt it moved the zero-charge offset of code 3 at 0.5 vdd
from 0.13 to 0.18 ps, and at ss it lowered gain_pct_min from 106.53 to
106.33 %.

One ramp was shared by the decks of one code, so that the decks at 0.5
and 0.7 vdd started from the state reached at 0.3 vdd. At tt, code 3, the
offset at 0.5 vdd moved from 0.13 to 3.01 ps, and at 0.7 vdd the charge no
longer rose with the fb delay. The held vint charges Cint against vmid, and
the vmid buffer takes most of the 100 ns ramp to settle it, so each level
needs its own ramp. Sharing one ramp between codes 3 and 7 at the same
level moved the offsets by 0.013 to 0.031 ps.

A 2 ns instead of 0.5 ns maximum step on the ramp cut its CPU by about
18 % at ff. The ramp's last point moved by up to 0.46 mV on a node inside
the detector, and at ff, code 7, 0.7 vdd the reset pulse by 0.014 ps, the
offset by 0.003 ps and the charges by up to 0.14 aC.

Dropping the settling cycle, with the first reference edge at 1.2 ns so
that the first window still opens after the start, moved the offset at tt,
code 3, 0.7 vdd from 1.96 to 2.22 ps and the reset pulse from 33.8 to
35.7 ps. The first pulse after the start is not yet that of the steady
state.

Fix
---
The static decks keep their 20 ps maximum step and their own ramps. The
ramp step was left alone as well, because its gain is small, it is shared
with the comparator bench and its charge shift comes close to the
resolution of the charge gain.
