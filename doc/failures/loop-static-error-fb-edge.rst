Static phase error of the loop bench
====================================

Cause
-----
The loop bench took loop.phase_error_ps from the settling run, as the mean
of its last 20 cycles. Three things were wrong with that figure.

The settling run's fb came straight from the behavioural ring, a linear
20 ps ramp with no source impedance, 16 ps from 10 to 90 % at the
detector. The counter drives fb through its output flop's inverter, and
in the transistor run at ss that edge takes 34.5 ps (22.8 ps from 20 to
80 %). The detector's flops do not trip at mid-swing, so the edge time
moves the error, read at mid-swing, at which the integral pump's charge a
cycle is zero. With the pump bench's 18 ps edges through 300 ohm that
error is +0.12 ps at tt and +0.10 ps at ss. With the counter's edge it is
-1.68 ps at tt and -4.36 ps at ss.

The tail of the settling run still moves, with a time constant of 98 ns
at tt and 116 ns at ss, and at ss the run ends 137 ns after its settling
time, so the mean of its last 20 cycles lags the final value by 0.5 ps at
tt and 1.3 ps at ss.

Only the mid-window point was judged, while the zero-charge error moves
with vint. At ss and N = 8 it is -8.23 ps at 0.30 vdd and -0.64 ps at
0.70 vdd.

Fix
---
The settling run drives fb from a ramp of the flop's storage node ob, in
the 10 to 90 % times that ob shows in the dividers' clocked run at the
corner, through the flop's output inverter and keeper gates. Its fb then
rises in 35.3 ps at ss against 34.5 ps in the transistor run, and in 23.0
and 23.1 ps at tt. The tail's asymptote is fitted by one exponential over the last 100
cycles, with the change when only the later half is fitted as its spread.
Static runs of the detector and both pumps with vint held, the reference
as in the loop and fb through the same output stage, find the zero-charge
error at the settling run's vint and at 0.30 and 0.70 vdd for N = 8
(code 3) and N = 16 (code 7). In lock vint stands still, so the integral
pump's charge a cycle is zero, and nothing but Cint and gate loads hangs
on vint, so each of these runs gives the loop's static error at its vint.
loop.phase_error_ps is the largest magnitude of the asymptote, taken at
the worse end of its spread, and of the five zero-charge errors
(``signoff sim signoff/tarvik.toml loop`` at tt, ss and ff on commit
5cbfbb8, schematic). It reads 2.55 ps at tt, 8.23 ps at ss and 1.44 ps at
ff, each at a window edge.

At ff the static runs found no operating point from nothing, and are run
from their supply ramp's state as the pump bench's are. A keeper load with
drain and source on one rail left the operating point singular, and a
keeper inverter without its wire load stopped the settling run at ff on
its first divided edge, so the keeper pair is a minimum inverter with
0.15 fF of wire on its output.
