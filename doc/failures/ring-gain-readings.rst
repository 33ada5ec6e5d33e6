=====================================
Four benches read four ring gains
=====================================

Cause
=====

The vco_range, loopgain, model and loop benches each read Kp and Ki of the
transistor ring in their own way, and at ff, N = 12, band 3 the model bench
fitted Kp 1.337 GHz/V at vint 0.3598 V where loopgain read 1.226 GHz/V at
0.3591 V (both benches at ff on commit b8b2f59). At ss, N = 16, band 10 the
loop bench's Ki lay 4.8 % below the others.

A reference reading was made at both points with benches/gain_reference.py
(schematic ring and bias block, ngspice). Every window starts the ring from
its own operating point and reads 40 periods or more at 240 time steps a
cycle of the target, leaving out the first two. The following table gives
the reference and each bench's own routine of commit b8b2f59, all run at
the same vint. The four routines were called from a first version of the
same script, before they were replaced.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Reading
     - Kp, ff (GHz/V)
     - Ki, ff (GHz/V)
     - Kp, ss (GHz/V)
     - Ki, ss (GHz/V)
   * - Reference, vint and vprop ±10 mV
     - 1.2691
     - 7.8956
     - 0.8716
     - 5.9968
   * - vco_range, vprop ±20 mV, Ki as the chord of the search levels
     - 1.2950
     - 7.8976
     - 0.8816
     - 5.8885
   * - loopgain, one period at 115 steps a cycle
     - 1.2786
     - 7.9071
     - 0.8511
     - 5.9724
   * - model, three periods at 57.5 steps a cycle
     - 1.3144
     - 7.9013
     - 0.8705
     - 5.9582
   * - loop, one stepped run
     - 1.2582
     - 7.9065
     - 0.8759
     - 5.6852

The points were ff, band 3 at 0.3595 V and ss, band 10 at 0.33976 V. The
reference's windows drifted by 0.01 MHz at most from the first half of their
periods to the second. At ff, 480 steps a cycle over 12 periods gave Kp
1.2700 and Ki 7.8980 GHz/V, and vprop at ±20 mV gave Kp 1.2721 GHz/V.

Three causes account for the spread.

1. The time grid. At ff, 20 periods at 60 steps a cycle moved from period
   to period by 0.66 to 4.9 MHz, at 115 steps by 0.21 to 0.27 MHz and at
   240 steps by 0.04 to 0.09 MHz, against the 25 MHz by which ±10 mV of
   vprop moves the ring. Kp is one difference of two short windows, so the
   model's and vco_range's readings at 57.5 and 60 steps a cycle scatter by
   several per cent. Moved from their own operating points to 0.3595 V,
   loopgain's Kp went from 1.226 to 1.2786 GHz/V and the model's from 1.337
   to 1.3144 GHz/V. From 115 steps a cycle on, much of the scatter is the
   linear interpolation of each crossing between samples. A cubic through
   the four nearest samples took it from 0.04 to 0.09 MHz to 0.007 to
   0.015 MHz at 240 steps and halved it at 115 steps. At 60 steps the
   integration itself is at fault and the cubic does not help.

2. Where Kp is read. loopgain and the model take Kp between vprop at 0 and
   +20 mV with vint 10 mV low. Kp falls with vprop (1.307, 1.279, 1.259 and
   1.243 GHz/V over the four 10 mV steps from −20 to +20 mV at ff), so that
   pair reads 1.2540 GHz/V on the reference, 1.2 % low.

3. The loop bench's stepped run. Its vint windows follow steps of 10 and
   20 mV after 0.31 and 0.37 ns of settling. At ss the ring in the window
   at +10 mV still rose from 5.036 to 5.051 GHz over its last five periods,
   against 5.062 GHz settled, so Ki read 5.2 % low. At ff the same window
   had settled within the grid's scatter.

Attempts
========

Candidate readings were run at six vint 0.2 mV apart about the ff point.
The table below gives the mean and the spread of Kp over the six, and the
ngspice CPU of one point (two decks of six points each).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Windows
     - Kp mean (GHz/V)
     - Kp spread (GHz/V)
     - CPU a point (s)
   * - Four, vint ±10 mV and vprop ±10 mV at the corners of a square, 115 steps
     - 1.2625
     - 0.0100
     - 1.9
   * - The same square, 140 steps
     - 1.2677
     - 0.0016
     - 2.6
   * - The same square, 160 steps
     - 1.2682
     - 0.0027
     - 2.8
   * - Three on a circle of 20 mV, 115 steps
     - 1.2768
     - 0.0097
     - 1.55
   * - Three on a circle of 20 mV, 130 steps
     - 1.2672
     - 0.0013
     - 1.67

Every candidate read one period from the first falling edge after the
first rise, with cubic crossings. The old routines took 1.6 to 1.9 s a
point at the same corner. At ss the circle at 130 steps read Kp 0.8769 and
Ki 5.9823 GHz/V (spread 0.0002 and 0.0015 GHz/V), against 0.8716 and 5.9968
GHz/V on the reference. The plane through three points on a circle of
radius r reads Kp off by r/2 times the change of Kp with vint. On the
reference at ss, Kp over vprop 0 to +20 mV is 0.0055 GHz/V higher with
vint 10 mV low, which accounts for the 0.6 %.

Fix
===

Every bench reads its gains through vco_range.ring_gains: three windows
120° apart on a circle of 20 mV about the operating point in the plane of
vint and vprop, each restarted, at 130 steps a cycle of the target, one
period from the first falling edge after the first rise with cubic
crossings, and the plane through the three frequencies. The points of a
bench share two decks. The loop bench reads the gains where the loop
settles, restarted from a seed of its own, and refers the frequency to
vmid on the tangent as before. Its band runs at vmid are restarted windows
in one deck as well.

The following table gives the shared routine against the reference at the
same points (benches/gain_reference.py with --shared; the tt point is band
8 at 0.33819 V, N = 16).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - Kp, reference (GHz/V)
     - Kp, shared (GHz/V)
     - Ki, reference (GHz/V)
     - Ki, shared (GHz/V)
   * - tt, N = 16, band 8
     - 1.0767
     - 1.0816
     - 6.9596
     - 6.9515
   * - ss, N = 16, band 10
     - 0.8716
     - 0.8769
     - 5.9968
     - 5.9819
   * - ff, N = 12, band 3
     - 1.2691
     - 1.2673
     - 7.8956
     - 7.8882

At ff on the new routine, loopgain reads Kp 1.266 and Ki 7.881 GHz/V for
N = 12, band 3 at 0.3591 V and the model 1.269 and 7.889 GHz/V at
0.3598 V. The loop bench reads Kp 1.081 and Ki 6.945 GHz/V at tt (1.088
and 6.806 before) and 0.877 and 5.979 GHz/V at ss, band 10. Its largest
step before the advance is −0.056 ps at tt and −0.026 ps at ss. These are
the benches at each corner on this change.

The old and new routines were run back to back at tt on the same points,
twice, from one script. Ten loopgain points took 15.6 s of ngspice CPU on
the old routine and 15.9 s on the new, four model points 6.8 and 6.4 s,
four vco_range points 7.1 and 6.4 s, and the loop bench's point 5.3 and
1.6 s (with 0.4 s for its seed). The loop bench's three band runs fell
from 4.1 to 0.8 s.
