================================================
d_cosim argument with a word value stops ngspice
================================================

Cause
=====

The first harness took a label argument (``+label=standin``) in the d_cosim
model's sim_args. ngspice's parameter parser reads every ``name=word`` pair
on a .model line as an expression, failed on the undefined name and stopped
the run before the simulation.

Fix
===

Every argument of the harness takes a number (``+ratio=16``, ``+override=0``),
and the label was dropped. The bench names each run by its case instead.
