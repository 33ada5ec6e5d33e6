Bias reference disturbed by a uic start
=======================================

Cause
-----
The second loop deck started the transient with uic from the same node
values. Internal device nodes, which .ic cannot reach, then started at 0 V,
and the first step drew 0.42 A from the supply. The kick moved the bias
block's reference, and nref fell from 0.396 V to 0.334 V over the next
10 ns while the divider chain's reference capacitors recovered. The ring
slowed from 4.5 to 2.0 GHz and the transistor run at tt counted wrong.

Fix
---
The transistor runs no longer use uic. The initial conditions clamp the
operating point instead (see the note on the whole-loop operating point),
and in a 10 ns check at tt nref held at 0.3958 V and vmid within 2 mV of
0.350 V from the first step.
