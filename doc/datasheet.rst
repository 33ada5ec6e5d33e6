================
Tarvik datasheet
================

1. Design
=========

Tarvik is an integer-N dual-path charge-pump PLL on ASAP7 low-threshold
FinFETs. It multiplies a 312.5 MHz reference by 8, 10, 12 or 16. The
proportional pump drives the ring's fast input through 12 kΩ and 0.37 pF to
vmid, and the integral pump charges 7.5 pF to vmid, whose voltage sets a
second, slow input. The integral input forces vint − vmid across a resistor
between a follower of vint and a node held at vmid, so its gain holds over
the whole lock window. A 4-bit band bank sets the ring's base current. The
ring, its bands, both inputs and both pumps take their current from one
10 µA unit, 0.25 vdd forced across a resistor, so the ring's frequency goes
as 1/(R·C). The control logic, tarvik_ctrl, picks the band at start-up from
two comparators on vint, declares lock and flags a loss of lock (section 5).

Every figure in this datasheet is from the schematic, simulated in ngspice 45
with the kit's BSIM-CMG models and the stated wire loads, unless it says
model. Nothing analog is drawn, so no figure comes from an extracted layout,
and every corner carries wire_scale 2.0, doubled wire loads in place of a
layout's parasitics. Each figure names the bench that made it, run with
``signoff sim signoff/tarvik.toml BENCH --corner CORNER`` or within
``signoff run signoff/tarvik.toml``. The corners are tt (0.700 V, 25 °C,
passives nominal), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V,
−40 °C, passives −20 %), and the range and bias benches also run each corner
at −40 and 125 °C.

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
     - 226
     - Beta multiplier with start-up leg, 0.25 vdd/R reference into the
       nref unit, vmid buffer of one error amplifier and a floating
       class-AB output pair whose current is set by fin ratios, switched
       window ladder with 200 fF on each threshold line
     - Start within 41.5 ns of a 100 ns ramp (bias, ss 125 °C). Output
       pair 6.9 / 5.2 / 9.5 µA at −40 °C, vmid within 9.4 mV under a
       150 µA load (bias, tt / ss / ff)
   * - pfd
     - 84
     - Tri-state detector of own flip-flops with keepers, NOR reset with a
       delay, inverter arrays for the complements
     - Reset pulse 34.1 / 46.0 / 26.1 ps, up and down skew under 1.9 ps,
       charge gain through the pulse 106.5 to 107.3 % (pump, tt / ss / ff)
   * - cp_prop
     - 52
     - Binary weights of stacked mirrors, current steering into vmid,
       12 kΩ ∥ 0.37 pF to vmid
     - 50.4 µA at code 7 (pump, tt)
   * - cp_int
     - 98
     - Stacked mirrors, current steering with the dump node held at vint by
       a unity-gain buffer, 7.5 pF to vmid, preset switch
     - 6.13 µA at code 7, static offset 1.96 / 3.96 / 1.64 ps over vint
       0.30 to 0.70 vdd (pump, tt / ss / ff)
   * - vco
     - 137
     - Five current-starved stages with stacked starving pairs, 15 switched
       units, integral input through 4.6 kΩ between a rail-to-rail follower
       of vint and a node held at vmid, degenerated proportional input
       (77 kΩ), 1.5 MΩ and 1 pF bias filter bypassed by settle
     - Ki within 0.93 to 1.07 of its mid value over 0.30 to 0.70 vdd
       (vco_range, every corner at −40 and 125 °C)
   * - div2
     - 13
     - TSPC divide-by-2
     - Counts right up to 14 GHz (divider, ss)
   * - counter
     - 126
     - 3-bit counter of static flip-flops with a registered terminal count
     - High 75 to 87.5 % of its period, recovers from every asynchronous
       ratio change (divider, tt, ss, ff)
   * - outbuf
     - 8
     - Four tapered inverters into four INVx8 inputs and 4 fF
     - Duty 48.56 / 46.88 / 49.39 % at 5 GHz (divider, tt / ss / ff)
   * - comp_high, comp_low
     - 109, 127
     - StrongARM latch with a clocked tail, 32 (comp_high) and 40
       (comp_low) input devices and 8 cross-coupled devices a side, then a
       set-reset latch
     - Trip within 2.65 mV of its tap, decision in 100 / 129 / 71 ps,
       trip at three sigma under mismatch 10.5 / 11.2 / 10.4 mV
       (comparator, tt / ss / ff)

3. Oscillator range
===================

