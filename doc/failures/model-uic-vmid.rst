======================================
Model loop starts with vint above vmid
======================================

Cause
=====

The first behavioural loop run at tt started with vint at 0.666 V and vprop
at 0.70 V instead of their presets of 0.316 V and 0.35 V. With ``uic`` the
initial voltage of a capacitor is taken from the ``.ic`` values of its two
nodes, and vmid had none, so it counted as 0 V. Once the vmid source took
over, both filters carried their presets on top of 0.35 V.

Fix
===

The deck sets ``v(vmid)`` in its ``.ic`` line with the other presets, and
the run fails unless the phase error starts within 0.5 ps of the step.
