=================================
Model bench over its CPU budget
=================================

Cause
=====

The first model bench at tt took 874 s of ngspice CPU (9 min 24 s of wall
time on two workers), against 10 minutes a corner. The block fit took 590 s
of it. Its band curves held five vint levels in each of the 16 bands with
windows sized for 0.1 vdd below the lowest level, so band 0 alone simulated
38 ns of transistor ring, and the counter's high time came from the
dividers' whole ratio-change run (91 s on one worker).

Fix
===

The band curves take four levels (a cubic through four points) with windows
sized from the band plan at the lowest level, and the counter's low time,
which is one period of div2 at every ratio, is measured once at N = 8
(19 s). The runs themselves take a step of up to 200 ps between edges, and
cost about 1.8 s of CPU per simulated microsecond with the logic.