The vco_range bench runs the bias block and the ring at one temperature
extreme. It sweeps every band at vint of 0.42, 0.50 and 0.58 vdd with vprop
at vmid, finds the bands whose search window holds one of the four target
frequencies, and sweeps those bands over the whole lock window (0.30 to
0.70 vdd) at the other extreme. Kp comes from vprop steps alone at each
ratio's operating point. The drift margin is the least distance between the
lock window's tap and the vint that holds the frequency at the other
extreme, starting from either edge of the search window, taken on the
measured curve. Every level of a sweep is a transient of its own, started
from its own operating point, and its frequency is read over the first
whole ring period after the first one, so no window waits for the control
inputs to settle. Each run measures Ki over 0.30 to 0.70 vdd at the other
extreme for the bands that hold a target at its own, and at its own extreme
for those of them that its sweep at the other extreme does not show holding
a target there with 1.5 % of the target to spare. The two runs of a corner
thus cover both extremes over every band held at either, and the project
rows ki_ratio_min (at least 0.75) and ki_ratio_max (at most 1.25) judge each
run's worst over both of its sweeps. The following table gives its figures
(vco_range in the sign-off run on a clean clone of commit 11e9eef,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 11 11 11 19 14 18

   * - Corner, temperature
     - fmin (GHz)
     - fmax (GHz)
     - Overlap (%)
     - Ki over its mid value
     - Drift margin (mV)
     - Bands at N = 8, 10, 12, 16
   * - tt, −40 °C
     - 1.921
     - 7.513
     - 58.2
     - 0.957 to 1.044
     - 70.3
     - 0, 2, 4, 8
   * - tt, 125 °C
     - 1.947
     - 7.347
     - 56.5
     - 0.936 to 1.067
     - 76.3
     - 0, 2, 4, 8
   * - ss, −40 °C
     - 1.725
     - 6.658
     - 59.1
     - 0.939 to 1.067
     - 50.7
     - 1, 3, 5, 10
   * - ss, 125 °C
     - 1.681
     - 6.405
     - 58.8
     - 0.934 to 1.072
     - 56.2
     - 1, 3, 6, 10
   * - ff, −40 °C
     - 2.159
     - 8.400
     - 56.5
     - 0.945 to 1.055
     - 76.0
     - 0, 1, 3, 6
   * - ff, 125 °C
     - 2.250
     - 8.324
     - 54.4
     - 0.972 to 1.074
     - 86.6
     - 0, 1, 3, 6

The specification's range (2.5 to 5.0 GHz) and overlap (at least 40 %) hold
at every corner and both temperature extremes, and the project row
drift_margin_mv (at least 15 mV) holds with 50.7 mV at ss, −40 °C. Ki stays
within 0.934 (ss, 125 °C) and 1.074 (ff, 125 °C) of its mid value. The
frozen-band drift from −40 to 125 °C at vmid is −0.009 to −0.137 GHz at tt,
−0.068 (band 0) to −0.226 GHz (band 15) at ss, and +0.050 to −0.041 GHz at
ff. Kp at the operating points is 0.88 to 1.15 GHz/V at 125 °C and 1.08 to
1.30 GHz/V at −40 °C, so it reaches 30 % above its nominal 1.0 GHz/V at
ss and ff, −40 °C, outside the plan's ±25 %. The loop-gain rows hold with it
(section 7). The ring draws 0.60 mW (−40 °C) to 0.71 mW (125 °C) at 5.0 GHz
at tt, against its budget of 0.6 mW. With the starving devices forced fully
on, the ring runs at 17.5 GHz (−40 °C) and 14.8 GHz (125 °C) at ss, so
5.0 GHz is 34 % of its unstarved speed.

4. Closed loop
==============

4.1 Loop bench
--------------

The whole loop on transistors does not fit the time of a sign-off run. At tt
it simulates at about 6 s of CPU per nanosecond at the 2 ps step that the
dividers need, so the 640 ns of the phase-step run take about an hour of
one core (section 4.3). The loop bench therefore takes the two-run form at every
corner.

- The operating point is measured first: the band nearest 5.0 GHz from the
  band that the plan predicts and its neighbours, and Kp and Ki about the
  vint where the loop will settle (placed from the band's frequency at vmid
  and the plan's 7.0 GHz/V), read with the gain routine that every bench
  shares (section 7). The behavioural ring is the tangent there.
- The settling run closes the loop on the transistor bias, detector and
  pumps, with the behavioural ring and dividers of model/ring.va fitted to
  that operating point (divided clock only, with the counter's 87.5 % high
  time). Its fb reaches the detector through the counter flop's own
  output inverter and keeper load, driven from a ramp of the flop's ob node
  whose edges are fitted to the dividers' run at the corner, so that the
  detector sees the transistor counter's edge. It starts from the blocks'
  own operating point with a reference phase step of 0.1 Tref and runs
  560 ns at steps of up to 80 ps with a charge tolerance of 1e-17 C. Where
  a run stops short, it runs again at 40 ps, then 20 ps, then at 5 ps with
  the default tolerance. settling_ns, peak_error_ps and the asymptote of
  its tail (one fitted exponential) come from it.
- The transistor run is the whole loop on transistors (circuits/pll.sp,
  every block). Its start is trimmed beside the settling run, never from
  its end, so that both run side by side. One trim run of 7.9 ns reads the
  ring with its loop loads (bias, ring, div2, counter, output buffer, and
  the detector with both inputs on the divided clock driving the
  proportional pump and its filter), with vint held against vmid as Cint
  holds it, at two levels of vint: the plan's over six ring periods from
  2 ns, and one 0.17 % of the target lower along Ki over one divided period.
  Each reading is referred to vprop at vmid through Kp, and vint comes from
  the line through both. A short probe of the whole loop, with one reference
  edge on its first divided edge, gives the charge of one proportional pump
  pulse, and from it vprop's mean over a locked period (the charge times R
  over Tref). vint is placed for 5.0 GHz at that mean, the blocks' state is
  solved there, and two short probes of that final state find its first two
  divided edges. The first two reference edges are placed on them, because
  the counter leaves its held state with a delay of its own. The detector's
  state comes from a short clocked run of its own that ends in reset, as
  the dividers' and comparators' do. The run thus starts in lock. It runs
  five steady reference cycles and then the ten that are judged, at a 2 ps
  step, and from the fifth judged cycle on the reference edges are advanced
  by 0.01 Tref. spur_dbc, power_mw and duty_pct come from the eight steady
  periods ahead of the advance.
- The static runs hold vint and run the detector and both pumps, with the
  counter's fb edge, at the settling run's vint and at 0.30 and 0.70 vdd
  for N = 8 (code 3) and N = 16 (code 7). Each finds the fb offset at which
  the integral pump's charge per cycle is zero, which is the static error
  in lock, since nothing but Cint and gate loads hangs on vint.
  phase_error_ps is the largest magnitude of these and of the settling
  run's asymptote at the worse end of its spread.

The correction after the advance is judged against the straight line
through cycles 1 to 4, since cycle 0 holds the ring's start-up. Every change
of the error from cycle 1 to 4 must stay under 0.2 ps, the error must win
back at least 10 % of the advance on that trend, and vint must end at least
20 µV above its own trend. locked is 1 only when the settling run has
stayed within 2 ps for 20 reference cycles, every divided period of the
transistor run holds 16 ring periods and the correction holds. Both the
settling run and the whole run are refused unless a divided edge is paired
with every reference edge driven before the record's last half period. The
comparators are not in the settling run, since they do not act on the loop
while the logic holds the band.

The same bench then measures the ring's lag on vprop in a block run of the
ring and its bias block (a 10 mV step of vprop with vint held), and reads
the ring's Kp and Ki from its own periods in the ten-cycle run, against
vprop through that lag and vint. peak_error_diff_pct and settling_diff_pct
compare the closed form after a 0.1 Tref step at the bench's gains with the
same loop at the gains read from the ring, both with the pumps and filter
of the corner's blocks run and the lag. cycle_diff_pct is the largest
difference over cycles 5 to 10 between the model's run, driven by the
transistor run's own reference edges, and the transistor record, each
taken against its own trend through cycles 1 to 4, in per cent of the
advance. The model's step against the settling run, which shares the
model's ring, is printed beside them (doc/model.rst, section 9).

The following table gives the loop bench's figures at each corner, from the
sign-off run on a clean clone of commit 361a7d1 (schematic, wire_scale 2,
settling run with the fitted ring).

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Band, Kp, Ki at 5.0 GHz (GHz/V)
     - 8, 1.081, 6.945
     - 10, 0.877, 5.979
     - 6, 1.229, 7.546
   * - locked
     - 1
     - 1
     - 1
   * - Static phase error (ps, settling run)
     - 0.32
     - 1.70
     - 0.38
   * - Settling to 2 ps after 0.1 Tref (ns, settling run)
     - 369.0
     - 426.6
     - 273.0
   * - Ring alone at the trim's first vint (GHz)
     - 4.9992
     - 4.9992
     - 4.9990
   * - vprop − vmid from one pulse's balance (mV)
     - +0.173
     - +0.652
     - −0.261
   * - Ring in the transistor run (GHz)
     - 5.00010
     - 5.00007
     - 4.99992
   * - Largest step of the error from cycle 1 to 4 (ps)
     - −0.056
     - −0.026
     - +0.076
   * - Error on its trend at the advance, and 5 cycles later (ps)
     - 31.99, 16.35
     - 31.98, 20.85
     - 31.93, 11.92
   * - vint above its trend 5 cycles after the advance (µV)
     - 94.7
     - 65.1
     - 142.3
   * - Reference spur (dBc)
     - −82.0
     - −76.1
     - −75.0
   * - Power (mW)
     - 0.970
     - 0.812
     - 1.251
   * - clkout duty cycle (%)
     - 49.6
     - 48.8
     - 50.0
   * - Ring's lag on vprop (ps)
     - 67.5
     - 95.6
     - 52.0
   * - Ring read from the ten cycles: Kp, Ki (GHz/V)
     - 1.054, 7.945
     - 0.860, 6.242
     - 1.196, 8.459
   * - Overshoot, closed form at the bench's gains against the ring read (%)
     - 12.4
     - 5.6
     - 10.9
   * - Settling time, the same comparison (%)
     - 14.3
     - 5.0
     - 14.4
   * - Cycles 5 to 10, model against transistor run (% of the advance)
     - 0.94
     - 1.83
     - 1.57
   * - Overshoot and settling, model against settling run (%)
     - 0.27, 0.00
     - 1.51, 0.75
     - 1.07, 3.53

The transistor run starts in lock at every corner: no step of its error
before the advance exceeds 0.08 ps, and the ring in the whole loop runs
within 0.1 MHz of 5.0 GHz. The check is taken against each run's own
trend. The ring read puts Ki 4 to 14 % above the bench's routine, with a
one-sigma spread of 5 to 7 %, because vint moves by less than 0.15 mV in
ten cycles. The closed form at the bench's own gains follows the whole
transistor run at tt within 1.7 % (section 4.3). A per-cycle loop fitted
to the five cycles after the advance reads the ring's lag as Ki (37 to
44 % high) and would miss both rows, so it is printed beside them without
gating (doc/failures/agreement-ki-ten-cycles.rst). The spur figure moves by
several dB with its window, so it says little beyond meeting its row.

