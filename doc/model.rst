=======================
Tarvik behavioural loop
=======================

1. Design
=========

The behavioural loop is one ngspice deck, built by ``model.deck`` for a
corner and a scenario. A Verilog-A ring with its dividers
(``tarvik_ring``, model/ring.va) drives an XSPICE phase detector, two pumps
made of behavioural current sources, the proportional filter, the integral
capacitor and a comparator window on vint clocked by the reference. The
logic, tarvik_ctrl, runs through ``d_cosim`` with its bring-up code, or
every control is held at a fixed level. Every block is fitted at the corner
in the same bench that runs it (section 4).

The ring has no 5 GHz output. It integrates the divided phase as a node
state in cycles and draws the divided clock from it, rising where the
total divided phase is a whole number and falling at the counter's high
share of the period. OpenVAF takes continuous-time code only, so the module
has no events. It bounds the next time step from its own phase state instead,
up to ``maxstep`` between edges and a quarter of ``tedge`` through an edge,
so a run takes steps of up to a ring period and still places every divided
edge within a fraction of a picosecond.

The ring's frequency is

.. math::

   f_b(x) = a_{0b} + a_{1b} x + a_{2b} x^2 + a_{3b} x^3, \qquad x = v_\mathrm{int} - v_\mathrm{mid}

.. math::

   f = f_b(x)\,\bigl(1 + \alpha(f_b, x)\,(T - T_\mathrm{fit})\bigr)
       + K_p(f_b)\,(v_\mathrm{prop} - v_\mathrm{mid}), \qquad
   \dot\phi_d = f/N - f_\mathrm{ref}

with one cubic for each of the 16 bands over the whole lock window. Kp is
linear in the band's frequency between its values at 8, 10, 12 and 16
fref. The relative temperature slope α is quadratic in x, fitted at the N = 8
and N = 16 operating points below and above the fitting temperature, and
linear in frequency between them. The temperature is read from a node, so a
run can ramp it.

The following table gives the pins of ``tarvik_ring`` in order.

.. list-table::
   :header-rows: 1
   :widths: 20 12 50

   * - Pin
     - Direction
     - Function
   * - div
     - output
     - Divided clock, 0 to vdd, with linear edges of ``tedge``
   * - divphase
     - state
     - Divided phase less the ``fdnom`` ramp (cycles)
   * - vprop, vint, vmid
     - input
     - Control voltages and their reference
   * - band0 to band3, ratio0, ratio1
     - input
     - Logic levels, threshold vdd/2. Ratio codes 0 to 3 give N = 8, 10, 12, 16
   * - temp
     - input
     - Temperature in volts (1 V per °C)
   * - vdd, vss
     - input
     - Clock swing and logic threshold

2. Detector, pumps and comparators
==================================

Both clocks pass an ``adc_bridge`` at vdd/2 into two ``d_dff`` flip-flops
with their data tied high, and a ``d_and`` resets both after the reset delay.
The flip-flops are held in reset for the first 20 ps, because an input that
starts high would count as an edge. Every other digital delay is 1 ps,
because XSPICE gates and bridges default to 1 ns. A ``dac_bridge`` with 5 ps
edges drives up and dn as 0 to 1 V into two B sources, whose currents are
tables of the measured up and down currents by pump code. The codes come
from the logic, so a ratio change changes both pump currents.

The comparators are ``d_dff`` flip-flops clocked by the reference with a
70 ps delay. comp_high samples whether vint is above the window's upper tap
and comp_low whether it is below the lower tap, and wide switches both taps
from the search window to the lock window. The taps are the bias block's own
at the corner. preset pulls vint to vmid through 500 Ω. settle has no effect,
since the ring's bias filter is not modelled.

3. Readings
===========

The first divided edge is at 0.95 Tref and the reference rises the step
earlier, so the phase error in reference cycles is
``deck.phase_error(v(divphase), step)``, positive for a reference lead. It
is read from the phase state, never from sampled edges, and
``deck.fb_edges`` gives the divided edges from the same state. A slip is
the error straying by a whole ring period, 1/N of a reference cycle, from
its locked value. Lock, lost_lock and search_failed are the logic's own, as
its bring-up code reports them.

4. Fit
======

``model.fit.fit`` measures every block through the corner's header and
netlist, so nothing is shared between benches and nothing is cached. The
following table gives each measurement.

