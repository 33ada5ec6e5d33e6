===============
Tarvik datasheet
===============

1. Design
=========

Tarvik is an integer-N dual-path charge-pump PLL on ASAP7 low-threshold
FinFETs. It multiplies a 312.5 MHz reference by 8, 10, 12 or 16. The
proportional pump drives the ring's fast input through 12 kΩ and 0.37 pF to
vmid, and the integral pump charges 7.5 pF to vmid, whose voltage sets a
second, slow input. A 4-bit band bank sets the ring's base current. The ring,
its bands, both inputs and both pumps take their current from one 10 µA unit,
0.25 vdd forced across a resistor, so the ring's frequency goes as 1/(R·C).

Every figure in this datasheet is from the schematic, simulated in ngspice 45
with the kit's BSIM-CMG models and the stated wire loads, unless it says
model. Each figure names the bench that made it, run
with ``signoff sim signoff/tarvik.toml BENCH --corner CORNER``. The corners
are tt (0.700 V, 25 °C, passives nominal), ss (0.665 V, 125 °C, passives
+20 %) and ff (0.735 V, −40 °C, passives −20 %), and the range benches also
run each corner at −40 and 125 °C.

2. Blocks
=========

The following table gives each block, its transistor count and its main
measured figure.

.. list-table::
   :header-rows: 1
   :widths: 12 8 40 40

   * - Cell
     - Devices
     - Circuit
     - Measured (bench, corner)
   * - bias
     - 56
     - Beta multiplier with start-up leg, 0.25 vdd/R reference into the
       nref unit, class-AB vmid buffer, switched window ladder with 200 fF
       on each threshold line
     - Start within 41.5 ns of a 100 ns ramp (bias, ss 125 °C). Iunit
       7.58 / 9.75 / 12.97 µA (bias, ss / tt / ff at −40 °C)
   * - pfd
     - 84
     - Tri-state detector of own flip-flops with keepers, NOR reset with a
       delay, inverter arrays for the complements
     - Reset pulse 40.8 / 55.6 / 32.1 ps, up and down skew under 1.7 ps
       (pump, tt / ss / ff)
   * - cp_prop
     - 52
     - Binary weights of stacked mirrors, current steering into vmid,
       12 kΩ ∥ 0.37 pF to vmid
     - 50.4 µA at code 7 (pump, tt)
   * - cp_int
     - 98
     - Stacked mirrors, current steering with the dump node held at vint by
       a unity-gain buffer, 7.5 pF to vmid, preset switch
     - 6.13 µA at code 7, static offset 2.1 / 5.1 / 1.6 ps over vint
       0.30 to 0.70 vdd (pump, tt / ss / ff)
   * - vco
     - 125
     - Five current-starved stages with stacked starving pairs, 6 fixed and
       15 switched units, degenerated integral (9.2 kΩ) and proportional
       (77 kΩ) inputs, 1.5 MΩ and 1 pF bias filter bypassed by settle
     - Ki 6.94 GHz/V and Kp 1.05 GHz/V in band 8 at 5.0 GHz (loop, tt)
   * - div2
     - 13
     - TSPC divide-by-2
     - Counts right up to 18 GHz (divider, ss)
   * - counter
     - 126
     - 3-bit counter of static flip-flops with a registered terminal count
     - High 75 to 87.5 % of its period, recovers from every asynchronous
       ratio change (divider, tt, ss, ff)
   * - outbuf
     - 8
     - Four tapered inverters into four INVx8 inputs and 4 fF
     - Duty 48.96 / 47.98 / 49.48 % at 5 GHz (divider, tt / ss / ff)
   * - comp_high, comp_low
     - 69, 71
     - StrongARM latch with a clocked tail and 16 input devices a side,
       then a set-reset latch
     - Trip within 1.51 mV of its tap, decision in 57 / 74 / 45 ps
       (comparator, tt / ss / ff)

3. Oscillator range
===================

The vco_range bench runs the bias block and the ring, sweeps every band at
vint of 0.42, 0.50 and 0.58 vdd with vprop at vmid, and measures each
frequency over six periods. The following table gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 20 20

   * - Corner, temperature
     - fmin (GHz)
     - fmax (GHz)
     - Overlap (%)
     - Ki over bands (GHz/V)
     - Kp over bands (GHz/V)
   * - tt, −40 °C
     - 1.821
     - 7.504
     - 61.2
     - 7.33 to 8.45
     - 1.12 to 1.24
   * - tt, 125 °C
     - 1.863
     - 7.181
     - 54.2
     - 6.07 to 6.62
     - 0.93 to 1.00
   * - ss, −40 °C
     - 1.643
     - 6.689
     - 63.2
     - 7.12 to 7.91
     - 1.07 to 1.25
   * - ss, 125 °C
     - 1.648
     - 6.294
     - 55.6
     - 5.57 to 6.43
     - 0.83 to 0.96
   * - ff, −40 °C
     - 2.005
     - 8.338
     - 60.5
     - 8.09 to 8.54
     - 1.15 to 1.30
   * - ff, 125 °C
     - 2.105
     - 8.099
     - 53.7
     - 6.77 to 6.91
     - 1.00 to 1.05

