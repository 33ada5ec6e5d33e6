=================================================================
Search held in one band by a comparator low one cycle in eleven
=================================================================

Cause
=====

With the hold count at 16, comp_high high for 10 reference cycles and low
for 1, repeated, left the search in band 8 with no step, no lock and no flag
after 5000 cycles. The comparator's count was a run of consecutive high
samples, which restarted from zero at every low sample and never reached 16,
and every run of 8 cleared the lock count. The same pattern on comp_low
while locked (15 high, 1 low) never raised lost_lock, with vint outside the
lock window 94 % of the time. Nothing bounded the time in one band, so a
search could end in neither lock nor search_failed.

Fix
===

Each comparator's hold count rises on a high sample and falls by one on a
low sample, never below zero, and clears at every step and preset. A
comparator clears the lock count only while its count is 8 or more, so one
that is high one cycle in eight or toggles still lets the loop lock. A band
that neither steps nor locks within 1024 cycles is preset again, and the
dwell counts toward the limit of 24 steps. The register testbench drives
both patterns, a band with no decision and the lock cases, and fails on the
earlier sequencer in each of them.
