=========================
Overshoot agreement at ss
=========================

Cause
=====

At ss the settling run overshot by 31.95 ps after the 0.1 Tref lead and the
model at the same operating point (band 10, 4.9473 GHz at vmid, Kp 0.871
GHz/V, Ki 5.670 GHz/V) by 40.18 ps, a difference of 25.7 % against the 20 %
of agreement_peak. At tt the two differed by 12.5 % and at ff by 6.8 %, the
model always overshooting more.

The two runs did not start from the same state. The settling run sets vint
to vdd/2 plus (5 GHz - f_mid)/Ki and vprop to vdd/2, but its ring reads both
against the vmid of the transistor bias block. With both pumps idle at
code 7, that vmid lies 0.349 mV above vdd/2 at ss (0.218 mV at tt, 0.178 mV
at ff). The ring of the settling run therefore starts 1.98 MHz below 5 GHz, and the loop
meets a frequency step on top of the phase step. The integral path wins the
frequency back with extra up charge (vint ends 0.41 mV above its start), and
that charge is missing from the overshoot. The model's vmid was vdd/2, so its
ring started on 5 GHz. The offsets rank ss, tt, ff, as the misses did.

Attempts
========

1. The figures were computed again from the settling run's record with the
   loop bench's own agreement functions, because the bench had stopped at ss
   before its ten-cycle run. They gave 25.7 % for the overshoot and 0.0 %
   for the settling time. The settling run ends with a static error of
   -1.81 ps, on the overshoot's side, so the offset does not explain the
   difference.

2. The settling run (ss record) and the model's step run were compared cycle
   by cycle: the charge of each pump in each cycle, from vint - vmid and from
   vprop - vmid with the filter's own R and Cp, against the pulse width times
   the pump current at vdd/2 (python -m benches.loop_agreement --loop-run
   prints them with --charges). During the 16 cycles of long up pulses the
   integral pump gave 1.00 to 1.03 of that charge in the settling run and
   1.00 in the model, the proportional pump 0.97 against 0.98 to 0.99. Pump
   currents, pulse charge, detector delays and net capacitances therefore
   agree within 3 %, not 25 %. The ring's input vint - vmid did not: it was
   9.110 mV in the settling run and 9.459 mV in the model from the first
   cycle on. Model runs started 0.349 mV lower on vint and vprop (0.218 mV
   at tt, 0.178 mV at ff) overshot by 32.45 ps at ss, 37.33 ps at tt and
   43.32 ps at ff, against 31.95, 37.04 and 43.30 ps in the settling runs
   (1.6, 0.8 and 0.05 %).

3. The model now holds the bias block's vmid, measured at the corner in the
   model's blocks run with both pumps idle. Taken with the window taps at
   code 0, it read 0.332898 V at ss, 49 uV above the settling run's, and the
   overshoot differed by 2.2 %. The steering switches of the proportional
   pump return its idle currents to vmid, and at code 7 the down sink takes
   1.46 uA more than the up source gives, against 0.04 uA at code 0. vmid is
   therefore read at every code, and at code 7 it is 0.332848 V at ss (the
   settling run holds 0.332849 V). The model's step
   run starts from the vint and vprop - vmid of the settling run's first
   record line. With the loop bench's records of tt, ss and ff and the
   model's side run again (python -m benches.loop_agreement --loop-run), the
   figures are:

   ======  ==============  ==================  =================
   Corner  Overshoot (%)   Settling time (%)   Ten cycles (%)
   ======  ==============  ==================  =================
   tt      0.9             2.5                 4.6
   ss      1.6             2.2                 1.0
   ff      0.3             6.7                 1.7
   ======  ==============  ==================  =================

Fix
===

The blocks run reads vmid with both pumps idle at each measured code, and
the agreement model's vmid source takes the level at code 7. The model's
step run starts from the settling run's own vint and vprop - vmid, so both
rings start off 5 GHz by the same amount. The ten-cycle run, which starts in
lock, puts the model's vint and vprop in lock against the measured vmid.

What remains is smaller. During the overshoot the integral pump of the
settling run gives about 5 % more charge per down pulse than the down
current times the pulse width, and the model does not. A run of the
detector and both pumps alone at ss, with vint held at 0.3422 V and vprop
on vmid (python -m benches.pulse_charge --corner ss --vint 0.3422), shows
where it comes from. Each exclusive pulse of 20 to 80 ps carries a fixed
charge beyond the pump current times the fb delay, in the pulse's own
direction. The table gives that excess at code 7.

================  ===================  =======================
fb delay (ps)     Integral pump (aC)   Proportional pump (aC)
================  ===================  =======================
+320 (up)         +0.5                 +20.1
+40 (up)          +5.2                 -7.1
0                 -0.9                 -56.6
-40 (down)        -8.7                 -147.3
-80 (down)        -8.4                 -160.4
================  ===================  =======================

The proportional pump's -56.6 aC at zero delay is its mismatch of 1.46 uA
through the reset pulse, which the model holds too. The rest amounts to
about 1 ps of pulse width on up pulses and 2 ps on down pulses. The extra
down charge fits the model's overshoot being still 0.5 ps larger at ss, but
that was not tested. It is left out of the model, because the overshoot
already agrees within 2 %.

The settling run itself was not changed. Started from the bias block's
vmid, it would be a phase step alone.

In the sign-off run on a clean clone of commit 881b786 the loop bench gave
an overshoot difference of 0.32 % at tt, 1.75 % at ss and 0.38 % at ff, and
a settling-time difference of 0.86, 0.74 and 7.78 %, so agreement_peak and
agreement_settling are met at every corner.
