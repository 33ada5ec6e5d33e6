Reference spur of the loop bench
================================

Cause
-----
loop.spur_dbc was the larger sideband at 5 GHz plus or minus 312.5 MHz in
a Hann-windowed spectrum of the ring's output over the transistor run's
steady cycles. The 0.01 Tref advance falls on reference edge 5, so only
cycles 1 to 4 are steady, and the span held three reference periods
(9.6 ns). The carrier sits off its nominal bin by its own offset, and the
Hann window's leakage from it lands on the sideband bins: an unmodulated
5.00033 GHz clock reads -77.6 dBc, where ss reported -76.8 dBc. The
figure therefore said little about the loop.

Fix
---
A steady run of the whole loop starts from the ten-cycle run's state with
the same first two reference edges and no advance, and runs beside the
ten-cycle run. Its ring edges over reference cycles 1 to 8 are fitted by
the carrier's phase, frequency and a quadratic drift, and by a sine and
cosine at each order 1 to 7 of the reference. A phase modulation beta at
an order moves the edges by beta / (2 pi fc), and each sideband reads
20 log10(beta / 2). On a clean carrier 0.1 % off the target the fit reads
below -100 dBc, and on phase modulations of 1e-2 and 1e-3 rad at the
first and second order it reads each within 0.5 dB of the Bessel ratio.
Five steady cycles ahead of the ten judged ones gave the same window, but
put the bench's wall at tt to 489 s, past its 8 minutes, because they lie
on the bench's longest chain of runs. The steady run reads -75.9 dBc at
ss (``signoff sim signoff/tarvik.toml loop --corner ss`` on commit
5cbfbb8, schematic), -80.7 dBc at tt and -74.1 dBc at ff.
