Frozen-band drift at ff with passives at 1.2
============================================

Cause
-----
At ff with res_scale and cap_scale at 1.2, vco_range on 3f4083b gave a drift
margin of 9.56 mV at −40 °C against the row drift_margin_mv (at least
15 mV). Band 11 drifted +0.340 GHz and band 12 +0.356 GHz from −40 to
125 °C (schematic), against the plan's 0.2 GHz budget for a frozen band.
At tt, ss and ff with nominal passives the row was met.

The ring's control current is not flat over temperature, although the
reference is 0.25 vdd over a resistor. Block runs of the bias and vco cells
alone (operating point and an 8 ns transient, band 12, vint at 0.5 vdd,
vprop at vmid, schematic) gave the following currents at ff.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - p1.2, −40 °C
     - p1.2, 125 °C
     - p1.0, −40 °C
     - p1.0, 125 °C
   * - Reference node force (V), quart at 0.1838 V
     - 0.1856
     - 0.2018
     - 0.1849
     - 0.1947
   * - Reference unit Nu1 (µA)
     - 9.01
     - 10.15
     - 10.73
     - 11.60
   * - Band unit (µA)
     - 8.94
     - 10.13
     - 10.57
     - 11.49
   * - Base source Nyt (µA)
     - 58.2
     - 69.5
     - 68.4
     - 78.3
   * - Base copy Nyc1 into pctl (µA)
     - 59.4
     - 72.9
     - 69.4
     - 81.9
   * - pctl diode (µA)
     - 166.3
     - 193.9
     - 195.9
     - 219.1
   * - Ring frequency (GHz)
     - 5.060
     - 5.413
     - 5.892
     - 6.084
   * - Frequency over pctl current (GHz/mA)
     - 30.43
     - 27.92
     - 30.09
     - 27.77

Three terms raise the current from −40 to 125 °C. The reference amplifier's
systematic offset grows from 1.9 to 18.1 mV at passives 1.2 (1.2 to 11.0 mV
at nominal passives), which adds 8.7 % (5.3 %) to the reference. The copy of
the forcing device into nref adds 3.6 %, because their drains sit at
different voltages. The base current gains another 6 to 9 % over the units,
because the ptail diode's Vsd falls from 0.29 to 0.21 V while Nyt works at
vdd − vmid, and pctl rises by 37 mV against the xb sink's drain at vmid.
The pctl current rises 16.6 % at passives 1.2 and 11.9 % at nominal
passives. Over the same range the starving devices' threshold falls from
0.299 to 0.230 V (pmos) and from 0.297 to 0.284 V (nmos), and the ring's
frequency per current falls 8.3 % and 7.7 %, so the frequency rises 7.0 %
and 3.2 %. The drift therefore follows the frequency (0.16 GHz at band 0 to
0.40 GHz at band 15 at passives 1.2), and high R worsens it mainly through
the amplifier's offset (18.1 against 11.0 mV at 125 °C). The same fall of
frequency per current appears in the gains, as Ki and Kp at N = 8 fall by 8
and 12 % from −40 to 125 °C at ff with passives 1.2.

Attempts, not kept
------------------
A temperature trim was tried on pctl. A stack of nmos_lvt devices with
their gates at vdd sinks a current that falls with temperature, because the
gates sit well above the zero-temperature point, and a pmos_lvt copy of
ptail returns about the same current at 27 °C, so the band plan moves
little at tt. Two sizes were run.

- Attempt 1 stacked two one-fin devices (21 µA at tt and 27 °C, 32 to 28 µA
  from −40 to 125 °C at ff with passives 1.2) against two units (16 fins).
  In the block runs at ff with passives 1.2 the pctl current then rose
  11.5 % and band 12's frequency 2.7 % over the range.
- Attempt 2 stacks four one-fin devices (12 µA at tt and 27 °C, 17.7 to
  15.3 µA at ff with passives 1.2) against one unit (8 fins). The pctl
  current rises 13.6 % and band 12's frequency 4.5 % in the same block
  runs. This size was preferred, because attempt 1 left only 16.2 mV of drift
  margin at ss with passives 0.8.

