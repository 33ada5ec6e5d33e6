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
edge within a fraction of a picosecond. With ``land=1`` (the model bench) it
takes equal steps of up to ``maxstep`` that land just past the middle of
the next edge instead, by a tenth of the edge and a thousandth of the
distance. ngspice takes the bound at a new time point as a limit on the
step that reached it, so a bound that shrinks inside an edge rejects the
step into it and restarts a quarter of ``tedge`` behind. The same holds for
a breakpoint that falls just ahead of a divided edge, which the reference's
rise does in lock, so the ring keeps the step that reached the start of a
reference rise (``tref0``), where ngspice takes a tenth of the edge time
next in any case. The two rules take the locked loop from 109 to 47 time
points a reference period. The falling edge may take
its own time ``tfall``, because only the lock detector's sample half a
reference period away depends on it.

The ring's frequency is

.. math::

   f_b(x) = a_{0b} + a_{1b} x + a_{2b} x^2 + a_{3b} x^3, \qquad x = v_\mathrm{int} - v_\mathrm{mid}

.. math::

   f = f_b(x)\,\bigl(1 + \alpha(f_b, x)\,(T - T_\mathrm{fit})\bigr)
       + K_p(f_b)\,(v_\mathrm{prop} - v_\mathrm{mid}), \qquad
   \dot\phi_d = f/N - f_\mathrm{ref}

with one cubic for each band over the whole lock window. Kp is
linear in the band's frequency between its values at 8, 10, 12 and 16
fref. The relative temperature slope α is quadratic in x, fitted per band
below and above the fitting temperature. The cold starts use the slopes of
the N = 8 and N = 16 bands, linear in frequency between them, and each
drift run uses the slopes of its own band at every frequency. The temperature is read from a node, so a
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
because XSPICE gates and bridges default to 1 ns. The clear gate and the
flip-flops add 3 ps to the reset pulse, so the gate's delay is the pump
bench's measured pulse less 3 ps. A ``dac_bridge`` with 5 ps edges drives up
and dn as 0 to 1 V into two B sources, whose currents are tables of the
measured up and down currents by pump code. The model holds a current only
for a code that was measured, and a deck whose held controls, whose logic's
codes out of reset (N = 16, code 7), or whose ratio or later ratio change
can select another code is refused. The codes come from the logic, so a
ratio change changes both pump currents.

The comparators are ``d_dff`` flip-flops clocked by the reference.
comp_high samples whether vint is above the window's upper tap and comp_low
whether it is below the lower tap, and wide switches both taps from the
search window to the lock window. The taps are the bias block's own at the
corner. Their clock delay is the comparator bench's clock-to-output delay
less the 2 ps of the clock bridge and the latch output. preset pulls vint
to vmid through the preset switch's resistance, measured at the corner
(section 4). settle has no effect, since the ring's bias filter is not
modelled.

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

The per-cycle phase error is, at each rising reference edge, the nearest
divided edge less the reference edge, taken modulo one reference period
within ±Tref/2, because the search can slip whole cycles. A reference edge
with no divided edge within half a period counts as outside any limit. The
lock time of a run is the reference edge from which the magnitude of the
per-cycle error stays under 25 ps to the end of the record. The record must
end with at least 100 cycles (320 ns) inside, and a record that does not
settle so counts as its whole length. A drift run's record ends for this
purpose at the start of its ramp.

A cold start ends 100 ns after the deck's settling monitor rises, which
needs the lock flag raised first. The monitor is a counter of reference
edges, cleared whenever the phase error read from v(divphase) against the
reference lies 20 ps or more from zero, and it rises at 128 edges. The
tighter limit and the longer count leave the 100 cycles at 25 ps inside
the record. A cold start that never settles runs its full 5.5 µs.

