==============================
PFD reset pulse too long at ss
==============================

Cause
=====

The first detector delayed its reset through four inverters after the NOR.
The up/down overlap with aligned inputs was 48 ps at tt and 65 ps at ss,
125 C, over the 60 ps limit (PFD transient with 3 fF loads, schematic).

Fix
===

The delay was cut to one inverter and the driver. The overlap became 38 ps
at tt, 52 ps at ss and 29 ps at ff in the same run, and the pump bench,
where the PFD drives both pumps, gives 40.8 ps at tt.