The specification's range (2.5 to 5.0 GHz) and overlap (at least 40 %) hold
at every corner and both temperature extremes. Kp reaches 30 % above its
nominal 1.0 GHz/V at ff, −40 °C. The drift of a frozen band against 25 °C is
−0.09 to −0.24 GHz at ss, 125 °C, so bands 11 to 15 exceed the 0.2 GHz drift
budget there; the other corners stay within it. The ring draws 725 µA
(−40 °C) to 851 µA (125 °C) at 5.0 GHz at tt.

4. Closed loop
==============

4.1 Loop bench
--------------

The whole loop on transistors does not fit the time of a sign-off run. At tt
it simulates at about 20 s of CPU per nanosecond with a 2 ps step, and the
dividers need 1.5 ps at ff, so the 500 ns of the phase-step run take several
hours (section 4.2). The loop bench therefore takes the two-run form at every
corner.

- The operating point is measured first: the band whose frequency at vmid is
  nearest 5.0 GHz, and Ki and Kp there from ±10 mV steps.
- The settling run closes the loop on the transistor bias, detector and
  pumps, with the behavioural ring and dividers of model/vco.va fitted to
  that operating point. It starts with a reference phase step of 0.1 Tref
  and runs 560 ns at a 5 ps step. locked, phase_error_ps, settling_ns and
  peak_error_ps come from it.
- The transistor run is the whole loop on transistors (circuits/pll.sp,
  every block), started at the operating point with no phase error and run
  for ten reference cycles. Before the sixth cycle the reference edge is
  advanced by 0.01 Tref. The run checks that every divided period holds 16
  ring periods and that vint rises and the phase error turns back after the
  advance. spur_dbc, power_mw and duty_pct come from its four steady cycles
  ahead of the advance.

locked is 1 only when the settling run has stayed within 2 ps for 20
reference cycles, the count is right in every cycle of the transistor run
and its correction has the right sign. The comparators are not in the
settling run, since they do not act on the loop while the logic holds the
band.

The following table gives the loop bench's figures at each corner, from one
``signoff run signoff/tarvik.toml`` on a clean clone. Static phase error and
settling come from the settling run, the rest from the transistor run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Band, Ki, Kp at 5.0 GHz (GHz/V)
     - 8, 6.94, 1.05
     - 11, 5.41, 0.82
     - 6, 7.95, 1.23
   * - locked
     - 1
     - 1
     - 1
   * - Static phase error (ps)
     - 1.74
     - 4.03
     - 0.002
   * - Settling to 2 ps after 0.1 Tref (ns)
     - 381.8
     - 442.6
     - 276.2
   * - Ring periods in each divided period
     - 16
     - 16
     - 16
   * - Error jump at the advance, and 5 cycles later (ps)
     - 29.6, 6.8
     - 30.2, 12.7
     - 31.0, 8.9
   * - Reference spur (dBc)
     - −54.7
     - −58.7
     - −55.6
   * - Power (mW)
     - 0.849
     - 0.714
     - 1.084
   * - clkout duty cycle (%)
     - 49.8
     - 49.3
     - 50.1

The spur is read from the ring's output over the four steady reference
cycles ahead of the advance, with a Hann window. These runs are noiseless, so
they give no random jitter.

In two sign-off runs on clean clones on 8 cores the loop bench took at most
21.5 and 24.6 minutes of wall time per corner, and the whole of
``bash .ci/run`` took 26.9 and 30.7 minutes, with the same figures. At tt the settling run takes about 11 minutes of CPU, and the
transistor run, which goes on beside it, most of the rest of the bench's
30 minutes of CPU.

4.2 Whole transistor run
------------------------

``make loop-whole`` runs the whole loop on transistors at tt from the same
0.1 Tref phase step for 500 ns. A 10 ns run of the same deck at tt, started
from its clamped initial state, took 196 s of CPU at a 2 ps step, which is
20 s per nanosecond, so the whole run needs about 2.7 hours of CPU at 2 ps
and about 3.6 hours at the 1.5 ps that the dividers need at ff. One whole run
at tt with a 2 ps step was started and stopped unfinished after 53 minutes
of CPU, so no whole-run result is recorded yet.

5. Model
========

The behavioural loop of doc/model.rst locks at tt, N = 16, after the same
phase step and settles to 2 ps in 363.4 ns against 369.8 ns from the loop
equations (model). Its parameters are still the architecture's nominal
values, not those fitted at each corner.

6. Not built
============

The logic, the loop-gain, noise, mismatch and model benches, the planned
faults and the flow are not built yet. signoff/pending lists every row that
they hold, with its reason.
