Time step collapse in the divider bench
=======================================

Cause
-----
With a 4 ps maximum step, the divider bench's transient runs aborted with
"Timestep too small ... trouble with node drv" at tt and ff (schematic),
a few ps after an edge of the input clock. A deck of one driver inverter,
fed from a pulse through 300 ohm, and one load inverter aborts the same way
at tt with a 4 ps step. At 4 ps, gear, xmu = 0.3, a 10 fF capacitor on the
driver's gate and gate tunnelling switched off in a copy of the model card
did not remove it. At 2 ps the ratio-change run still aborted at ff, at
5.56 ns with 1 fF on the driver's gate and at 0.52 ns with 10 fF and source
levels 5 mV past the rails, and gmin, itl4, trtol, chgtol, rshunt and the
Sparse solver left the second abort where it was. The same ff run
completed at 1.5 ps. The abort time moves with the step and the source
network, so it is a numerical failure of the kind seen in the comparator
and pump benches, not a fault of the dividers.

Fix
---
The bench uses a maximum step of 1.5 ps (at most 1/50 of the input period)
and reruns a deck at 1 ps if ngspice still stops with a time step too
small. The circuits are unchanged.
