===========================================
Logic in d_cosim comes up without its reset
===========================================

Cause
=====

The first logic bench runs locked and searched, but the window register held
0 in place of 16, so a single high comparator sample stepped the band. The
Verilated model starts with every flop at zero, and the deck held rst_n low
from time zero. An asynchronous reset acts on the falling edge of rst_n, and
there was none, so no flop took its reset value. The Icarus reset test did
not see it, because Icarus starts every net unknown and counts the change
from unknown to 0 as a falling edge.

Fix
===

The d_cosim shim sets rst_n high and evaluates the model once before the
first input arrives, so a reset held low from time zero is a falling edge.
The bring-up code reads registers 0 to 6 before its first write and fails
its power-up step unless control, ratio, window and sticky read 0, 3, 16
and 0. A run with rst_n never low now fails that step.
