Mismatch dies off the nominal operating point
=============================================

Cause
-----
The mismatch bench gives every die the nodesets of the supply ramp without
mismatch. In the first run at tt (mismatch bench on commit 48a7678 less its
gmin option, one worker), 13 of the 40 dies took about twice the CPU of the
others, 18 to 25 s against 11 to 14 s, with about the same number of time
points (seeds 101, 106 and 107). On seed 106 at code 3 and 0.30 vdd, Newton
failed from the nodesets, dynamic and true gmin stepping failed after it,
and source stepping found the point. The operating point took 3,693 of the
run's 6,643 iterations. At that point the vmid buffer's pmos output gate
(xbias.gp) sits at 0.680 V against 0.416 V without mismatch, and its nmos
output gate (xbias.gn) at 0.171 V against 0.284 V. Each output device is
driven by its own input stage with its own offset, so on this die the pmos
output device is held near off and the nodesets lie far from the point.

At ff (commit 92c1f27 less its rerun of single conditions, one worker),
source stepping failed as well on 21 of the 40 dies, and the transient
operating point stopped with "Timestep too small" on node wide. On seed
104 at code 3, 0.30 vdd the nodesets of the die's own supply ramp failed
in the same way, although the ramp at code 7, 0.70 vdd settles vmid to
within 10 uV over its last 10 ns.

Fix
---
The bench's decks set gminsteps=0, so that a failed Newton goes straight
to source stepping. The deck of seed 106 at tt then took 3.5 s of CPU
against 5.6 s, and its zero-charge offset stayed within 0.4 ps of a run at
the pump bench's charge tolerance and step.

The conditions of a die that leave no whole record are run again in one
more process, each from its own supply ramp of that die, held at the
ramp's last point through the operating point (.ic as well as .nodeset),
as the pump bench starts its decks. On seed 104 at ff only code 7 at
0.70 vdd is run again, and code 3 at 0.30 vdd reads -5.86 ps from the
nominal nodesets against -5.82 ps from its own ramp. The reruns took the
ff run to 802 s of ngspice CPU, against 473 s at ss where no die needed
one. The vmid buffer's output device held off under mismatch is left as a
finding on the bias block.
