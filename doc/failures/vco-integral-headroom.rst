Integral input out of headroom at the lock window's edges
=========================================================

Cause
-----
The ring's integral input was a resistor-degenerated NMOS pair, with vint on
Nia, vmid on Nib and a four-unit current sink under each source. Its drain
current went straight into the pctl diode. At ss and 0.70 vdd (125 C) the
source of Nia rose to within 41 mV of pctl, so Nia left saturation, and at
ss and 0.30 vdd (-40 C) the source fell to 9.7 mV and the sink collapsed. A
DC sweep of the ring at band 8 (schematic, every corner at -40 and 125 C)
gave the pctl current's slope from 0.65 to 1.81 of its value at vmid. No
input device can serve both edges at 0.665 V: an lvt device needs 0.19 V of
Vgs at -40 C even at 10 nA per fin, which is all the 0.30 vdd edge leaves
for an NMOS input and all the 0.70 vdd edge leaves for a PMOS one.

Fix
---
The integral input now forces (vint - vmid) across Rint. A follower with an
NMOS and a PMOS input half holds one end of Rint at vint, and a second loop
holds the other end at vmid through a stacked NMOS sink that also carries
the six-unit base current. A copy of that sink, at nearly the same Vds,
feeds pctl. The same DC sweep gives a slope of 0.99 to 1.03 of its mid value
over 0.28 to 0.72 vdd at every corner, both temperature extremes and bands
0, 8 and 15.
