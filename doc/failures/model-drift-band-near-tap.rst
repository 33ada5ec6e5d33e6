Drift run locked in the band beside a search tap
================================================

Cause
-----
The fit takes the band of each drift run from the search rule alone: from
band 8 towards the target, the search ends in the first band whose search
window holds it. The rule is static and cannot decide a target that lies at
a tap. In the model bench on c8e2e1b at tt with the passives at 0.8, the
start of drift_n16_down at 125 °C lay 0.32 mV under band 7's lower search
tap (0.2940 V), so the fit took band 6 and measured its slopes. The run
locked in band 7. Its lock flag rose at 0.976 µs with vint at 0.29435 V
(1 ns record), still above the tap, because vint approached the tap slowly
from above and the logic's lock count of 64 cycles completed before
comp_low went high. At lock the lock window was selected, and vint settled
at 0.29368 V on band 6's slopes. The bench's check stopped the run, since
the run had run on the slopes of a band it was not locked in.

The comparators of the circuit trip up to 1.5 mV from their taps at this
corner (the comparator bench's search window in the same fit), so neither
band can be ruled out for such a target on the circuit either.

Fix
---
The fit now takes a resolution at each tap from the comparator bench's
search-window run that it already makes for the comparator delay. The
resolution is the larger trip point against its tap plus half of the
bench's widest sample spacing (1.5 mV), because the bench places a trip
at the midpoint of the two samples it falls between. This gives 2.25 mV at
tt with the passives at 0.8, 1.95 mV at tt, 1.99 mV at ss and 2.23 mV at ff.
For each drift start the search rule is applied again with the taps moved
out and in by the resolution. When both searches end in the start's band,
nothing more is done. Otherwise the slopes of the other bands reached are
measured as well. The model bench reads the band each such drift run locked
in. A run that locked in exactly one of the other bands is run again from
the same start on that band's slopes, and the rerun replaces the first run
in every figure. The band check is unchanged. It still fails a run locked
in a band that is neither candidate, a rerun that locks elsewhere than the
band it was run again on, and any mismatch of a start far from a tap.

In the model bench on 282f449 the failing case fitted bands 6 and 7 for
drift_n16_down and ran it again on band 7's slopes. It locked in band 7,
its flag rose at 0.976 µs with vint at 0.29493 V, and vint settled at
0.29426 V. drift_slips and drift_lol were 0 and lock_time_us was 2.582. At
tt, ss and ff no start lay within the resolution of a tap, so no slope run
or drift run was added. At ss at −40 °C, tt with the passives at 1.2 and ss
with the passives at 0.8, one N = 16 start lay within the resolution of a
tap and the other band's slopes were measured, but the run locked in its
fitted band and was not run again.
