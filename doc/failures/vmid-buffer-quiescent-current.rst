vmid buffer current set by amplifier offsets
============================================

Cause
-----
The first vmid buffer had two high-gain first stages, each of which held
vmid at 0.5 vdd on its own and drove one device of the output pair. An
output device copied its stage's load only while that stage was balanced,
so the difference of the two stages' input offsets, not a mirror ratio, set
the current through the output pair. The design review swept that
difference from −20 to +20 mV and found 0.05 µA to 425 µA at tt (745 µA,
0.55 mW, at ff). On the starved side at ss, −40 °C, a 20 µA load step dipped
vmid by 52 mV, and a 2 µA, 1 ns kick left a 21 MHz ring with a Q near 15.

The bias bench did not show it, because it tied 7.5 pF from vmid to
ground. In pll.sp Cint returns to vmid from vint, which floats, and vmid
sees about 1 pF.

With vmid loaded as in pll.sp and the mismatch run of the bias bench (40
fixed seeds, 10 mV threshold sigma on every device, schematic), the first
buffer gave at tt, over 25 °C and −40 °C: 721 µA of output pair current at
three sigma (40 µA on the nominal die), 42.9 mV of vmid offset and 139 mV of
step dip.

Fix
---
One error amplifier now drives the PMOS output gate. A floating pair
passes 1 µA from that gate to the NMOS gate, and its gates sit on diode
stacks that copy it and a quarter of each output device, so each side
closes a translinear loop and fin ratios set the output pair's current. The
input pair, the mirror load and the devices of the loops are drawn as unit
instances. 20 fF with 40 kΩ from vmid to each output gate and 3 pF on vmid
damp the ring after a kick to a Q under 1.5.

The bias bench now loads vmid with the proportional and integral pumps at
code 7, the ring's and the comparators' input devices and the top-level
wires, and its mismatch mode runs the same loads with cp_int cut down to
Cint and its preset switch.

The first version of the new buffer took its tail, its floating current and
its stack currents from nbias. Its mismatch run at tt gave 22.3 µA of output
pair current and 13.5 mV of offset at three sigma, but 46.7 mV of step dip
(59.8 mV at ss, 32.4 mV at ff). The dies with the deepest dips were those
whose beta multiplier came out low, which left both the output pair's
current (down to 0.03 µA) and the amplifier's tail short. At tt, −40 °C, a
10 mV offset on the unit diode Nbd1 alone lowered the nominal die's output
pair current from 5.4 to 4.1 µA. The tail (15 µA) and every current of the
loops are now copies of the resistor-defined nref unit, and the stacks copy
a quarter of the output devices in place of a third.

The following table gives the mismatch run of the final buffer at each
corner (three sigma over the 40 seeds, the nominal die in parentheses). The
current is taken at the corner's own temperature, and the offset and the dip
are the worse of that temperature and −40 °C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output pair current (µA)
     - vmid offset (mV)
     - Step dip (mV)
   * - tt
     - 17.2 (8.1)
     - 11.9 (1.4)
     - 7.7 (4.9)
   * - ss
     - 14.3 (7.4)
     - 13.2 (1.8)
     - 13.4 (8.9)
   * - ff
     - 22.9 (9.4)
     - 11.5 (1.3)
     - 5.3 (3.2)
