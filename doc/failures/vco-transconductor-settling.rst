Integral input too slow for the range bench
===========================================

Cause
-----
With 1 uA amplifier tails and 100 fF on each output node, the two loops of
the new integral input slewed at 5 to 10 mV/ns, and the vmid-side loop
needed over 5 ns to follow a step of 0.1 vdd. The range bench held each
level for 0.2 ns before measuring, so at ss it read Ki from 0.16 to 2.2 of
its mid value across the lock window, where the DC slope was flat. A first
cut of the vmid-side amplifier without stacked devices also had too little
gain: at tt, 125 C its node moved 19 mV across the window, and the slope fell
to 0.83 of its mid value at 0.28 vdd.

Fix
---
The tails are now two units, the output nodes carry 20 fF behind 10 kohm (a
zero that keeps both loops damped), the vmid-side amplifier is stacked, and
its node carries six units so that its sink swings over a smaller range of
current. After a step of 0.2 vdd at ss both nodes are within about 3 mV of
their final values in 0.5 ns and within 1 mV in 0.8 ns. The bench waits
0.25 ns plus 6 ns per volt of the step into each window before it
measures, which is 0.59 ns after a step of 0.08 vdd. The residual lag is
nearly the same fraction of every step in a sweep, so it scales every
segment's slope alike and leaves Ki over its mid value and the drift
margin unchanged to first order.
