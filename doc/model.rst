=======================
Tarvik behavioural loop
=======================

1. Design
=========

The behavioural loop is an ngspice deck that closes the PLL around a
Verilog-A oscillator, XSPICE digital phase detection and controlled-source
pumps. The oscillator module (``tarvik_vco``) is compiled by OpenVAF, which
accepts continuous-time code only, so the module contains no events. It
integrates the ring's phase and the divided phase as two node states in
cycles, and both clocks are drawn from those states. The phase error is read
from the states, never from sampled edges.

The oscillator frequency is

.. math::

   f = f_0 + f_\mathrm{step}\,b + (t_{c0} + t_{c1} b)(T - T_\mathrm{nom})
       + K_p\,(v_\mathrm{prop} - v_\mathrm{mid}) + K_i\,(v_\mathrm{int} - v_\mathrm{mid})

with :math:`K_p = k_{p0} + k_{p1} b` and :math:`K_i = k_{i0} + k_{i1} b`,
floored at ``fmin``. The band *b*, divide ratio *N* and temperature *T* are
read from input nodes, so a run can ramp the temperature or change the band.
The states obey

.. math::

   \dot\phi = f - f_\mathrm{nom}, \qquad \dot\phi_d = f/N - f_\mathrm{dnom}

and each clock is :math:`v_\mathrm{dd}/2\,(1 + \tanh(g \sin 2\pi(f_\mathrm{nom} t + \phi)))`,
rising where the total phase is a whole number. Taking a nominal ramp out of
each state keeps the node values to a few cycles, which holds the solver's
tolerances well below a picosecond of phase.

The following table gives the pins of ``tarvik_vco`` in order.

.. list-table::
   :header-rows: 1
   :widths: 14 12 50

   * - Pin
     - Direction
     - Function
   * - out
     - output
     - Ring clock, 0 to vdd
   * - div
     - output
     - Divided clock, 0 to vdd
   * - phase
     - state
     - Ring phase less the ``fnom`` ramp (cycles)
   * - divphase
     - state
     - Divided phase less the ``fdnom`` ramp (cycles)
   * - vprop, vint
     - input
     - Proportional and integral control voltages
   * - vmid
     - input
     - Reference of both control inputs
   * - band
     - input
     - Band number in volts
   * - ratio
     - input
     - Divide ratio in volts
   * - temp
     - input
     - Temperature in volts (1 V per °C)
   * - vdd, vss
     - input
     - Clock swing

The following table gives the oscillator parameters used at tt. They are the
nominal values of the Tarvik architecture (section 2, vco), not yet fitted
from the block benches.

.. list-table::
   :header-rows: 1
   :widths: 14 16 46

   * - Parameter
     - Value
     - Meaning
   * - f0
     - 2.09 GHz
     - Band 0 with vprop and vint at vmid
   * - fstep
     - 0.35 GHz
     - Band step
   * - kp0, kp1
     - 1.0 GHz/V, 0
     - Proportional gain and its change per band
   * - ki0, ki1
     - 7.0 GHz/V, 0
     - Integral gain and its change per band
   * - tc0, tc1
     - 0, 0
     - Temperature slope and its change per band (Hz/°C)
   * - tnom
     - 25 °C
     - Temperature of f0
   * - gain
     - 10
     - Clock edge sharpness

2. Phase detector and pumps
===========================

Both clocks pass an ``adc_bridge`` with its threshold at vdd/2 into two
``d_dff`` flip-flops with their data tied high. A ``d_and`` of up and dn
resets both after 40 ps. Every other digital delay is set to 1 ps, because
XSPICE gates and bridges default to 1 ns. A ``dac_bridge`` with 5 ps edges
turns up and dn into 0 to 1 V, and voltage-controlled current sources scaled
by the pump currents drive the filters. The reference is a second
``tarvik_vco`` instance with no control gain and a ratio of 1, so its phase
is a state as well.

The following table gives the loop parameters of the run at N = 16, with
both pump codes at 7.

.. list-table::
   :header-rows: 1
   :widths: 12 18 46

   * - Symbol
     - Value
     - Element
   * - Ip
     - 50 µA
     - Proportional pump, (code + 1) × 6.25 µA
   * - R, Cp
     - 12 kΩ, 0.37 pF
     - Proportional filter to vmid
   * - Ii
     - 6 µA
     - Integral pump, (code + 1) × 0.75 µA
   * - Cint
     - 7.5 pF
     - Integral capacitor to vmid
   * - fref
     - 312.5 MHz
     - Reference

