====================================================
Comparator patterns of the logic bench started late
====================================================

Cause
=====

The first comparator-pattern cases lifted vint by 24 mV. In the cases meant
to lock with comp_high high 1 cycle in 8 and every other cycle, comp_high
was high for only 0.08 and 0.28 of the lock count's 64 cycles, against 0.125
and 0.5. vint was still rising towards its final value in the first part of
the count, and the upper level passed the tap only 12 mV before vint
settled.

Fix
===

The step was raised to 60 mV, with the tap half way between the two levels
once vint has settled. The shares became 0.13 and 0.47, and each pattern case
now checks its share over the cycles before its first decision. The phase
modulation that the larger step brings is kept out of the drift check by
reading the phase once a pattern period.
