Pump bench CPU not cut further
==============================

Cause
-----
At tt the pump bench took 92 s of ngspice CPU (pump bench at tt on commit
71b90de, schematic). The six static decks took 62 s and their supply ramps
19 s, the current sweeps 7 s and the preset run 4 s with their ramps. A
static deck of 12.5 ns holds about 1,310 time points at 8 ms each: about 330 in each
of its four reference cycles, 105 around each rising edge, 60 around each
falling edge and 600 between edges at the 20 ps maximum step. Each static
deck ends 0.1 ns after its last measured window. The static error is read
to 0.01 ps, and the earlier cuts of the static decks (Pump static decks not
shortened) moved it by more than that.

Attempts
--------
A charge tolerance of 1e-17 C in place of 1e-18 C was tried on the static
deck of code 3 at 0.7 vdd, run side by side with the deck as it stands. It
took 1,046 time points against 1,309 and 13.0 s against 15.2 s of CPU. The
zero-charge offset moved from 1.962 to 2.107 ps, the reset pulse from
33.85 to 33.93 ps and the skew from 1.453 to 1.425 ps, and the charges
from -6.46, -41.42 and 26.45 aC to -6.98, -40.73 and 26.15 aC.

The ramp of the static deck of code 3 at 0.5 vdd was run again with every
point recorded, to see whether a shorter ramp reaches the same state. It
does not settle within its 100 ns. Over its last 5 ns vmid still moved by
103 uV, falling with a time constant of about 9 ns, and a node of the
detector's reset path (xpfd.xr) drifted by about 1 mV/ns. The state that
each static deck starts from is therefore the ramp's end as run, and a
shorter ramp moves every static figure.

Fix
---
None. The static decks keep their charge tolerance of 1e-18 C, and the
ramps keep their 100 ns. The bench stays at about 90 s of CPU a corner at
tt.
