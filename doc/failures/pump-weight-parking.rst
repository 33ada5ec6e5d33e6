=====================================================
Integral pump has no operating point at ff and -40 C
=====================================================

Cause
=====

The first cp_int parked a cleared weight by pulling the gates of all four
devices of its stack to the rail. The three inner nodes of such a stack then
hung between off devices that leak only picoamperes at -40 C, and the DC
sweep of cp_int at ff with code 0 (schematic, bias stand-in) failed gmin and
source stepping. Code 7, with no weight parked, converged.

Fix
===

Only the device next to the steering node takes the switched gate, and the
rest of each stack stays at the mirror gate, so the inner nodes sit at the
rail through devices that are on. The same change was made in cp_prop. The
sweep then converged at every corner and code.
