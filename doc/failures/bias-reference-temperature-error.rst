Reference current drift from the bias chain's own errors
========================================================

Cause
-----
At ff with res_scale and cap_scale at 1.2, vco_range on efe124d gave a drift
margin of 10.9 mV at −40 °C against the row drift_margin_mv (at least
15 mV). Band 11 drifted +0.335 GHz and band 12 +0.348 GHz from −40 to
125 °C (schematic), against the plan's 0.2 GHz budget for a frozen band.

The reference is 0.25 vdd over Rref, yet the unit current rose 12.6 % from
−40 to 125 °C in an operating point of the bias and vco cells alone (ff,
passives at 1.2, band 12, vint at 0.5 vdd, vprop at vmid, schematic). Two
errors of the reference section caused most of it.

- The reference amplifier was one stage with a mirror load. Its output og
  sat at the forcing device's gate level, up to 0.12 V away from the load
  diode's drain od, so the two halves of the stage worked at different drain
  voltages. The resulting systematic offset (force against quart) grew from
  1.9 to 18.1 mV over the range.
- The copy of the forcing device into nref had its drain at nref (0.37 to
  0.36 V), while the forcing device drained at rd (0.43 to 0.46 V), so the
  copy's share of the forcing current moved by 3.6 % over the range.

A third error sits in the oscillator. Nyt copies the ptail diode at a
different Vsd (vdd − vmid against the diode's own 0.29 to 0.21 V), and the
xb sink's copy into pctl drains at pctl, which rises 37 mV against xb. With
the reference fixed, the base copy into pctl still rose 11 % over the range in
the same operating point, while the band units rose 1.4 %.

Fix
---
The reference amplifier has a second stage. The first stage's output o1
drives a stacked NMOS pair of the load diode's current density, so o1 rests
at od and both halves of the first stage see the same drain voltage whatever
og must be. A PMOS copy of the tail loads the second stage. A Miller
capacitor of 300 fF with 40 kΩ in series compensates the loop, and og keeps
its 200 fF to vdd.

Both forcing devices are now single-height devices of 16 fins that drain
into 16-fin PMOS cascodes. The forcing side's cascode is a diode at rd and
sets the copy's gate, so both forcing devices drain at one level and the
copy no longer follows nref. Single-height devices in place of stacks leave
both the forcing device and its cascode in saturation within the 0.23 V
between vdd and nref at ss with passives at 0.8. Rdrop (now 10 kΩ) lifts rd
so that Npc2 keeps 60 mV or more of Vsd above nref. These four devices work near
weak inversion, so each is drawn as eight unit instances of 2 fins that
average their thresholds in the mismatch run.

The following table gives the same operating point before and after the fix
at ff with passives at 1.2 (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - before, −40 °C
     - before, 125 °C
     - after, −40 °C
     - after, 125 °C
   * - Amplifier offset, force against quart (mV)
     - 1.89
     - 18.09
     - 0.05
     - 0.53
   * - Reference unit Nu1 (µA)
     - 9.01
     - 10.15
     - 8.73
     - 8.75
   * - Base copy Nyc1 into pctl (µA)
     - 59.1
     - 72.4
     - 57.5
     - 64.1
   * - pctl diode (µA)
     - 166.0
     - 193.3
     - 161.1
     - 169.0

In the same operating point at tt, at ss with passives at 0.8 and at ff
with passives at 1.2, at −40 and 125 °C, the offset stays within 0.6 mV.
The pctl current now rises 4.9 % at ff with passives 1.2 where it rose
16.5 %. The ring's frequency per current still falls about 8 % over the
range, so every band now drifts down with temperature at every corner.

Attempts
--------
Three versions were run. Attempt 1 had the two fixes above, with og's
capacitor cut to 20 fF and each forcing device and cascode drawn as one
16-fin instance. Attempt 2 added two cascodes in the oscillator for its base
current. Attempt 3 is attempt 1 with 200 fF on og and the four devices drawn
as eight unit instances each, and it is the version that is kept.

Attempt 1 met every vco_range row at tt, ss, ff and at the two crossings,
and bias_start at tt, ss and ff. Its bias_mismatch runs stopped at tt, ss
and ff on a time step too small (die 104 at −40 °C and 134.5 ns at tt),
while the amplifier came out of its slew after the supply ramp, where force
overshoots quart by 80 mV and og is slewed by the second stage's 2 µA. The
same die ran through with 200 fF on og, with Rcc at 10 kΩ or with Ccc at
600 fF. With 200 fF on og alone, the mismatch run at ss gave a step dip of
18.2 mV at three sigma (13.4 mV on efe124d), because a single 16-fin instance
near weak inversion draws one threshold and moves the nref unit, and so the
vmid buffer's tail, by much more than the old stacks did. Attempt 3 draws
those devices as unit instances and brings the dip back to 13.9 mV.

In attempt 2 the xb sink drains into a 64-fin NMOS cascode wired as a diode
at xb, whose gate sets the cascode of the copy into pctl, and the ptail
diode and Nyt share a PMOS cascode gate biased by one band unit through two
stacked one-fin PMOS diodes. In the operating point at ff with passives 1.2
the copy into pctl then matched the sink within 0.2 % at both extremes. Nyt
matched the diode at −40 °C (ratio 6.02 for 6) but not at 125 °C (6.30),
because the diode's Vsg falls to 0.21 V there and leaves its cascode in
triode. The pctl current rose 4.8 % against 4.9 % with attempt 1 and fell
2.4 % in level. Attempt 2 was therefore not run on the benches, and the
oscillator is left as it was.

The following table gives vco_range's figures (schematic, worse of the runs
at −40 and 125 °C for the margin, the run at −40 °C for the drift, the lower
overlap, the higher fmin and the lower fmax). The figures before are from
efe124d at ff with passives 1.2 and, for the other cases, from the note
"Frozen-band drift at ff with passives at 1.2" (3f4083b, with the same
oscillator and reference). The crossings table that note used gives no
per-band drift.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 18 14

   * - Corner, design
     - drift_ghz_b11
     - drift_ghz_b12
     - drift_margin_mv
     - overlap_pct
     - fmin, fmax (GHz)
     - Ki ratio
   * - ff p1.2, before
     - +0.335
     - +0.348
     - 10.9
     - 50.7
     - 1.72, 6.08
     - 0.969 to 1.059
   * - ff p1.2, attempt 1
     - −0.168
     - −0.173
     - 47.8
     - 57.2
     - 1.48, 5.71
     - 0.969 to 1.058
   * - ff p1.2, attempt 3
     - −0.168
     - −0.173
     - 47.8
     - 57.2
     - 1.48, 5.71
     - 0.969 to 1.058
   * - ss p0.8, before
     -
     -
     - 25.7
     - 60.6
     - 2.29, 7.62
     - 0.890 to 1.089
   * - ss p0.8, attempt 1
     - −0.445
     - −0.494
     - 49.4
     - 57.9
     - 2.46, 8.09
     - 0.879 to 1.098
   * - ss p0.8, attempt 3
     - −0.445
     - −0.494
     - 49.4
     - 57.9
     - 2.46, 8.09
     - 0.879 to 1.098
   * - tt, before
     - −0.089
     - −0.098
     - 70.3
     - 56.5
     - 1.95, 7.35
     - 0.936 to 1.067
   * - tt, attempt 1
     - −0.229
     - −0.242
     - 52.1
     - 57.6
     - 1.91, 7.19
     - 0.934 to 1.071
   * - tt, attempt 3
     - −0.229
     - −0.242
     - 52.1
     - 57.6
     - 1.91, 7.19
     - 0.934 to 1.071
   * - ss, before
     - −0.166
     - −0.179
     - 50.7
     - 58.8
     - 1.72, 6.41
     - 0.934 to 1.072
   * - ss, attempt 1
     - −0.192
     - −0.205
     - 46.4
     - 58.1
     - 1.75, 6.46
     - 0.928 to 1.071
   * - ss, attempt 3
     - −0.192
     - −0.205
     - 46.4
     - 58.1
     - 1.75, 6.46
     - 0.928 to 1.071
   * - ff, before
     - −0.002
     - −0.001
     - 76.0
     - 54.4
     - 2.25, 8.32
     - 0.945 to 1.074
   * - ff, attempt 1
     - −0.221
     - −0.239
     - 60.8
     - 57.3
     - 2.12, 7.98
     - 0.952 to 1.083
   * - ff, attempt 3
     - −0.221
     - −0.239
     - 60.8
     - 57.3
     - 2.12, 7.98
     - 0.952 to 1.083

Attempt 3 gave the same figures as attempt 1 to the digits shown, because it
changes only og's capacitor and the split of devices into instances. At tt
the bands moved by 2 % or less (fmin 1.91 against 1.95 GHz, fmax 7.19
against 7.35 GHz). At ss with passives 0.8 and −40 °C the unit current is 7 % higher than
before in the operating point (11.76 against 10.96 µA), because the old
amplifier's −4.5 mV offset and the copy into nref both lowered it there, so
fmin rises to 2.46 GHz against the 2.5 GHz limit of range_low.

The following table gives Kp and Ki (GHz/V) from vco_range's ring_gains at
the operating points of N = 8 and 16, in the form Kp/Ki.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Corner, design
     - N = 8
     - N = 16
   * - ff p1.2 −40 °C, before
     - 0.874/5.496
     - 0.834/5.047
   * - ff p1.2 −40 °C, attempt 3
     - 0.907/5.474
     - 0.816/5.063
   * - ff p1.2 125 °C, before
     - 0.801/5.063
     - 0.771/4.758
   * - ff p1.2 125 °C, attempt 3
     - 0.769/5.059
     - 0.735/4.760
   * - tt −40 °C, before
     - 1.273/7.960
     - 1.140/7.009
   * - tt −40 °C, attempt 3
     - 1.273/7.956
     - 1.137/7.006
   * - tt 125 °C, before
     - 1.077/7.356
     - 0.988/6.617
   * - tt 125 °C, attempt 3
     - 1.066/7.330
     - 0.976/6.627
   * - ss −40 °C, before
     - 1.292/7.659
     - 1.085/6.354
   * - ss −40 °C, attempt 3
     - 1.282/7.669
     - 1.084/6.381
   * - ss 125 °C, before
     - 1.041/7.238
     - 0.876/5.975
   * - ss 125 °C, attempt 3
     - 1.043/7.234
     - 0.876/5.969
   * - ff −40 °C, before
     - 1.298/8.169
     - 1.216/7.537
   * - ff −40 °C, attempt 3
     - 1.286/8.157
     - 1.207/7.549
   * - ff 125 °C, before
     - 1.121/7.513
     - 1.091/7.124
   * - ff 125 °C, attempt 3
     - 1.114/7.542
     - 1.070/7.110
   * - ss p0.8 −40 °C, attempt 3
     - 2.009/11.420
     - 1.691/9.438
   * - ss p0.8 125 °C, attempt 3
     - 1.546/10.691
     - 1.296/8.794

At ss with passives 0.8 no run before the fix gives the gains. Kp and Ki
at tt, ss and ff move by at most 1.9 % from before, so the loop needs no
change. Kp for N = 8 at −40 °C stays above the plan's 1.25 GHz/V (1.27 to
1.29 GHz/V), as it was before. At ff with passives 1.2, Ki for N = 8 at 125 °C stays
near 5.06 GHz/V, below the plan's 5.25 GHz/V, as before.

