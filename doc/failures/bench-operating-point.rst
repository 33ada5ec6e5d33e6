====================================================
Bench operating points fail off the tuned corners
====================================================

Cause
=====

At crossings inside the specification's ranges the pump and comparator
benches stopped before their first step ("initial timepoint: trouble with
node wide", "trouble with node nbias"), with the supply already up. At ss,
-40 C the static deck at code 3, vint 0.5 vdd failed this way, and a change
of one device size in the detector made the ff deck fail too, so whether a
deck solved depended on the corner's luck. Every node of the failed decks
reads NaN. Ramping the supply from zero in a transient did not help at
first: with trapezoidal integration, steps of 0.1 to 0.5 ns and the default
charge tolerance of 1e-14 C, 24 of 90 ramps (ten decks at nine corners and
crossings) stopped with a time step too small. In the ramps that went on
with the gate tunnelling model switched off, a node such as xbias.vptm or
the comparator bench's load inverter output had run away to between 10 and
400 V. The truncation error did not see these femtofarad nodes, so they
rang from step to step, and once a node sat hundreds of volts off the
gate tunnelling model returned NaN, which stayed in the device states.

Fix
===

Each pump and comparator deck is run first as a transient from zero with
every source ramped to its value at t = 0 in 1 ns, for 100 ns with Gear
integration and a charge tolerance of 1e-18 C (tarvik/start.py). The last
point of that ramp is refused if a node lies more than 0.1 V outside the
deck's own source levels, and the ramp is then repeated with a smaller
step. The deck itself keeps trapezoidal integration and gets every node of
the ramp's last point as .nodeset, for the DC sweeps, and as .ic, for the
transients. All 90 decks at tt, ss, ff and the six crossings reached their
operating point this way, against 89 from ngspice's own operating point
and 88 with .nodeset alone. The bias and divider benches already ramp their
supplies from zero, and every source of theirs now starts at 0 V, so they
start with uic from the all-zero state.
