vint follower stuck at the bottom of the lock window
====================================================

Cause
-----
The first vint follower joined an NMOS-input and a PMOS-input five-transistor
amplifier at the gate of the PMOS output device. That gate sits near
vdd - 0.26 V, which is above the PMOS half's tail node when vint is low and
the temperature high. At tt, 125 C and vint of 0.196 V the PMOS half's output
device had 0.6 mV of Vds, and the follower's node stayed at 0.324 V (DC
sweep of the ring, schematic, bias replaced by a 10 uA unit and an ideal
vmid). The pctl slope fell to 0.05 of its mid value there.

Fix
---
Each half now feeds its two input currents to the output node through
mirrors, so the output node's level no longer depends on vint. The follower
then stays within 7 mV of vint from 0.28 to 0.72 vdd at every corner.
