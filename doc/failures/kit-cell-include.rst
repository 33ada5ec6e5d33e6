Kit load cells refused by ngspice
=================================

Cause
-----
The output buffer's load is four INVx8_ASAP7_75t_L cells. Including the
kit's cell netlist in a deck stopped ngspice with "incorrect model type",
because the kit names its devices M... and the BSIM-CMG model is an OSDI
device that ngspice accepts only under names starting with N. With the
names changed, ngspice then refused the kit's W parameter.

Fix
---
The divider bench reads the INVx8 cell and the parasitic subcircuits it
calls from the kit's netlist at run time, puts an N in front of each device
name, drops W (nfin sets the width), and includes that copy from the run
folder. Nothing from the kit is kept in the project.
