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

Attempt, not kept
-----------------
The first attempt built each vco_unit as a switch over a grid of three rows in series, each of
three single-fin devices in parallel, above 5 kohm to vss. The grid has the
W/L of the nref unit's stacked pair. The units and the tail took their gate
level (nfilt, filtered as before) from a diode-connected vco_unit fed by a
copy of the nref unit, so the resistor's drop is matched at every corner and
res_scale. The copy is a three-by-three grid on nref into eight single-fin
PMOS diodes and eight copies, each side over 6 kohm.

The unit current's spread was measured first in DC operating points at tt
and -40 C, with 10 mV of threshold sigma on every device instance, the top
of each unit at 0.3 V and its gate on a nominal reference, as the following
table gives (schematic).

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Unit
     - Units
     - Current sigma (%)
   * - stacked pair, nfin 2 (before)
     - 200
     - 8.5
   * - four stacks of four, nfin 1
     - 200
     - 3.2
   * - five stacks of five, nfin 1
     - 200
     - 2.5
   * - grid of five by five, nfin 1
     - 120
     - 2.5
   * - grid of three by three over 5 kohm
     - 60
     - 2.3

A grid of five rows needed gmin stepping at every restarted operating point
and took the nominal windows of the bands bench from 7 to 53 s of CPU. A
grid of four by four took 15 s, but the bench ran past its 10 minutes at
tt. The grid of three by three over 5 kohm takes 12 s. A DC sweep of one
unit against a diode-connected copy at 10 uA gives 96 % of its current at
0.4 V with its top at 0.25 V at ss and -40 C, the lowest pctl of the lock
window before the change (band 15 at 0.70 vdd), and 93 % at 0.28 V at ss
and 125 C. The stacked pair gave 97 % at 0.25 V at ss and -40 C.

The bands bench at tt on that design (branch commit 297d277) gave 25.5 % against 18.1 % before
(signoff sim, 40 seeds, schematic). The overlap's sigma is 8.5, 10.9 and
8.9 points at 3 to 4, 7 to 8 and 11 to 12, about means of 58.0, 58.2 and
57.6 %. The row still failed. The step between the two bands' low edges then
spreads by 16, 19 and 13 % of its mean against 29, 35 and 25 % before, but the
band's span over the search window spreads by 14 to 15 % on its own. The
overlap is one less the ratio of step to span, and that ratio is 0.41, so
the span's spread alone leaves a sigma of about 6 points at 7 to 8 even with
perfect units. The span is set by the integral current that the xb sink's
copy feeds into pctl, so that copy's mismatch must come down as well as the
units'. The readings were reduced from the bench's window files over the 40
dies. The attempt is not kept in circuits/vco.sp, because the row still
failed and the grids took the bands bench at tt from 687 to 1051 s of
ngspice CPU. The row and its fault stay in signoff/pending.

Slow dies
---------
Some dies run every band at a fraction of its nominal rate. In the run
of that attempt, seed 108 reads band 3 at 1.00 GHz against 2.88 GHz nominal, and
seeds 109, 112 and 125 read it at 1.3 to 1.4 GHz. The first operating
points of seeds 108 and 109 show the bias block in its normal state (su at
2.7 and 3.4 mV, against 3.8 mV nominal), but the xb loop has lost hold of
xb. On seed 108
the unit reference nunit sits at 0.405 V against 0.444 V nominal and nref
at 0.384 V against 0.400 V, so the tail unit and the six-unit base current
that Nyt copies from ptail are small. xb falls 23 mV below vmid, gb drops to
0.24 V against 0.32 V nominal, and the xb sink and its copy into pctl are
nearly off. Nyt then carries only what Rint takes from xb to xa, about
9 uA against 60 uA, so pctl carries the units' current and little else. The die is far off
in its currents, not in a second state of the bias block. On the stacked
pair (5c234cf), seed 107 with band 3 at 0.42 vdd reads 2.85 GHz against
3.00 GHz nominal in a single window started either from its own operating
point or from the nominal nodeset, with su at 5.5 mV, so its slow readings
in the bench were not reproduced there. The device whose offset starves the
base current was not isolated.