The bridge detects a threshold crossing at the first time point after it, so
each edge can be late by up to one time step. The run limits the step to
1 ps. At 2 ps the static phase error moved by 1.9 ps, which is nearly the
settling band itself.

3. Loop equations
=================

The pumps deliver I·Δφ/(2π) on average and the ring turns a control voltage
into 2πK/s of phase, so the open-loop gain with the phase error in cycles is

.. math::

   L(s) = \frac{1}{sN}\left(\frac{I_p K_p R}{1 + sRC_p}
          + \frac{I_i K_i}{sC_\mathrm{int}}\right) e^{-sT_\mathrm{ref}/2}

with the gains in Hz/V. The last factor is the sampling delay of half a
reference period. The zero is at :math:`I_i K_i / (2\pi C_\mathrm{int} I_p R K_p)`
and the ripple pole at :math:`1/(2\pi R C_p)`. Bandwidth is the closed-loop
−3 dB frequency of the phase transfer L/(1 + L). Phase margin is 180° plus
the phase of L at crossover, taken between −360° and 0°.

The closed-form step response is the error transfer 1/(1 + L), with the
delay replaced by its fourth-order Padé approximant. The closed-form crossover
is 5 % above the proportional path's own Ip·R·Kp/(2πN) of 5.97 MHz,
because the integral path still adds gain there.

4. Phase-step run
=================

The run starts at tt in band 9 with vint preset to 0.3157 V, which puts the
ring exactly on 5.0 GHz, and with vprop at vmid. The reference phase leads by
0.1 Tref (320 ps) from the start. The run lasts 800 ns with a maximum step of
1 ps, and the phase error (the reference's divided phase less the ring's,
in ps) is sampled every 0.1 ns.

The figures are defined as follows:

- The static phase error is the mean error over the last 20 reference cycles.
- The settling time is the first time after which the error stays within
  2 ps of the static error.
- The peak error is the largest excursion past the static error on the side
  opposite the step, so it is the undershoot, not the 320 ps step itself.
- The loop is locked when the error has stayed within that band for at least
  20 reference cycles before the end of the run.

The following table gives the closed-form figures of the loop at tt,
N = 16, from the loop equations with the parameters of section 2 (model).

.. list-table::
   :header-rows: 1
   :widths: 30 18

   * - Figure
     - Closed form
   * - Crossover
     - 6.28 MHz
   * - Bandwidth (−3 dB)
     - 9.69 MHz
   * - Phase margin
     - 63.6°
   * - Zero
     - 1.49 MHz
   * - Ripple pole
     - 35.8 MHz

The following table compares the ngspice run of the behavioural loop at tt
with the closed-form step response for the same parameters. Both columns are
model figures, with no transistor in them. The run locked.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 14

   * - Figure
     - Model run
     - Closed form
     - Difference
   * - Static phase error
     - −0.12 ps
     - 0 ps
     - n/a
   * - Settling time to 2 ps
     - 363.4 ns
     - 369.8 ns
     - −1.7 %
   * - Peak error after the step
     - 47.1 ps
     - 50.0 ps
     - −5.8 %

The bandwidth and phase margin meet the specification's 5 to 16 MHz and 50°
at this one point. Only tt at N = 16 has been run. Other corners, ratios and
bands, the temperature slope and the fit to block benches have not been run.
The ngspice run takes 18 s of CPU time.

.. figure:: plots/model_lock.png

   Phase error after a 0.1 Tref reference step at 5.0 GHz, N = 16, tt,
   model run and closed form.

5. Build and run
================

The module is compiled into the build tree, and the run and the plot are
started from the project root:

.. code-block:: sh

   openvaf model/vco.va -o build/model/vco.osdi
   python3 -m model.run_loop
   python3 -m model.plot_lock

``model.run_loop`` fails if the compiled module is missing or older than its
source. It writes the deck and log under build/model/loop_tt/ and the phase
error trace to build/model/lock_tt.csv, from which ``model.plot_lock``
draws the figure above. ``python3 -m model.loop`` prints the closed-form
figures alone.