The following table gives vco_range's figures (schematic, worse of the runs
at −40 and 125 °C for the margin, the run at −40 °C for the drift). The runs
before were made on 3f4083b, except ss with passives 0.8, which is taken from
the crossings table on c1109ad (the oscillator and bias cells are the same).
Attempt 2 was made on a branch (commit 41f89f3).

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
     - +0.340
     - +0.356
     - 9.56
     - 50.5
     - 1.74, 6.08
     - 0.978 to 1.061
   * - ff p1.2, attempt 1
     - +0.131
     - +0.147
     - 55.8
     - 50.3
     - 2.02, 6.40
     - 0.970 to 1.066
   * - ff p1.2, attempt 2
     - +0.221
     - +0.234
     - 33.0
     - 50.4
     - 1.90, 6.28
     - 0.962 to 1.058
   * - ss p0.8, before
     -
     -
     - 25.7
     - 60.6
     - 2.29, 7.62
     - 0.890 to 1.089
   * - ss p0.8, attempt 1
     - −0.638
     - −0.676
     - 16.2
     - 60.7
     - 2.14, 7.44
     - 0.896 to 1.089
   * - ss p0.8, attempt 2
     - −0.642
     - −0.685
     - 21.5
     - 60.7
     - 2.25, 7.54
     - 0.893 to 1.090
   * - tt, before
     - −0.089
     - −0.098
     - 70.3
     - 56.5
     - 1.95, 7.35
     - 0.936 to 1.067
   * - tt, attempt 1
     - −0.205
     - −0.215
     - 52.2
     - 56.6
     - 2.10, 7.27
     - 0.946 to 1.075
   * - tt, attempt 2
     - −0.160
     - −0.168
     - 60.0
     - 56.3
     - 2.06, 7.33
     - 0.950 to 1.074
   * - ss, before
     - −0.166
     - −0.179
     - 50.7
     - 58.8
     - 1.72, 6.41
     - 0.934 to 1.072
   * - ss, attempt 1
     - −0.241
     - −0.252
     - 36.8
     - 58.8
     - 1.84, 6.34
     - 0.931 to 1.069
   * - ss, attempt 2
     - −0.213
     - −0.222
     - 41.9
     - 58.8
     - 1.83, 6.38
     - 0.923 to 1.073
   * - ff, before
     - −0.002
     - −0.001
     - 76.0
     - 54.4
     - 2.25, 8.32
     - 0.945 to 1.074
   * - ff, attempt 1
     - −0.139
     - −0.147
     - 65.3
     - 54.3
     - 2.37, 8.23
     - 0.913 to 1.076
   * - ff, attempt 2
     - −0.076
     - −0.092
     - 74.6
     - 54.7
     - 2.32, 8.30
     - 0.948 to 1.083

The crossings table gives no per-band drift. The overlap is the lower of the
two runs, fmin the higher and fmax the lower. With attempt 2 band 12's drift
moves by −0.04 to −0.12 GHz at tt, ss, ff and ff with passives 1.2, so the
drift at tt and ss is more negative than before, and at ss with passives 0.8 it stays near −0.68 GHz
with either size. Its current depends on the device corner and on vdd,
which the units' current does not, so the bands move up at ff (fmin
2.32 GHz at −40 °C against the 2.5 GHz limit) and down at ss.

The following table gives Kp and Ki (GHz/V) from vco_range's ring_gains at
each ratio's operating point, before and with attempt 2, in the form
Kp/Ki.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner, design
     - N = 8
     - N = 10
     - N = 12
     - N = 16
   * - tt −40 °C, before
     - 1.273/7.960
     - 1.235/7.733
     - 1.213/7.507
     - 1.140/7.009
   * - tt −40 °C, attempt 2
     - 1.258/7.824
     - 1.222/7.629
     - 1.194/7.399
     - 1.125/6.946
   * - tt 125 °C, before
     - 1.077/7.356
     - 1.071/7.250
     - 1.050/7.082
     - 0.988/6.617
   * - tt 125 °C, attempt 2
     - 1.062/7.249
     - 1.056/7.141
     - 1.036/6.984
     - 0.975/6.527
   * - ss −40 °C, before
     - 1.292/7.659
     - 1.235/7.330
     - 1.184/7.003
     - 1.085/6.354
   * - ss −40 °C, attempt 2
     - 1.275/7.554
     - 1.222/7.233
     - 1.168/6.909
     - 1.072/6.299
   * - ss 125 °C, before
     - 1.041/7.238
     - 1.016/7.017
     - 0.977/6.701
     - 0.876/5.975
   * - ss 125 °C, attempt 2
     - 1.026/7.140
     - 1.003/6.925
     - 0.964/6.613
     - 0.865/5.898
   * - ff −40 °C, before
     - 1.298/8.169
     - 1.288/8.058
     - 1.267/7.878
     - 1.216/7.537
   * - ff −40 °C, attempt 2
     - 1.272/8.056
     - 1.270/7.916
     - 1.259/7.772
     - 1.204/7.434
   * - ff 125 °C, before
     - 1.121/7.513
     - 1.145/7.495
     - 1.137/7.397
     - 1.091/7.124
   * - ff 125 °C, attempt 2
     - 1.121/7.396
     - 1.107/7.377
     - 1.121/7.287
     - 1.076/7.023

Ki is 0.9 to 1.8 % lower and Kp up to 3.3 % lower. Kp for N = 8 at −40 °C
was already above the plan's 1.25 GHz/V at tt, ss and ff (1.27 to
1.30 GHz/V) and stays above it (1.26 to 1.28 GHz/V). At ff with passives
1.2, Ki for N = 8 is 5.50 and 5.07 GHz/V at −40 and 125 °C before and 5.42
and 5.02 GHz/V with attempt 2, below the plan's 5.25 GHz/V at 125 °C in
both.

Neither trim is kept. Each adds a current that depends on vdd to the
ring's control and leaves the bias chain's errors in place. The fix at the
cause, a two-stage reference amplifier and cascoded copies into nref, is in
doc/failures/bias-reference-temperature-error.rst.
