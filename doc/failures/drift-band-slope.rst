Drift run in a band without a fitted slope
==========================================

Cause
-----
The model fit took each ratio's band as the one whose search window holds
the target with vint nearest vmid, and measured the temperature slope of
that band for N = 8 and N = 16. The logic's search starts in band 8 and ends
in the first band whose window holds the target, so the drift runs locked
elsewhere. In the model bench on b8b2f59 at tt the N = 8 runs held vint at
0.3225 V, band 1's vint for 2.5 GHz, while band 0 (0.3685 V) was fitted,
and the fit's bands at 25 C were 0, 2 and 4
for N = 8, 10 and 12 against 1, 3 and 5 from the search. At ss the search
ends in bands 2 and 9 for N = 8 and 16 and the fit took 1 and 10, and at ff
it ends in 7 for N = 16 against 6. Every drift run still passed, because
nothing compared the band it locked in with the band whose slope it ran on.
Neighbouring bands differ in slope (at tt and 125 C, 180 ppm/C for band 0
and 72 ppm/C for band 1, mean over three vint levels of the schematic ring
runs in the fit), and a cold
and a hot start can end in different bands, which one slope per ratio
cannot follow.

Fix
---
The fit now uses the search rule itself, from band 8 in the direction of the
target until a band's window holds it, for the operating points at the
corner's temperature and for each drift run's start. At -40 and 125 C the
corner's curves are moved by the slope of the band guessed for the start,
the rule is applied again, and a band that moves is measured in turn until
the band reached is the one whose slope moved the curves (four rounds at
most, else the fit fails). Each drift run runs on its own band's slopes, and
the model bench fails a drift run whose band after lock is not the band
fitted for it, printing both.
