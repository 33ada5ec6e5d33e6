Time step collapse at the comparator's evaluation edge
======================================================

Cause
-----
The collapse that the comparator bench reported on nbias does not come from
the bias block. A deck of comp_high alone, with ideal supply, threshold and
vint sources and the clock through 200 ohm, aborts at the first evaluation
(1.6275 ns, tt, schematic) with a maximum step of 5 ps, and the same happens
to comp_low alone and to both comparators with the bias block replaced by
ideal sources. The node named in the message changes from run to run (nbias,
t70, half, vth_high, clk), because it is only the last node that failed the
convergence test. The charges on the latch's internal nodes are well below
the default charge tolerance, so truncation-error control does not limit the
step, and ngspice takes the whole maximum step across the latch's edge of
about 3 ps. From the point it accepts there, Newton fails at every smaller
step. With a maximum step of 4 to 6 ps the abort came at the first or second
evaluation. The same decks complete with a maximum step of 3 ps or less, with
a single-device input pair or without the reset devices, which narrows it to
the speed of the evaluation edge rather than to one device.

Fix
---
The comparator bench runs with a maximum step of 2 ps, and the bias block is
unchanged. This is a limit on the simulation, not a change to the circuit,
so every deck that holds comp_high or comp_low (the loop among them) must use
a maximum step of 2 ps or less. The cost is about three times the CPU time of
a 5 ps step.