4.2 Static phase error and spur
-------------------------------

The static phase error at the detector's pins is the fb offset at which
the integral pump's charge per reference cycle is zero, with the counter's
output edge on fb and vint held. Across the lock window (0.30 to 0.70 vdd)
at N = 8 and 16 it lies between −2.55 and 0.09 ps at tt, −8.22 and −0.62 ps at
ss and −0.47 and 1.43 ps at ff. At the settling run's own vint it is
−1.64, −4.29 and 0.30 ps, where the settling run's tail
settles on −1.74, −4.31 and 0.24 ps, and the pump bench's own deck, with
its 18 ps edges through 300 Ω, gives 0.15, 0.19 and 0.42 ps. The
difference is the counter's slower fb edge. phase_error_ps is the largest
magnitude, 8.22 ps at ss (loop bench in the sign-off run on cf89ffe,
schematic).

The reference spur is read from the ring's edge times over the eight steady
reference periods ahead of the advance. They are fitted by the carrier's
phase, frequency and a quadratic drift, plus a sine and a cosine at each
reference order from 1 to 7, and each sideband is 20 log10(β/2) of its
order's phase modulation. It reads −73.4 dBc at tt, −72.5 dBc at ss and
−69.8 dBc at ff, with orders 2 to 7 at most −79.9 dBc (same run). A clean
carrier 0.1 % off reads below −100 dBc in the routine's tests. These runs
are noiseless, so they give no random jitter.

