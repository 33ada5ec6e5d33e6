============================================
Pump switches eat the headroom at 0.7 vdd
============================================

Cause
=====

With minimum (one-fin) steering switches in cp_int, the PMOS switch dropped
0.2 V at 6 uA because its gate drive is only the source node's voltage. At
ss, 125 C the up current fell 16 % from 0.3 to 0.7 vdd and the worst up/down
mismatch was 18 % (DC sweep of cp_int, schematic, bias stand-in). cp_prop
showed the same at 50 uA with six-fin switches, where the up source left
saturation above 0.6 vdd and the mismatch reached 45 % at ss.

Fix
===

The cp_int switches were widened to four fins and the cp_prop switches to
sixteen. The same sweeps gave 7.2 % (cp_int) and 13.8 % (cp_prop) at ss.
The wider switches inject more charge, but each is paired with its opposite
on the dump side, and the static offset measured in the pump bench stays
within 3 ps.
