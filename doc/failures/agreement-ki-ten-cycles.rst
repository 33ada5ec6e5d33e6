===========================================
Ring gains fitted to the ten-cycle run at tt
===========================================

Cause
=====

agreement_peak and agreement_settling compare the closed form at the loop
bench's Kp and Ki with the closed form at the gains fitted to the ten-cycle
transistor run. In the loop bench run at tt on commit 6815b70 (band 8, Kp
1.088 GHz/V, Ki 6.806 GHz/V from the range deck's stepped windows) the fit
of the per-cycle loop to the five cycles after the advance gave Kp 1.012
GHz/V (-7.0 %) and Ki 11.185 GHz/V (+64.3 %) with an rms residual of
0.019 ps. The closed form overshoots 44.42 ps at the bench's gains and
69.64 ps at the fitted ones, and settles in 396.9 and 231.9 ns, so the rows
read 36.2 % and 71.2 % against their 20 %. agreement_cycles, the model's
run against the same record, read 0.68 %.

The five cycles do not hold Ki. With Kp fitted again, 10 % more Ki moves
the fitted record by 0.021 ps rms, about the fit's own residual, while the
bench's gains leave 0.086 ps and Kp fitted alone at the bench's Ki
(1.079 GHz/V) leaves 0.086 ps as well. The transistor run corrects 0.1 ps
less than the per-cycle loop in the first cycle after the advance and
catches up by the fifth. A fit of Kp and Ki alone can follow that only with
a larger Ki. The filter is not the cause. In the same record vprop - vmid
jumps by 4.29 mV at the advanced edge (the per-cycle loop has 4.25 mV) and
decays with 4.48 ns (R·Cp is 4.47 ns).

The ring's own response was read from its periods in the same record
(a scratch reduction, not committed). With the 16-period pattern of the
divider's load taken out from the cycles before the advance, the
frequency of each ring period against the mean vprop - vmid and vint -
vmid over the period fits Kp 0.982 and Ki 11.29 GHz/V with vprop taken as
it is, the same as the cycle fit. With vprop through a first-order lag of
100 ps the residual falls from 344 to 206 kHz and the fit gives Kp 1.041
and Ki 8.54 GHz/V. A per-cycle loop whose ring follows vprop through a lag
of 300 ps fits the five cycles with the bench's Ki and Kp 1.100 GHz/V as
closely as the two-gain fit does (0.019 ps). The ring therefore follows
vprop with a delay of roughly 0.1 to 0.3 ns that neither the behavioural
ring nor the per-cycle loop holds, and ten cycles read that delay as Ki.

The whole transistor run at tt from the 0.1 Tref step (640 ns, the same
operating point, read with ``python3 -m benches.loop --whole tt --read``)
settles on -2.36 ps and overshoots it by 44.07 ps, settling in 390.4 ns.
The closed form at the bench's gains gives 44.42 ps and 396.9 ns (0.8 and
1.7 %), and at the fitted gains 69.64 ps and 231.9 ns (58.0 and 40.6 %).
The behavioural model's step from the same frequency and vprop gives
40.83 ps and 384.0 ns (7.3 and 1.6 %). The miss of the two rows is
therefore the fit's, not the model's.

Status
======

Not fixed. The rows and their limits stay as they are. A lag of the
ring's proportional input in the behavioural ring and in the per-cycle
loop, fitted with Kp and Ki, or a longer transistor record after the
advance would let the fit tell the delay from Ki.