4.3 Whole transistor run
------------------------

``make loop-whole`` runs the whole loop on transistors at tt (circuits/pll.sp,
wire_scale 2) from the loop bench's start: vint trimmed on the ring with its
loop loads, the blocks' state, and the reference leading by 0.1 Tref from
the first divided edge, the same step as the settling run's. It writes its
record every 25 ns, runs 640 ns, and then reads its own record
(``python3 -m benches.loop --whole tt --read DIR`` reads a finished run
again). The final value is the mean error over the last 20 cycles, and
overshoot and settling to 2 ps are taken about it. The behavioural model
is run from the whole run's frequency and vprop − vmid at the first
reference edge, and the closed form (doc/model.rst, section 5) is evaluated
at the loop bench's gains and at the gains that the ring shows in the
ten-cycle run of the same operating point, both with the ring's measured
lag on vprop.

The run was made outside CI on commit b8b2f59 (operating point band 8,
5.0708 GHz at vmid, Kp 1.088 and Ki 6.806 GHz/V from that commit's loop
bench) and took 3850 s of ngspice CPU on one core. Its record was read on
commit 361a7d1 with a lag of 68.58 ps and the ten-cycle run of the loop
bench at tt on commit 6815b70, which has the same operating point. The
following table gives the figures (schematic for the transistor run, model
for the rest).

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 24

   * - Source
     - Overshoot past the final value (ps)
     - Settling to 2 ps (ns)
     - Difference from the transistor run (overshoot, settling)
   * - Whole transistor run
     - 44.07
     - 390.4
     -
   * - Behavioural model, same frequency and vprop
     - 40.82
     - 387.2
     - 7.4 %, 0.8 %
   * - Closed form at the loop bench's gains
     - 44.52
     - 397.0
     - 1.0 %, 1.7 %
   * - Closed form at the ring read from the ten cycles (Kp 1.054, Ki 7.969)
     - 52.19
     - 339.0
     - 18.4 %, 13.2 %
   * - Closed form at the cycle fit (Kp 1.028, Ki 10.351)
     - 64.94
     - 256.6
     - 47.4 %, 34.3 %

The whole run locks and settles on −2.36 ps, with vint at 0.338367 V and
vprop − vmid at −0.144 mV at its first reference edge. The closed form at
the loop bench's gains follows it within 1.7 %, so the bench's gain routine
reads the ring as the loop has it. The gains that the ring shows in the ten
cycles (the agreement rows, section 4.1) put Ki 17 % higher, 2.4 times the
read's one-sigma spread of 7 %, because vint moves little in ten cycles. The
fit to the five cycles after the advance reads the ring's lag as Ki and
misses by far (doc/failures/agreement-ki-ten-cycles.rst). The behavioural
model overshoots 7.4 % less than the whole loop, since its ring follows
vprop without the lag. Two earlier whole runs, on commits 770433a and
27db4d0, overshot 47.85 and 46.10 ps about zero.

5. Control logic
================

``tarvik_ctrl`` (rtl/, SystemVerilog, four modules) runs on the rising edge
of the reference and holds the sequencer, the band search, the lock and
loss-of-lock detectors and the register block. Its design, ports and
sequence are in doc/logic.rst. The register port is synchronous (addr[3:0],
wdata[7:0], write, rdata[7:0]). Fields are listed from the most significant
bit used. The following table gives the register map.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 14

   * - Addr
     - Register
     - Fields (bits)
     - Reset
   * - 0
     - control
     - enable (2), restart (1, reads 0), auto_recover (0)
     - 0
   * - 1
     - ratio
     - n_code (1:0) for N = 8, 10, 12, 16; a write restarts the search
     - 3
   * - 2
     - band
     - override (4), band (3:0); a write with override set restarts the
       search in the written band
     - 0
   * - 3
     - pump
     - prop (6:4), int (3:1), manual (0); reads the codes in use
     - 7, 7, 0
   * - 4
     - window
     - hold count in reference cycles (7:0); 0 acts as 1
     - 16
   * - 5
     - status
     - locked (6), searching (5), failed (4), band (3:0); read only
     - 0, 0, 0, 8
   * - 6
     - sticky
     - lost_lock (1), search_failed (0); a written 1 clears
     - 0

With manual clear, both pump codes follow the ratio: 3, 4, 5 and 7 for
N = 8, 10, 12 and 16. On enable, settle and preset are held for 160
reference cycles. The search starts at band 8 with the search window and
presets vint for 8 cycles at every band. Each comparator's hold count rises
on a high sample and falls by one on a low one, never below zero, and
clears at every step and preset. The band steps up when comp_high's count
reaches the hold count and down when comp_low's does. Lock is declared after
64 reference cycles with the divided clock sampled high on every falling
reference edge, on a cycle with both hold counts at zero. A low sample
clears the lock count at once, and a comparator clears it only while its
hold count is 8 or more, so a comparator high one cycle in eight, or
toggling, still lets the loop lock. A band that neither steps nor locks
within 1024 reference cycles (3.28 µs) is preset again, and that counts as
a step. At lock the band freezes and the lock window is selected.
search_failed is set in place of a step past band 0 or 15, in place of the
24th step or dwell, and under override when a comparator reaches the hold
count before lock. A search that ends on its dwell limit takes up to about
79 µs, longer than the bring-up code's default time-out of 8 µs a step, so
the code reports a time-out there unless it is given a longer one
(timeout_us).

