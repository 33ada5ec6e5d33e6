Band overlap under mismatch at the major transitions
====================================================

Cause
-----
The band bank switches binary groups of vco_unit instances (one, two, four
and eight units) into pctl. Going from band 3 to 4 or from 11 to 12 turns
three units off and four on, and going from 7 to 8 turns seven off and
eight on, so the step between the two bands carries the threshold mismatch
of every unit that switches. The bands bench runs these transitions over
the 40 fixed seeds with 10 mV of threshold sigma on every transistor
(schematic). At tt and -40 C the step between the two bands' low edges
had a sigma of 0.102, 0.108 and 0.077 GHz against mean steps of 0.353,
0.307 and 0.308 GHz, and the overlap had a sigma of 11.8, 13.9 and 11.5
points about means of 56.6, 59.7 and 56.6 %. Without mismatch the same
windows give 58.7, 58.2 and 58.7 %. A run of the bench's routines at
125 C on one core gave smaller sigmas (9.0, 11.7 and 9.0 points) and a
mean less three sigma of 23.1 % at 7 to 8, against 18.1 % at -40 C, and
at ss and ff it gave 25.9 and 22.8 %, against 19.1 and 18.4 % at -40 C in
the table below.

The mean less three sigma is least at 7 to 8 at every corner, as the
following table gives (signoff sim of the bands bench at -40 C on 5c234cf,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - 3 to 4 (%)
     - 7 to 8 (%)
     - 11 to 12 (%)
   * - tt
     - 21.3
     - 18.1
     - 22.1
   * - ss
     - 21.0
     - 19.1
     - 21.6
   * - ff
     - 23.6
     - 18.4
     - 22.8

The row band_overlap_mismatch (at least 40 %) therefore fails at every
corner.

Fix
---
Not made yet, because it changes circuits/vco.sp and the control logic. At
7 to 8 and tt the overlap's sigma must come down to (58.2 - 40) / 3 = 6.1
points, less than half of what was measured. Thermometer coding of band2
and band3 (twelve units enabled one at a time from a decoder in
tarvik_ctrl) makes every code step add one unit and remove none, so a step
spreads by one unit's mismatch only. Keeping the binary bank instead needs
each unit's current spread cut by more than half. The project's mismatch
model puts 10 mV on every transistor whatever its fin count, so if the
units set the spread that takes about five times as many devices in each
unit at the same current, or unit devices biased at a larger overdrive. The bands bench and the fault
band_weight check either change.
