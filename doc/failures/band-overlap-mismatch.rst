Band overlap under mismatch at the major transitions
====================================================

Cause
-----
The band bank switches binary groups of vco_unit instances (one, two, four
and eight units) into pctl. Going from band 3 to 4 or from 11 to 12 turns
three units off and four on, and going from 7 to 8 turns seven off and
eight on, so the step between the two bands carries the threshold mismatch
of every unit that switches. The bands bench ran these transitions at
125 C over the 40 fixed seeds with 10 mV of threshold sigma on every
transistor (schematic). At tt the step between the two bands' low edges
had a sigma of 0.076, 0.081 and 0.053 GHz against mean steps of 0.345,
0.308 and 0.299 GHz, and the overlap had a sigma of 9.0, 11.7 and 9.0
points about means of 55.9, 58.1 and 55.6 %. Without mismatch the same
windows give 57.1, 56.7 and 57.0 %. The mean less three sigma is least at
7 to 8 at every corner, as the following table gives (runs of the bench's
routines on one core, 7f145aa).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - 3 to 4 (%)
     - 7 to 8 (%)
     - 11 to 12 (%)
   * - tt
     - 28.9
     - 23.1
     - 28.7
   * - ss
     - 31.1
     - 25.9
     - 31.4
   * - ff
     - 27.6
     - 22.8
     - 27.8

The row band_overlap_mismatch (at least 40 %) therefore fails by 14 to 17
points.

Fix
---
Not made yet, because it changes circuits/vco.sp and the control logic. At
7 to 8 the overlap's sigma must come down to (56.7 - 40) / 3 = 5.6 points,
about half of what was measured. Thermometer coding of band2 and band3
(twelve units enabled one at a time from a decoder in tarvik_ctrl) makes
every code step add one unit and remove none, so a step spreads by one
unit's mismatch only. Keeping the binary bank instead needs each unit's
current spread halved. The project's mismatch model puts 10 mV on every
transistor whatever its fin count, so that takes about four times as many
devices in each unit at the same current, or unit devices biased at a
larger overdrive. The bands bench and the fault band_weight check either
change.