The logic is clean under ``verilator --lint-only -Wall`` and reads in Yosys
through read_slang (``make lint``). The Icarus reset test finds no output
unknown after reset (logic.reset_unknowns = 0).

The logic bench runs tarvik_ctrl through d_cosim and Verilator around the
behavioural loop at the architecture's nominal values, with the C bring-up
code compiled into the harness driving the register port. Every case checks
its own outcome. The following table gives the cases and their results
(logic bench, model).

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Case
     - Set-up
     - Outcome
   * - lock_n16
     - Power-up at N = 16
     - Lock at 0.797 µs in band 8
   * - lock_n8
     - Power-up at N = 8
     - Lock at 2.723 µs in band 2
   * - ratio_change
     - Locked at N = 16, then N = 8
     - Relock at 2.973 µs in band 2
   * - lost_auto
     - Ring 20 % slow from 1.4 µs, auto_recover set
     - lost_lock at 1.715 µs, lock again at 2.512 µs in band 11
   * - lost_manual
     - The same with auto_recover clear, restart written by the bring-up
       code
     - lost_lock at 1.715 µs, lock again at 2.531 µs in band 11
   * - off_top
     - Every band 3 GHz low
     - search_failed at 2.041 µs in band 15
   * - off_bottom
     - Every band 3.5 GHz high
     - search_failed at 2.265 µs in band 0
   * - override
     - Override to band 0
     - search_failed at 0.755 µs
   * - gap
     - Bands 1 GHz apart, target between bands 8 and 9
     - search_failed at 5.747 µs
   * - toggle
     - Target on the upper tap, 30 mV triangle on vint
     - Lock at 0.841 µs in band 8
   * - beyond_window
     - Target 3 mV past band 8's search window
     - Lock at 1.117 µs in band 9
   * - high60_lag
     - Divided clock high 60 %, fb lagging
     - Lock in band 8, static error +102.8 ps
   * - high60_lead
     - Divided clock high 60 %, fb leading
     - Lock in band 8, static error −97.2 ps
   * - high_1in8
     - Target on the upper tap, comp_high high 1 cycle in 8
     - Lock at 0.797 µs in band 8, comp_high high 0.13 of the lock count
   * - high_1in2
     - Target on the upper tap, comp_high high every other cycle
     - Lock at 0.835 µs in band 8, comp_high high 0.47 of the lock count
   * - high_7in8
     - Target past the upper tap, comp_high high 7 cycles in 8
     - Step at 0.746 µs with comp_high high 0.87 of the time, lock at
       0.982 µs in band 9

The bench also counts a failure unless one of its cases is a calibration
that cannot succeed and ends in search_failed (four do). The outcomes are
those of the sign-off run on a clean clone of commit 11e9eef. Two margins
are thin. In beyond_window vint crosses the tap 12 to 15 ns
before the lock count would complete, and in gap search_failed comes at
5.75 µs, inside the 6 µs that the case allows.

6. Corners, mismatch and wire loads
===================================

6.1 Crossings
-------------

The pump, comparator, bias and divider benches were run once outside CI at
the crossings that the specification's ranges allow, with
``signoff sim signoff/tarvik.toml BENCH --corner C --at NAME=VALUE``
(schematic, wire_scale 2). The following table gives the results. Bias start
is given at −40 and 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Crossing
     - PFD reset, static error (ps)
     - Comparator trip (mV), decision (ps)
     - Bias start (ns)
     - Divider fmax (GHz)
   * - ss, −40 °C
     - 40.1, 1.99
     - 1.514, 98.7
     - 40.3
     - 16
   * - ff, 125 °C, 0.665 V
     - 32.9, 3.78
     - 1.500, 68.6
     - 8.3
     - 20
   * - tt, passives 0.8
     - 34.2, 2.24
     - 1.499, 70.9
     - 7.5, 10.7
     - 20
   * - tt, passives 1.2
     - 34.1, 1.76
     - 1.515, 69.8
     - 32.7, 26.5
     - 20
   * - ss, passives 0.8
     - 46.0, 5.25
     - 1.497, 94.2
     - 10.7, 17.5
     - 14
   * - ff, passives 1.2
     - 26.0, 1.45
     - 1.497, 53.5
     - 28.3, 10.9
     - 20

Every run reached its operating point and met every row. The charge gain
through the reset pulse is at least 105.5 % and the preset time at most
12.2 ns at every crossing, and the divider's count and ratio-change errors
are 0 with a high time of at least 74.95 %.

The vco_range, loopgain, model and loop benches were run at the same six
crossings with ``make crossings`` (benches/crossings.py) on commit c1109ad,
which predates the vmid buffer, the comparators and the bias reference of
section 2, the drift-band rerun of section 7 and the loop bench's static
runs of section 4. doc/tables/crossings.rst, generated by that command,
gives every figure with its margin. vco_range figures come from the
schematic, loopgain and model figures from the model fitted at the
crossing. The following table gives the least margin of each row group at
each crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Crossing
     - Range and overlap
     - Drift margin (mV)
     - Bandwidth (MHz), phase margin
     - Drift rows, lock time (µs)
     - Loop bench
   * - ss, −40 °C
     - 1.725 to 6.658 GHz, 59.1 %
     - 50.7
     - 9.34 to 11.46, 63.2°
     - 0, 0, 0, 3.85
     - stopped at its state run's operating point
   * - ff, 125 °C, 0.665 V
     - 2.142 to 7.918 GHz, 57.1 %
     - 80.3
     - 11.29 to 12.43, 61.7°
     - 0, 0, 0, 2.49
     - locked, every row met
   * - tt, passives 0.8
     - 2.288 to 8.303 GHz, 58.4 %
     - 57.3
     - 12.71 to 14.29, 62.4°
     - stopped (entry 48)
     - locked, every row met
   * - tt, passives 1.2
     - 1.719 to 6.547 GHz, 55.1 %
     - 73.7
     - 9.04 to 10.21, 63.6°
     - 0, 0, 0, 3.57
     - locked, agreement rows 29.9 and 42.3 %
   * - ss, passives 0.8
     - 2.293 to 7.620 GHz, 60.6 %
     - 25.7
     - 10.00 to 12.11, 60.3°
     - 0, 0, 0, 2.63
     - locked, every row met
   * - ff, passives 1.2
     - 1.740 to 6.082 GHz, 50.5 %
     - 9.6 (missed)
     - 8.89 to 9.94, 64.3°
     - 0, 0, 0, 3.54
     - lock verdict 0, agreement rows 43.6 and 86.0 %