The lock flag samples the divided clock on the falling reference edge,
through the synchroniser, and counts 64 cycles with it high. It therefore
accepts any error from −(0.5 − 2/N) Tref to +0.5 Tref (section 7), and
rises well before the error settles. The error of the cycle in which the
flag rose is logged for every rise in every run.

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
     - Operating points with up or down on, at codes 3, 4, 5 and 7 (the
       logic's), outputs held at vdd/2; no other code
     - bias, cp_prop, cp_int
   * - Preset switch
     - Current of the held vint at 0.42 and 0.58 vdd with preset asserted
       and not, both pumps idle; mean of the two chord resistances to vmid
     - bias, cp_int
   * - Reset delay
     - The pump bench's static run at code 7 and vint 0.5 vdd
       (static_c7_v50), from its supply ramp, reset pulse at the zero offset
     - bias, pfd, cp_prop, cp_int
   * - Comparator delay
     - The comparator bench's search-window run, from its supply ramp, later
       of the two clock-to-output delays
     - bias, comp_high, comp_low
   * - Band curves
     - Restarted vco_range windows at 0.30, 0.433, 0.567 and 0.70 vdd at
       the corner's temperature, in the bands that the runs can meet (below)
     - bias, vco
   * - Kp, Ki
     - vco_range.ring_gains, the gain routine that every bench shares
       (three restarted windows on a 20 mV circle in vint and vprop), at
       each ratio's operating point in the band that the search ends in,
       from band 8
     - bias, vco
   * - Temperature slope
     - The band that the search ends in at each drift start temperature,
       with the corner's curves moved by that band's slope, until the band
       no longer moves (at most four rounds), at 0.30, 0.50 and 0.70 vdd at
       −40 and 125 °C, whichever differ from the corner. For a start whose
       target lies within the tap resolution of a search tap (the largest
       trip of the fit's comparator run plus half its sample spacing), the
       slopes of every band the search can end in
     - bias, vco
   * - High share
     - Low time of the counter's output at N = 8 and 5 GHz, one period of
       div2 at every ratio, from a run of 2N + 5 input periods
     - div2, counter

The band curves are measured only in the bands that a run can meet: every
band from band 8, where each search starts, to each band whose search
window holds a target, and one band beyond either end. The fit starts with
bands 0 to 9 and adds bands in rounds until a band at the edge no longer
holds a target. A band without a measurement takes the nearest measured
band's curve, the override picks its band among the measured ones, and the
model bench fails if the band bits of any run stay for 3 ns or longer in a
band without a measurement. The model bench's log lists every parameter of
the fitted model with the run folder it came from.

Every window of the fit starts the ring afresh from its own operating point
at the stated vint and vprop, so no settling is needed after a step, and
reads the first whole period after the ring's first rising edge, at the
time step of the stepped vco_range run over the same levels (the gain
windows at 130 steps a cycle of the target). Windows are sized for the end bands of the first
round from the band plan, for every other band from the measured bands'
share of the plan, for the temperature runs from the band's own curve at
the corner, and for the gain windows from the target. A window that ends
too soon is run again 1.6 times longer.

Every ring run of the fit starts Newton at the
operating point of a short run of band 0 at vdd/2 (``.nodeset``), which
takes about 40 iterations instead of some 720 of gmin stepping. A point
taken at band 8 does not serve band 0, because the nodes inside the band
switches then sit far from where they settle with the bits clear.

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

The delay is not a block's, so it is not fitted. A per-cycle loop whose pump
charge lands at each reference edge (model/loop.py, ``python3 -m
model.loop``, the architecture's tt values at N = 16) is followed best by the
closed form with no delay: over 300 cycles after a 0.1 Tref step the rms
difference is 2.59, 3.22, 4.10, 5.13 and 6.27 ps for delays of 0, 0.25,
0.5, 0.75 and 1.0 Tref. The whole transistor loop at tt, however,
overshoots its final value by 44.07 ps, where the closed form at the loop
bench's gains gives 44.42 ps at 0.5 Tref and 41.60 ps with no delay, and
44.52 ps at 0.5 Tref with the ring's measured 68.6 ps lag on vprop
(section 9, datasheet section 4.3). Half a period is therefore kept. It
gives 64.5° of phase margin at tt and N = 16 with the measured pumps,
against 68.4° with no delay and 60.6° at one period. The loopgain bench's
closed form leaves the ring's lag out, since 68 ps costs about 0.3° at a
12 MHz crossover.

6. Benches
==========

The loopgain bench evaluates L at every ratio and in every band whose search
window holds the ratio's target, since the search can stop only there. It
probes bands 0, 5, 10 and 15 at both taps of the search window,
interpolates to find those bands, and measures Kp and Ki at each band's own
operating point with Ip and Ii of the default codes (3, 4, 5 and 7). R, Cp
and Cint come from the AC run of the circuit, so a capacitor typed in the
wrong unit moves the phase margin.

Every probe and gain window starts the ring from its own operating point,
as the vco_range bench does, so no window waits for the ring to settle
after a step of vint or vprop. A gain window is run at 115 steps a cycle of
the target and reads one period from the ring's first falling edge, where
the ring holds its rate within about 0.01 %. Kp is read from the windows at
vint − 10 mV with vprop at 0 and 20 mV, and Ki from the windows at
vint ± 10 mV.

The model bench fits the model and runs it with the logic. The following
table gives its runs, at a maximum step of 200 ps, with rising edges of
1 ps and falling edges of 50 ps, and records written on a 1 ns grid. The
cold starts and the override run first, and each drift run and the
recovery then waits at its start for the cold start's own lock time at its
ratio and 1 µs more (at most 6 µs, and 6 µs when the cold start never
settled). A drift run that has not locked 100 ns
before its ramp counts as a lost lock. A drift run that locks in the other
band that its search can end in near a tap runs again from the same start
on that band's slopes (folder runs/rerun), and the rerun counts. Any other
band after lock fails the bench.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Run
     - Scenario
     - Expected
   * - lock_n08, lock_n10, lock_n12, lock_n16
     - Cold start with the search at N = 8, 10, 12, 16, 5.5 µs, ended
       100 ns after the settling monitor rises (section 3)
     - lock
   * - lock_n16_change
     - Cold start at N = 16, then N written to 8, 11 µs, ended 100 ns after
       the second lock
     - lock, ratio_change
   * - drift_n08_up, drift_n08_down, drift_n16_up, drift_n16_down
     - Cold start at −40 °C (up) or 125 °C (down), the hold to lock, then
       a 20 µs ramp to the other extreme, band frozen by the lock, and 0.5 µs
       at the end
     - lock, no lost_lock, no slip
   * - bringup_recover
     - N = 12, lock, then 30 µA into vint for 100 ns at the end of the
       hold, and as long again to recover, ended 100 ns after the recovery
     - lock, lost_lock, recover
   * - bringup_override
     - N = 16 with the band overridden to one that cannot reach 5 GHz,
       5.5 µs, ended 100 ns after the failed flag rises
     - lock failed with search_failed

drift_slips and drift_lol add up the slips and the lost locks after the
first lock of the four drift runs, and bringup_failures counts the expected
steps that did not end as expected. lock_time_us is the longest lock time
(section 3) over the four cold starts and the four drift runs before their
ramps, which start at −40 and 125 °C. lock_flag_error_ps is the largest
magnitude of the per-cycle error at a rise of the lock flag over every run.
The drift runs and the recovery hold their start for the cold start's lock
time at the same ratio and 1 µs more.

7. Results
==========

Every figure below is from the model, fitted to the schematic at the stated
corner (wire_scale 2) by the bench that reports it, and run with
``signoff sim signoff/tarvik.toml BENCH --corner CORNER -j 1``. The band,
Kp and Ki rows of the first table and every row of the second come from
the sign-off run on a clean clone of commit 361a7d1, and the other rows of
the first from the same bench on the circuits before the present ring,
whose pumps, filters and taps are the same. The following table gives the fitted blocks.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20 20

   * - Quantity (model bench)
     - tt
     - ss
     - ff
   * - Search window taps (V)
     - 0.2940, 0.4060
     - 0.2793, 0.3857
     - 0.3087, 0.4263
   * - Lock window taps (V)
     - 0.2100, 0.4900
     - 0.1995, 0.4655
     - 0.2205, 0.5145
   * - R, Cp, Cint
     - 12.00 kΩ, 372.7 fF, 7.503 pF
     - 14.40 kΩ, 446.6 fF, 9.003 pF
     - 9.600 kΩ, 298.7 fF, 6.003 pF
   * - Ip, Ii at code 7, up and down (µA)
     - 49.5, 51.3; 6.14, 6.13
     - 38.6, 40.0; 4.81, 4.79
     - 65.5, 68.4; 8.16, 8.16
   * - Band at N = 8, 10, 12, 16, by the search rule
     - 1, 3, 5, 8
     - 2, 4, 6, 9
     - 0, 2, 4, 7
   * - Kp at N = 8, 10, 12, 16 (GHz/V)
     - 1.201, 1.172, 1.148, 1.080
     - 1.042, 1.016, 0.978, 0.877
     - 1.298, 1.290, 1.268, 1.222
   * - Ki at N = 8, 10, 12, 16 (GHz/V)
     - 7.79, 7.62, 7.43, 6.95
     - 7.22, 7.00, 6.70, 6.00
     - 8.17, 8.02, 7.88, 7.53
   * - Counter high share, N = 8 to 16
     - 75.0 to 87.5 %
     - 75.0 to 87.5 %
     - 75.0 to 87.5 %

The following table gives the rows.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20 20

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
   * - Operating points judged (loopgain)
     - 10
     - 9
     - 9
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
   * - Lock time, worst cold start (model, section 3)
     - 3.08 µs (N = 8, 125 °C)
     - 3.58 µs (N = 8)
     - 2.54 µs (N = 8, 125 °C)
   * - Largest error at a rise of the lock flag (model)
     - 118.8 ps
     - 331.7 ps
     - 79.4 ps
   * - Bring-up failures (model)
     - 0
     - 0
     - 0

The least drift margin is at ss, in the N = 16 runs in band 9, whose vint
rises to 0.384 V against the upper tap at 0.4655 V. At 125 °C that band
holds 5.0 GHz 2.0 mV below the search window's upper tap (0.3857 V), so a
ring a little slower would end the search in band 10.

The following table gives the run times, as ngspice CPU time and wall time
on two workers of a loaded machine (load average 7 to 8 on 8 cores), for
the benches before the cuts of section 4 and 6 (main at 3effd9f) and after
them, each pair run within the same hour. CPU times on this machine moved
by up to 40 % between runs of the same bench with the load of other work,
so only runs of a pair compare. ff was not rerun.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - Bench, before and after
     - tt
     - ss
   * - loopgain, CPU
     - 234 s, 186 s
     - 226 s, 177 s
   * - of which blocks and filters
     - 30 s, 8.5 s
     - 24 s, 6.1 s
   * - of which probe and gain runs
     - 204 s, 176 s (11 gain runs)
     - 202 s, 170 s (12 gain runs)
   * - model, CPU and wall
     - 563 s, 6 min 19 s; 363 s, 3 min 55 s
     - 570 s, 6 min 26 s; 387 s, 4 min 36 s
   * - of which the fit
     - 338 s, 262 s (bands 0 to 9)
     - 345 s, 291 s (bands 0 to 12)
   * - of which the runs
     - 225 s over 131.6 µs, 101 s over 112.2 µs
     - 225 s over 132.7 µs, 96 s over 114.5 µs

The fit's ring runs start from a stored operating point, the blocks run
takes the logic's four codes with the up and down states of each as one DC
sweep, the filters run starts from the blocks run's operating point, and
the count run holds 2N + 5 input periods. The ring runs themselves are
unchanged, so the band curves, gains and slopes still take about 250 s a
corner, and the loopgain bench's gain runs about 135 s. Their windows and
step set the resolution of Kp, about 6 %, so they were left as they are.
The model runs take less than half the time points a reference period
(section 1), and the cold starts, the ratio change and the recovery end
100 ns after their last lock. The drift ramps are now about 80 of the
100 s of runs.

Of the model bench's figures, only the worst lock time moved: 2.9214 to
2.9278 µs at tt and 3.3374 to 3.3246 µs at ss (both N = 8), one and two
polls of the status register, which the bring-up code reads every second
reference cycle. The same N = 8 deck with 0.25 ps edges and 50 ps steps
gives 2.9278 µs at tt with either step rule, and at ss 3.3374 µs with the
old rule and 3.3246 µs with the new, so the lock time is settled to about
two polls by the step rule alone. Kp and Ki moved by less than 0.02 %, the
drift runs' vint by less than 5 µV, and the slip, lost-lock and bring-up
counts not at all. The loopgain figures moved by less than 0.05 %.

The fit's ring windows were then restarted from the stored operating point
(section 4) in place of stepped runs, which settled 0.25 ns plus 6 ns per
volt after each step of vint and held about two periods at 0.8 of the band
plan in each window. The override run now ends 100 ns after its failed
flag. The following table gives the model bench's ngspice CPU before (the
sign-off run on 71b90de) and after (the model bench at 03a7e01).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Model bench, before and after
     - tt
     - ss
     - ff
   * - CPU
     - 346 s, 190 s
     - 371 s, 232 s
     - 329 s, 200 s
   * - of which band curves
     - 133 s, 48 s
     - 175 s, 74 s
     - 138 s, 51 s
   * - of which gains and slopes
     - 91 s, 42 s
     - 74 s, 54 s
     - 72 s, 35 s

The slip, lost-lock, bring-up and band counts did not move, and the worst
lock time moved from 2.9278 to 2.9150 µs at tt, not at all at ss and from
2.5182 to 2.5118 µs at ff. The band frequencies at tt moved by 0.035 %
(median) and 0.24 % at most, against up to 0.47 % between the two periods
of one stepped window, and the temperature slopes by up to 8 ppm/°C. At ff
they moved by 0.045 % (median) and 0.39 % at most. At ss the restarted
windows read 0.18 % (median) and 0.43 % at most above the stepped ones,
nearly all upward, because the stepped windows had not settled there after
a step of vint, as the failure note on the oscillator range bench's CPU
found for its own windows. The slopes at ss and ff moved by up to
10 ppm/°C. Kp is
the difference of two windows about 20 MHz apart, and the ring's own
period moves by up to 0.1 % from period to period at this step, so the
stepped gain runs moved Kp by up to 8 % and Ki by up to 2 % with the
operating point shifted by 0.4 mV at tt. At ss the stepped window 10 mV
below the operating point had not settled, since its periods still fell at
its end, and Kp read 6 to 9 % below the last two periods of the same
windows. The restarted Kp at ss (1.011, 1.059, 0.938 and 0.872 GHz/V at
N = 8 to 16, against 0.978, 0.855, 0.849 and 0.759) lies within 7 % of the
vco_range bench's own Kp at ss and 125 °C, where the stepped one lay up to
14 % below it.

The loopgain bench's probe and gain windows were restarted in the same way
(section 6). Its least bandwidth rose from 9.88 to 10.38 MHz at tt, 6.65 to
7.69 MHz at ss and 11.91 to 12.26 MHz at ff (sign-off runs on 881b786 and
47e8a3a), because the stepped windows had read Kp low, and the phase margin
moved by less than 1° (doc/failures).

Lock time from the phase error
------------------------------

The figures of this subsection are from the model, fitted to the schematic
at each corner, from ``signoff sim signoff/tarvik.toml model --corner
CORNER`` on commit 1d651c9 (before: the same bench on b8b2f59, whose lock
time was the rise of the lock flag). The following table gives the lock
time of each run and the phase error of the cycle in which the lock flag
rose.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run (model bench)
     - tt
     - ss
     - ff
   * - lock_n08
     - 3.014 µs, −75.8 ps
     - 3.577 µs, −161.8 ps
     - 2.521 µs, −25.1 ps
   * - lock_n10
     - 2.265 µs, −85.6 ps
     - 2.601 µs, −217.0 ps
     - 1.997 µs, −32.7 ps
   * - lock_n12
     - 1.686 µs, −100.3 ps
     - 1.721 µs, −251.0 ps
     - 1.577 µs, −37.0 ps
   * - lock_n16
     - 0.857 µs, −50.8 ps
     - 1.357 µs, +325.4 ps
     - 0.976 µs, −49.8 ps
   * - drift_n08_up, before the ramp
     - 3.001 µs, −66.5 ps
     - 3.533 µs, −128.3 ps
     - 2.521 µs, −25.1 ps
   * - drift_n08_down, before the ramp
     - 3.097 µs, −106.2 ps
     - 3.577 µs, −161.8 ps
     - 2.541 µs, −41.7 ps
   * - drift_n16_up, before the ramp
     - 0.880 µs, −64.7 ps
     - 1.315 µs, +247.9 ps
     - 0.976 µs, −49.8 ps
   * - drift_n16_down, before the ramp
     - 0.749 µs, −16.3 ps
     - 1.357 µs, +325.4 ps
     - 1.017 µs, −85.6 ps
   * - lock_time_us
     - 3.097 (drift_n08_down)
     - 3.577 (lock_n08)
     - 2.541 (drift_n08_down)
   * - lock_flag_error_ps
     - 106.2 (drift_n08_down)
     - 325.4 (lock_n16)
     - 85.6 (drift_n16_down)

At tt the row moved from 2.915 µs, the flag's rise at N = 8, to 3.097 µs.
The lock-time row of the earlier table is the flag's rise, as the bench
read it then. The flag rose up to 307 ns (ss, lock_n10) before the error
settled under 25 ps, in one run (drift_n16_down at tt) 42 ns after it, and
at ss with the divided edge 325 ps late. The drift runs
start at −40 °C (up) and 125 °C (down), and ss sits at 125 °C and ff at
−40 °C, so at those corners one drift run repeats its ratio's cold start.

The following table gives the detector, comparator and preset parameters
that the fit now takes from the same corner's runs (section 4), in place
of the typed-in 40 ps reset delay, 70 ps comparator delay and 500 Ω.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20 20

   * - Quantity (model bench, schematic runs)
     - tt
     - ss
     - ff
   * - Reset pulse, static_c7_v50
     - 34.0 ps
     - 45.8 ps
     - 26.0 ps
   * - Comparator clock-to-output delay, search window
     - 70.9 ps
     - 94.0 ps
     - 54.8 ps
   * - Preset switch from 0.42 and 0.58 vdd to vmid
     - 240.7, 266.9 Ω
     - 339.9, 382.7 Ω
     - 166.0, 177.6 Ω
   * - Pump codes held
     - 3, 4, 5, 7
     - 3, 4, 5, 7
     - 3, 4, 5, 7

The lock window's comparator run gave 70.3, 93.6 and 54.4 ps at tt, ss and
ff (commit a3a999a), within 0.5 ps of the search window's, so the fit runs
the search window alone. With these parameters the lock time at tt moved
from 3.075 µs (typed-in parameters, commit 355e3c7) to 3.097 µs.

The following table gives the model bench's ngspice CPU and wall time on
two workers, one bench at a time on a machine shared with other work.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Model bench
     - tt, before
     - tt
     - ss, ff
   * - CPU
     - 52 s
     - 69 s
     - 73 s, 65 s
   * - of which blocks, detector and comparators
     - 2 s
     - 13 s
     - 11 s, 14 s
   * - of which the runs
     - 21 s over 107.6 µs
     - 25 s over 111.0 µs
     - 27 s, 24 s
   * - Wall
     - 31 s
     - 40 s
     - 44 s, 39 s

The runs take a maximum step of 200 ps and a 1 ns record. ``python3 -m
benches.model --step-check CORNER_FOLDER [RUN]`` runs one run of the
model bench (drift_n16_up unless named) over its first microsecond at that
step and at 20 ps with a 0.1 ns record, from the model and cases that the
bench stored in its corner folder, and compares the per-cycle errors. It
must follow the model bench at the same corner, because signoff keeps only
the last corner's folder, and it exits with 1 when any cycle differs by
more than 2 ps. At tt, drift_n16_up differed by up to 10.27 ps over its
first microsecond, all of it in the settle time before the search (0 to
0.5 µs), where the error runs to ±440 ps. From the lock flag's rise at
0.790 µs it differed by at most 0.60 ps. At ff the same run differed by
7.96 ps and from the flag by 0.61 ps, and drift_n16_down by 10.27 and
0.61 ps. The same run at 200 ps with a 0.1 ns record differed from the
20 ps run by 8.92 ps, so the step and not the record sets the difference,
and a 10 ps step differed from the 20 ps one by 0.87 ps. Three more steps
were tried on drift_n16_up at tt after the bands followed the search rule
(the check with its bench step changed by hand, model stored by the model
bench on the merge of the model branches): 100 ps differed by 5.04 ps and
50 ps by 3.03 ps from the 20 ps run, and 20 ps by 2.64 ps from a 5 ps run,
and from the flag's rise by 0.50, 0.37 and 0.79 ps. The difference sits
where the error stands at −438 ps before the search, with the pump firing
a 438 ps pulse every cycle, and shrinks slowly with the step. A 20 ps step
took the bench's runs from 25 s to 77 s of CPU at tt and still missed, so
the bench keeps 200 ps. The check at 2 ps over the whole first microsecond
therefore stays unmet (best 2.64 ps), while over the cycles that set the
lock time it holds within 0.8 ps at every step tried.

In the sign-off run on a clean clone of commit 361a7d1, with the bands of
the search rule and the measured detector, comparator and preset
parameters, lock_time_us reads 3.085 µs at tt (drift_n08_down), 3.577 µs at
ss (lock_n08) and 2.544 µs at ff (drift_n08_down), and lock_flag_error_ps
118.8, 331.7 and 79.4 ps.

8. Phase-step run
=================

``python3 -m model.run_loop`` runs the plan's loop at tt, N = 16, with band 9
on 5.0 GHz at vmid, after a reference lead of 0.1 Tref, and compares it with
the closed-form step response of the same parameters. ``python3 -m
model.plot_lock`` then draws doc/plots/model_lock.png.

The following table compares the run with the closed form of the same
parameters (crossover 6.28 MHz, bandwidth 9.69 MHz, phase margin 63.6°).
Both columns are model figures. The run takes 1.8 s of ngspice CPU for
800 ns, at a maximum step of 100 ps.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 14

   * - Figure
     - Model run
     - Closed form
     - Difference
   * - Static phase error
     - −0.09 ps
     - 0 ps
     - n/a
   * - Settling time to 2 ps
     - 359.7 ns
     - 369.8 ns
     - −2.7 %
   * - Overshoot after the step
     - 46.8 ps
     - 50.0 ps
     - −6.5 %

.. figure:: plots/model_lock.png

   Phase error after a 0.1 Tref reference step at 5.0 GHz, N = 16, tt,
   model run and closed form.

9. Agreement with the transistor loop
=====================================

The loop bench compares the model with its own transistor runs at each
corner (benches/loop_agreement.py). The model takes the operating point that
the bench measures in the same run (band, f at vmid, Kp and Ki from the
shared gain routine) as band 0 at N = 16, and the pump currents at codes 0
and 7, R, Cp, Cint and the window taps from the blocks run of model/fit.py
at that corner.

The ring follows vprop through its control node pctl, a stacked diode that
sums every control current and drives the gates of every stage. The bench
measures that lag in a block run of the ring and its bias block at the
loop's band and vint: vprop steps by 10 mV and back with vint held, and a
first-order lag is fitted to the ring's phase. The per-cycle loop of
model/loop.py and both closed forms below carry it (the proportional path
times 1/(1 + sτ)). The behavioural ring does not.

The ring's gains in the loop are read from the ten-cycle transistor run
itself. The frequency of each ring period after the second divided edge is
fitted against the mean over the period of vprop − vmid, through the
measured lag, and of vint − vmid, with one offset for each of the divider's
16 states, whose load moves alternate periods. The following table defines
the figures.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Figure
     - Transistor record
     - Definition
   * - peak_error_diff_pct
     - ten-cycle run, read as above
     - closed-form overshoot after a 0.1 Tref step at the bench's Kp and
       Ki against the same loop at the gains read from the ring, in per
       cent of the latter
   * - settling_diff_pct
     - ten-cycle run, read as above
     - closed-form settling to 2 ps, the same comparison
   * - cycle_diff_pct
     - ten-cycle run, 0.01 Tref advance of edge 5
     - largest difference over cycles 5 to 10 between the model's run,
       driven by the transistor run's reference edges, and the record,
       each error taken against the straight line through its own cycles 1
       to 4, in per cent of the advance
   * - settle_run_peak_diff_pct, settle_run_settling_diff_pct
     - settling run, 0.1 Tref reference lead
     - overshoot past zero and settling to 2 ps of the model's step against
       the settling run, which shares the model's ring

Both closed forms use the mean of the up and down currents at code 7. Beside
the rows the bench prints, without gating, the per-cycle loop fitted to the
five cycles after the advance with the lag held (fit_*), and Kp fitted alone
at the bench's Ki (kp_alone_*). The five cycles do not hold Ki: with Kp
fitted again, 10 % more Ki moves the fitted record by about 0.02 ps rms,
about the fit's own residual, and the fit reads the ring's lag as a larger
Ki (doc/failures/agreement-ki-ten-cycles.rst). The ring read holds Ki to
about 7 % (one sigma) at tt, because vint moves little in ten cycles.

The following table gives the figures at each corner from the sign-off run
on a clean clone of commit 361a7d1 (model against schematic, wire_scale 2).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Ring's lag on vprop (ps)
     - 67.5
     - 95.6
     - 52.0
   * - Bench's Kp, Ki (GHz/V)
     - 1.081, 6.945
     - 0.877, 5.979
     - 1.229, 7.546
   * - Ring read from the ten cycles: Kp, Ki (GHz/V), Ki's one sigma
     - 1.054, 7.945, 7.0 %
     - 0.860, 6.242, 5.9 %
     - 1.196, 8.459, 5.1 %
   * - Closed-form overshoot after 0.1 Tref, bench's gains and ring read (ps)
     - 45.61, 52.09
     - 44.72, 47.35
     - 52.09, 58.48
   * - Closed-form settling to 2 ps, bench's gains and ring read (ns)
     - 388.6, 339.9
     - 524.4, 499.4
     - 265.9, 232.4
   * - peak_error_diff_pct, settling_diff_pct
     - 12.4 %, 14.3 %
     - 5.6 %, 5.0 %
     - 10.9 %, 14.4 %
   * - Cycle fit with the lag held: Kp, Ki (GHz/V), rows (not gating)
     - 1.026, 9.989, 28.1 %, 46.3 %
     - 0.857, 8.603, 25.9 %, 41.0 %
     - 1.175, 10.332, 24.2 %, 43.5 %
   * - Kp alone at the bench's Ki (GHz/V), rows (not gating)
     - 1.073, 0.9 %, 0.4 %
     - 0.889, 1.7 %, 0.8 %
     - 1.236, 0.8 %, 0.5 %
   * - cycle_diff_pct (% of the advance)
     - 0.94
     - 1.83
     - 1.57
   * - settle_run_peak_diff_pct, settle_run_settling_diff_pct
     - 0.27 %, 0.00 %
     - 1.51 %, 0.75 %
     - 1.07 %, 3.53 %

The ring read puts Ki 4 to 14 % above the bench's, and the rows come
closest to their 20 % in settling at tt and ff (14.3 and 14.4 %). The whole transistor run at tt
follows the closed form at the bench's gains within 1.7 % (datasheet,
section 4.3), so the bench's gain routine is the better reading of Ki.

10. Build and run
=================

``make build`` compiles model/ring.va into build/model/ring.osdi with the
logic's library. The benches run with

.. code-block:: sh

   signoff sim signoff/tarvik.toml loopgain --corner tt
   signoff sim signoff/tarvik.toml model --corner tt
   make model-step         # phase-step run and closed form, then python3 -m model.plot_lock
   python3 -m benches.model --step-check build/signoff/tarvik.sim.model/spec/model/tt
