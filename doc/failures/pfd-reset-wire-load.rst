=========================================
PFD reset pulse too long at doubled wires
=========================================

Cause
=====

With every wire load doubled (wire_scale 2), the reset pulse at the pump
bench grew from 55.6 ps to 73.3 ps at ss, over the 60 ps limit. A probe of
the detector at ss, code 7, vint at 0.5 vdd, timed each stage of the reset
loop from the later flop output falling: 17 ps through the NOR's stacked
pull-up, 22 ps through the two delay inverters, 7 ps for the arm node to
fall and 26 ps for the flop output (low) to rise again. The last stage was
the cause. Its pull-up of two fins drives the flop output, the detector's
net of the same name and the complement driver's pass gate, and these three
carry 0.9 fF of wire at wire_scale 2, a third of the node's load.

Fix
===

The pull-up that releases the flop output has six fins instead of two, and
the NOR's stacked pull-up three fins instead of two. The delay inverters are
unchanged, so the pulse still ends through the same loop. In the pump bench
(schematic, wire_scale 2) the pulse is 34.1 ps at tt, 46.0 ps at ss and
26.1 ps at ff. The pumps still conduct fully through it: the slope of the
charge per cycle between fb offsets of -10 and +10 ps is 1.07 to 1.14 times
the integral pump's current at every corner, where a dead zone would give
less than 1, and the static offset fell from 6.6 ps to 4.0 ps at ss.