Two repairs followed from these runs (doc/design_review.rst, entries 47 and
48). On the later design the model bench ran at tt with passives 0.8 with
the drift band rerun (drift_slips 0, drift_lol 0, lock time 2.58 µs, run on
the branch commit 282f449). A two-stage bias reference gave a drift margin
of 47.8 mV at ff with passives 1.2 (vco_range on the branch commit be40782),
but it is not kept yet (entry 55), so that miss, and the loop bench's misses
at ss, −40 °C and with passives 1.2, are open and listed in
signoff/pending.

6.2 Mismatch
------------

Five benches run fixed-seed mismatch: the same 40 seeds (101 to 140), with
a 10 mV sigma on delvtrand of every transistor instance, drawn by ngspice
from the seed of each die (tarvik/mismatch.py, whose test shows one
device's threshold spreading by 10 mV over the seeds). Each row takes the
mean and three sample sigmas over the 40 dies, and each bench prints the
figure without mismatch beside it. The following table gives them from the
sign-off run on cf89ffe, with the comparator row from the comparator bench
run at tt, ss and ff on 654d1ff, whose comparator decks are those of the
sign-off run on 9574a5a (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row (bench)
     - tt
     - ss
     - ff
     - Limit
   * - phase_error_mismatch (mismatch), ps
     - 22.2
     - 26.0
     - 20.8
     - at most 40
   * - Same without mismatch, ps
     - 2.4
     - 4.4
     - 2.0
     -
   * - comparator_trip_mismatch (comparator), mV
     - 10.5
     - 11.1
     - 10.4
     - at most 15
   * - vmid_quiescent_3sigma (bias_mismatch), µA
     - 17.2
     - 14.3
     - 22.9
     - at most 21, at tt
   * - vmid_offset_3sigma (bias_mismatch), mV
     - 11.9
     - 13.2
     - 11.5
     - at most 15
   * - vmid_step_dip_3sigma (bias_mismatch), mV
     - 7.7
     - 13.4
     - 5.3
     - at most 15
   * - band_overlap_mismatch (bands), %
     - −52.9
     - −134.2
     - not measured
     - at least 40

The mismatch bench runs the detector and both pumps on the bias block at
codes 3 and 7 with vint held at 0.30 and 0.70 vdd, one ngspice process a
die, and reads each die's zero-charge offset from five fb offsets (0, ±15
and ±40 ps). Mismatch of the integral pump's up and down currents and the
offset of its dump buffer set the spread, and the detector's own skew
hardly moves it. The comparator bench brackets each die's trip at the lock
taps by five halving steps of vint. bias_mismatch reads the vmid buffer's
output-pair current, its offset from 0.5 vdd and its dip under a 20 µA step
at the corner's temperature and at −40 °C. The output-pair current row
holds at tt, where the plan gives the bias block its power. The bands bench
runs the ring at bands 3, 4, 7, 8, 11 and 12 at both search-window edges at
−40 °C. Its row is not met: the band units' mismatch and the spread of each
band's span leave the overlap's mean less three sigma far under 40 %, and
some dies run every band far below nominal where the ring's base-current
loop loses hold (doc/failures/band-overlap-mismatch.rst). A run that stops
prints no value, and the row stays in signoff/pending with its planted
fault.

6.3 Wire loads
--------------

Every corner bench was run at tt, ss and ff with the stated wire loads at
1 and at 2 times their value, with ``make wire-sweep``
(benches/wire_sweep.py) on commit 528aafb, which predates the designs of
section 2 for the bias block, the comparators and the loop bench's static
runs, and the mismatch benches. doc/tables/wire_sweep.rst, generated by
that command, gives every figure at both scales with its margin. The
sign-off corners carry wire_scale 2, at which every row held at every
corner. The following table gives the margins of the plan that doubling
the loads moved most (schematic, with loopgain and model figures from the
model fitted to it).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - wire_scale 1
     - wire_scale 2
     - Row or plan
   * - PFD reset pulse at ss (ps)
     - 35.7
     - 46.0
     - at most 60
   * - Divider's highest clock at ss (GHz)
     - 18
     - 14
     - at least 10
   * - Reference spur at ss (dBc)
     - −87.9
     - −76.1
     - at most −30
   * - Least bandwidth, ss (MHz)
     - 8.00
     - 7.91
     - at least 5
   * - Comparator decision at ss (ps)
     - 74.7
     - 94.0
     - at most 500
   * - Loop power at tt (mW)
     - 0.936
     - 0.970
     - at most 20
   * - Least band overlap, ff, 125 °C (%)
     - 54.1
     - 54.4
     - at least 40

Range, overlap, Ki linearity, drift margin, phase margin and lock time move
by under 4 %. No margin of the plan was lost, so no block was redesigned
for the doubled loads. The sweep's first run stopped at ff with single
loads in three places (the divider's change run and a band 0 window of
vco_range and loopgain), and the table shows them stopped. The benches were
mended (doc/design_review.rst, entry 53) and the divider and vco_range were
run again at ff with single loads, where every row was met (divider fmax
20 GHz, vco_range drift margin 75.2 mV at −40 °C). loopgain was not run
again there. The sweep takes about 49 minutes on two cores and 4243 s of
ngspice CPU, so it stays a make target outside CI.

7. Model
========

The behavioural loop (doc/model.rst) is one ngspice deck: a Verilog-A ring
with the counter's high time and no 5 GHz output, XSPICE detector and pumps,
a comparator window on vint and tarvik_ctrl through d_cosim. The model and
loopgain benches fit it at each corner from the blocks, through the corner's
own netlist and models, in the same run. The following table gives the
model's rows (model bench and loopgain bench, model fitted to the schematic,
from the sign-off run on a clean clone of commit 361a7d1).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (bench)
     - tt
     - ss
     - ff
   * - Bandwidth, least to greatest (loopgain)
     - 10.51 to 11.94 MHz
     - 7.91 to 9.71 MHz
     - 12.82 to 13.76 MHz
   * - Phase margin, least (loopgain)
     - 63.6°
     - 63.4°
     - 62.9°
   * - Slips over the drift ramps (model)
     - 0
     - 0
     - 0
   * - Lost locks over the drift ramps (model)
     - 0
     - 0
     - 0
   * - Least margin of vint to the lock window in drift (model)
     - 110.8 mV
     - 81.8 mV
     - 100.5 mV
   * - Lock time, worst cold start (model)
     - 3.08 µs (N = 8, 125 °C)
     - 3.58 µs (N = 8)
     - 2.54 µs (N = 8, 125 °C)
   * - Largest phase error at a rise of the lock flag (model)
     - 118.8 ps
     - 331.7 ps
     - 79.4 ps
   * - Bring-up failures (model)
     - 0
     - 0
     - 0