The following table gives the bias bench (schematic). The start time is the
worse of −40 and 125 °C, and the mismatch rows are three sigma over the 40
fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner, design
     - bias_start (ns)
     - Output pair current (µA)
     - vmid offset (mV)
     - Step dip (mV)
   * - tt, attempt 3
     - 32.5
     - 16.6
     - 10.7
     - 9.7
   * - ss, before
     -
     - 14.3
     - 13.2
     - 13.4
   * - ss, attempt 3
     - 27.0
     - 14.4
     - 11.6
     - 13.9
   * - ff, attempt 3
     - 13.3
     - 23.1
     - 10.5
     - 10.3

The output pair current has its row at tt only (at most 21 µA), and the
other rows are met at the three corners.

A supply step of 20 mV, up at 400 ns and down at 700 ns, after a 10 ns
supply ramp (bias cell alone, unit mirror read-out at 0.3 V, schematic)
settled force to within 2 % of its peak excursion in 23 to 39 ns, with an
overshoot under 1.3 % of the peak, at tt, ss and ff at −40 and 125 °C.

Every band now drifts down with temperature at every corner, because the
ring's frequency per current falls about 8 % from −40 to 125 °C and the
current no longer rises to hide it. The base-current mirrors of the
oscillator still add about 4 % at ff with passives 1.2. A ptail diode and
Nyt at a higher density, with Ntc and Napt resized to match, would leave
room for the cascode of attempt 2 at 125 °C, but the drift would then fall
by that much more.

Not kept yet
------------
The two-stage reference was merged and then taken out again before the
sign-off run. In the sign-off run on commit 9574a5a, with it, the model
bench at ss stopped on its drift-band check: drift_n16_up, started at
−40 °C, locked in band 8 with vint 4.6 mV above the upper search tap, where
the fit's search rule gives band 9, and the start lay outside the tap
resolution (2.08 mV) that triggers a rerun on the other band's slopes. The
same bench passed at ss without the new reference. The drift margin at ff
with passives 1.2 stays listed in signoff/pending until the model bench
runs its drift runs on the slopes of the band that the logic locks in,
wherever that lies.