.. list-table::
   :header-rows: 1
   :widths: 22 40 30

   * - Quantity
     - Run
     - Cells
   * - Window taps
     - Operating point with wide low and high
     - bias
   * - R, Cp, Cint
     - AC admittance of vprop (R at 100 kHz, Cp at 30 MHz) and of vint
       (Cint at 100 kHz), every pump switch off
     - bias, cp_prop, cp_int
   * - Pump currents
     - Operating points with up or down on, at codes 0, 3, 4, 5 and 7,
       outputs held at vdd/2; codes 1, 2 and 6 interpolated
     - bias, cp_prop, cp_int
   * - Band curves
     - vco_range windows at 0.30, 0.433, 0.567 and 0.70 vdd, every band,
       the corner's temperature
     - bias, vco
   * - Kp, Ki
     - vco_range windows stepped by 10 mV at each ratio's operating point,
       the band that the search would end in
     - bias, vco
   * - Temperature slope
     - The N = 8 and N = 16 bands at 0.30, 0.50 and 0.70 vdd at −40 and
       125 °C, whichever differ from the corner
     - bias, vco
   * - High share
     - Low time of the counter's output at N = 8 and 5 GHz, one period of
       div2 at every ratio
     - div2, counter

5. Loop equations
=================

The pumps deliver I·Δφ/(2π) on average and the ring turns a control voltage
into 2πK/s of phase, so the open-loop gain with the phase error in cycles is

.. math::

   L(s) = \frac{1}{sN}\left(\frac{I_p K_p R}{1 + sRC_p}
          + \frac{I_i K_i}{sC_\mathrm{int}}\right) e^{-sT_\mathrm{ref}/2}

with the gains in Hz/V. The last factor is the sampling delay of half a
reference period. Bandwidth is the closed-loop −3 dB frequency of the phase
transfer L/(1 + L), and phase margin is 180° plus the phase of L at
crossover, taken between −360° and 0°.

6. Benches
==========

The loopgain bench evaluates L at every ratio and in every band whose search
window holds the ratio's target, since the search can stop only there. It
probes bands 0, 5, 10 and 15 at both taps of the search window, interpolates
to find those bands, and measures Kp and Ki at each band's own operating
point with Ip and Ii of the default codes (3, 4, 5 and 7). R, Cp and Cint
come from the AC run of the circuit, so a capacitor typed in the wrong unit
moves the phase margin.

The model bench fits the model and runs it with the logic. The following
table gives its runs, at a maximum step of 200 ps.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Run
     - Scenario
     - Expected
   * - lock_n08, lock_n10, lock_n12
     - Cold start with the search at N = 8, 10, 12, 6 µs
     - lock
   * - lock_n16_change
     - Cold start at N = 16, then N written to 8, 12 µs
     - lock, ratio_change
   * - drift_n08_up, drift_n08_down, drift_n16_up, drift_n16_down
     - Cold start at −40 °C (up) or 125 °C (down), 6 µs to lock, then a
       20 µs ramp to the other extreme, band frozen by the lock
     - lock, no lost_lock, no slip
   * - bringup_recover
     - N = 12, lock, then 10 µA into vint for 200 ns at 6 µs
     - lock, lost_lock, recover
   * - bringup_override
     - N = 16 with the band overridden to one that cannot reach 5 GHz
     - lock failed with search_failed

drift_slips and drift_lol add up the slips and the lost locks after the
first lock of the four drift runs, lock_time_us is the latest first lock of
the four cold starts, and bringup_failures counts the expected steps that did
not end as expected.

7. Results
==========

RESULTS

8. Phase-step run
=================

``python3 -m model.run_loop`` runs the plan's loop at tt, N = 16, with band 9
on 5.0 GHz at vmid, after a reference lead of 0.1 Tref, and compares it with
the closed-form step response of the same parameters. ``python3 -m
model.plot_lock`` then draws doc/plots/model_lock.png.

PHASESTEP

9. Build and run
================

``make build`` compiles model/ring.va into build/model/ring.osdi with the
logic's library. The benches run with

.. code-block:: sh

   signoff sim signoff/tarvik.toml loopgain --corner tt
   signoff sim signoff/tarvik.toml model --corner tt
   make model-step         # phase-step run and closed form, then python3 -m model.plot_lock