Lock time is the time from enable after which the per-cycle phase error
(divided edge less reference edge at each reference edge, taken modulo one
period) stays under 25 ps, worst over the cold starts at N = 8, 10, 12 and
16 at the corner's temperature and the drift runs' cold starts at −40 and
125 °C, before their ramps. The lock flag does not show this. It samples
the divided clock on the falling reference edge and counts 64 cycles with
it high, so it accepts any error e (divided edge less reference edge) with
−(0.5 − 2/N)·Tref < e < +0.5·Tref, as the following table gives by ratio.

.. list-table::
   :header-rows: 1
   :widths: 12 24 32 32

   * - N
     - Divided clock high
     - Window of the lock flag (Tref)
     - Window of the lock flag (ps)
   * - 8
     - 75.0 %
     - −0.250 to +0.500
     - −800 to +1600
   * - 10
     - 80.0 %
     - −0.300 to +0.500
     - −960 to +1600
   * - 12
     - 83.3 %
     - −0.333 to +0.500
     - −1067 to +1600
   * - 16
     - 87.5 %
     - −0.375 to +0.500
     - −1200 to +1600

In the model the flag rose up to 314 ns before the error settled (ss,
N = 16), so a system must wait for the lock time above, not for the flag,
before it uses the clock's phase.

The model's parameters come from the corner's own block runs in the same
bench, and its log lists each with its run folder. The following table
gives the detector, comparator and preset parameters (model bench in the
same sign-off run, schematic blocks).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter (run)
     - tt
     - ss
     - ff
   * - Reset pulse of the detector (pump bench's static run, code 7)
     - 34.0 ps
     - 45.8 ps
     - 26.0 ps
   * - Comparator clock to output (comparator bench's search window)
     - 70.9 ps
     - 94.0 ps
     - 54.8 ps
   * - Preset switch, vint to vmid (held vint at 0.42 and 0.58 vdd)
     - 254 Ω
     - 361 Ω
     - 172 Ω
   * - Pump codes held (blocks run)
     - 3, 4, 5, 7
     - 3, 4, 5, 7
     - 3, 4, 5, 7

The model holds pump currents only for the codes it measured, and a deck
that could select another code is refused. The fit takes each ratio's band
by the logic's own search rule, from band 8 towards the target to the first
band whose search window holds it, and at each drift start temperature it
measures the slope of the band that the rule reaches there. The drift runs
locked in their fitted bands at every corner: bands 1 and 8 at tt, 2 and 9
at ss, 0 and 7 at ff for N = 8 and 16, at both start temperatures.

Every bench reads the ring's Kp and Ki with one routine
(vco_range.ring_gains): three windows 120° apart on a 20 mV circle in vint
and vprop, each restarted from its own operating point, read at 130 steps
a cycle with cubic crossings, and the plane through the three frequencies.
The following table gives the three benches' readings side by side at the
corner's temperature, in GHz/V, from the same sign-off run. The loop bench
reads N = 16 alone, in the band nearest 5.0 GHz at vmid, and loopgain reads
every band whose search window holds a target.

.. list-table::
   :header-rows: 1
   :widths: 20 10 24 24 22

   * - Corner, N
     - Band
     - Model: Kp, Ki
     - loopgain: Kp, Ki
     - loop: Kp, Ki
   * - tt, 8
     - 1
     - 1.201, 7.791
     - 1.201, 7.787
     -
   * - tt, 10
     - 3
     - 1.172, 7.624
     - 1.173, 7.635
     -
   * - tt, 12
     - 5
     - 1.148, 7.425
     - 1.151, 7.422
     -
   * - tt, 16
     - 8
     - 1.080, 6.945
     - 1.080, 6.945
     - 1.081, 6.945
   * - ss, 8
     - 2
     - 1.042, 7.222
     - 1.042, 7.223
     -
   * - ss, 10
     - 4
     - 1.016, 6.996
     - 1.015, 6.996
     -
   * - ss, 12
     - 6
     - 0.978, 6.703
     - 0.978, 6.702
     -
   * - ss, 16
     - 9
     - 0.877, 6.003
     - 0.877, 6.006
     -
   * - ss, 16
     - 10
     -
     - 0.877, 5.978
     - 0.877, 5.979
   * - ff, 8
     - 0
     - 1.298, 8.168
     - 1.294, 8.154
     -
   * - ff, 10
     - 2
     - 1.290, 8.019
     - 1.301, 8.011
     -
   * - ff, 12
     - 4
     - 1.268, 7.878
     - 1.266, 7.875
     -
   * - ff, 16
     - 6
     -
     - 1.225, 7.534
     - 1.229, 7.546
   * - ff, 16
     - 7
     - 1.222, 7.533
     - 1.225, 7.516
     -

Where two benches read the same band they agree within 0.9 % in Kp and
0.3 % in Ki. The model and loopgain place their points on different vint
(the model from its band curves, loopgain from its probes), which accounts
for the larger differences at ff. The vco_range bench reads the same
routine at −40 and 125 °C (0.876 and 5.975 GHz/V at ss, N = 16, band 10).

The drift runs ramp the temperature between −40 and 125 °C over 20 µs in
both directions with the band frozen, at N = 8 and 16. The loopgain bench
judges every ratio and every band whose search window holds the target.
With the proportional filter capacitor typed as 370 pF, the planted fault
prop_cap_units, the loopgain bench reads a phase margin of −1.8°, −1.4° and
−2.4° and a least bandwidth of 4.72, 3.53 and 6.33 MHz at tt, ss and ff. The model's ring takes a step that lands just past each divided
edge, and the runs take a 200 ps step. Over the first microsecond a run at
that step differs from one at 20 ps by up to 10.3 ps before the search, and
by at most 0.8 ps from the lock flag's rise on (doc/model.rst, section 7).

8. Run times
============

The following table gives each bench's wall time per run and its ngspice
CPU time summed over its runs, from the sign-off run on a clean clone of
commit 361a7d1 (``bash .ci/run``, 8 cores, nothing else running), with the
sign-off run on a clean clone of commit 11e9eef beside it, made in an
earlier session on the same machine. signoff starts every run of every
bench at once, so more ngspice processes than cores share the machine for
part of the run, and every time below includes that load. Each ngspice run
logs its own CPU time, read from the operating system when it ends.

.. list-table::
   :header-rows: 1
   :widths: 28 6 16 14 16 14

   * - Bench
     - Runs
     - Wall per run (s), 361a7d1
     - CPU (s), 361a7d1
     - Wall per run (s), 11e9eef
     - CPU (s), 11e9eef
   * - vco_range
     - 6
     - 39 to 52
     - 292
     - 49 to 62
     - 336
   * - bias
     - 6
     - 1 to 3
     - 6
     - 2 to 3
     - 7
   * - comparator
     - 3
     - 8 to 12
     - 31
     - 9 to 13
     - 33
   * - pump
     - 3
     - 35 to 40
     - 116
     - 35 to 41
     - 114
   * - divider
     - 3
     - 41 to 45
     - 141
     - 40 to 50
     - 150
   * - loopgain
     - 3
     - 24 to 31
     - 70
     - 27 to 35
     - 76
   * - model
     - 3
     - 66 to 83
     - 208
     - 62 to 72
     - 182
   * - logic
     - 1
     - 33
     - 30
     - 36
     - 32
   * - loop
     - 3
     - 332 to 370
     - 1283
     - 338 to 381
     - 1286
   * - fault prop_cap_units (loopgain)
     - 3
     - 14 to 16
     - 71
     - 13 to 15
     - 67
   * - fault search_direction (logic)
     - 1
     - 18
     - 31
     - 20
     - 33
   * - all
     -
     -
     - 2279
     -
     - 2316

The sign-off took 449 s (421 s for the benches, 28 s for the faults), and
the whole of ``bash .ci/run`` took 7 min 57 s, within its 30 minutes on 8
cores. The ngspice CPU of the sign-off, fault reruns included, came to
2279 s (0.63 hours), within its budget of 2.0 hours. The model bench rose
by 26 s over the three corners, for its detector, comparator and preset
runs (11 to 12 s a corner), and vco_range fell by 44 s with the shared gain
routine, whose loop-bench use also replaced the band runs and the stepped
gain run. The loop bench's lag run adds about 8 s a corner. The CPU time of
a deck on this machine moves with the machine's state by about 30 %: the
decks of commit 9307356 took 7420 s (2.06 hours) in 23 min 34 s in an
earlier state. The loop bench takes about half of the whole. Its
transistor run needs a 2 ps step for the ring and dividers (doc/failures),
and its settling run goes through at an 80 ps step at every corner,
because the detector starts in reset. The attempts that failed, on the
loop, range, divider, pump, model and loopgain benches, are in
doc/failures. The whole transistor run at tt (section 4.3), outside CI,
took 3850 s of ngspice CPU on one core.

9. Not built
============

The noise bench and the jitter rows, and the logic's flow with its planted
fault, are not built yet. The band-transition row band_overlap_mismatch is
built and not met (section 6.2), so its planted fault waits. The loop
bench's misses at three crossings (section 6.1) are open. signoff/pending
lists each with its reason.
