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
stacks that copy it and a third of each output device, so each side closes
a translinear loop and fin ratios set the output pair's current. The input
pair, the mirror load and the devices of the loops are drawn as unit
instances. Every current of the loops is a copy of nbias, which takes the
beta multiplier's pbias out of the quiescent current. 20 fF with 40 kΩ from
vmid to each output gate and 2 pF on vmid damp the ring to a Q near 1.

The bias bench now loads vmid with the proportional and integral pumps at
code 7, the ring's and the comparators' input devices and the top-level
wires, and its mismatch mode runs the same loads with cp_int cut down to
Cint and its preset switch. The following table gives the mismatch run of
the new buffer at each corner (three sigma over the 40 seeds, the nominal
die in parentheses; the current at the corner's own temperature, offset and
dip the worse of that temperature and −40 °C).

.. list-table::
   :header-rows: 1

   * - Corner
     - Output pair current (µA)
     - vmid offset (mV)
     - Step dip (mV)
   * - tt
     - 22.3 (8.0)
     - 13.5 (0.6)
     - 46.7 (6.9)
   * - ss
     - 22.3 (10.0)
     - 14.0 (0.7)
     - 59.8 (8.7)
   * - ff
     - 26.0 (7.5)
     - 13.3 (0.4)
     - 32.4 (5.3)

The step dip at three sigma is not within its 15 mV row at any corner. It
comes from dies whose translinear loops leave the output pair below 1 µA at
−40 °C (the least of the 40 dies carried 0.03 µA at tt and 0.04 µA at ss and
ff). The output pair's current follows the threshold offsets around each
loop exponentially in weak inversion, and the beta multiplier's own spread
moves every nbias copy with it: at tt, −40 °C, a 10 mV offset on the unit
diode Nbd1 or on Npbd1 alone lowered the nominal die's output pair current
from 5.4 to 4.1 µA (a run of the mismatch deck with that one offset). Taking the control currents
from the resistor-defined nref unit and drawing the loops' devices as more
units are the next steps.
