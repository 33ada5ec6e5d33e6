=========================================
Comparator offset from the latch devices
=========================================

Cause
=====

The first comp_high and comp_low paralleled only their input pairs (16
devices a side). The cross-coupled pair had 4 devices a side and the
regenerative loads 2, each device carrying its own 10 mV sigma threshold
offset. The share of a group's offset that reaches the input was measured
by shifting every device of one side of the group by 10 mV in the
comparator bench's mismatch search deck, with no other mismatch (tt, lock
window taps, schematic). For comp_high and comp_low in turn it was 1.00 and
1.00 for the input pair, 0.36 and 0.49 for the cross-coupled pair and 0.05
and 0.14 for the loads. Every other device gave 0.025 or less. From these
shares and the device counts, the offset sigma is 4.4 mV for comp_high and
5.1 mV for comp_low, so the latch adds about as much as the input pair.

The comparator bench's mismatch search over the 40 fixed seeds (tt, lock
window taps, first sizes, run outside signoff with the bench's own
functions) gave a trip sigma of 3.98 mV and a mean of -1.68 mV for
comp_high, 13.6 mV at three sigma, and 5.46 mV and 0.23 mV for comp_low,
16.6 mV at three sigma, against the 15 mV limit.

Attempts
========

1. With 24 input devices and 12 cross-coupled devices a side, the loads
   were paralleled to 6 a side. Their share in comp_low rose from 0.14 to
   0.34, close to in proportion to their count, so their offset at the
   input grew. The loads were kept at 2 a side.

2. A cross-coupled pair of 16 a side, with 32 input devices and the first
   tails, raised its own share in comp_low to 0.73 and the loads' share to
   0.28, since the wider latch fires earlier. The estimate was no better
   than for the first sizes.

3. With 24 input, 12 cross-coupled and 2 load devices a side and both tails
   at 8 fins, the comparator bench at tt gave 14.0 mV for comp_low
   (sigma 4.06 mV). With 32 input and 8 cross-coupled devices a side it
   gave 14.1 mV at tt and 15.6 mV at ss (comp_low, sigma 4.33 mV, mean
   2.62 mV). At tt the input devices alone gave comp_low a sigma of
   2.87 mV over the seeds, against 2.5 mV from their count, and every other
   device alone 2.09 mV against 1.87 mV, so the fixed seeds read
   comp_low's offset 10 to 15 % above the estimate.

4. In the same runs one die (seed 134, tt, mismatch on every device but the
   input pairs) failed gmin and source stepping from scratch, and its
   transient operating point took 172 s of CPU against about 3 s a seed.

Fix
===

comp_high has 32 input devices a side, 8 cross-coupled and 2 loads, with an
8-fin tail. comp_low, whose PMOS pair sees the larger gate drive at the lock
tap, has 40 input devices a side, 8 cross-coupled and 2 loads, with a 4-fin
tail. The smaller tails let the input pair integrate longer before the
latch fires. In comp_low with 32 input devices, the 4-fin tail lowered the
cross-coupled pair's shares from 0.34 and 0.33 (8 fins) to 0.28 and 0.26,
and the loads' from 0.09 to 0.07. The shared reference clock still sees
the 3 fins of each comparator's first clock inverter.

Every die of the mismatch search now starts from the state of the first
die's supply ramp, and a die that stops with "Timestep too small" at a
50 ps maximum step is run once more at 20 ps.

With the final sizes the shares at tt and the lock taps are 0.28 for
comp_high's cross-coupled pair and 0.03 for its loads, and 0.25 and 0.06
for comp_low's, so the counts give an offset sigma of 2.9 mV for comp_high
and 2.6 mV for comp_low. The comparator bench (signoff sim, schematic, lock
window taps, 40 seeds) then gives the following figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - comp_high sigma, three sigma (mV)
     - comp_low sigma, three sigma (mV)
     - Nominal trip (mV)
     - Decision (ps)
   * - tt
     - 2.96, 10.46
     - 2.24, 8.82
     - 2.61
     - 99.9
   * - ss
     - 3.33, 11.15
     - 2.55, 9.44
     - 1.31
     - 128.5
   * - ff
     - 2.79, 10.43
     - 2.12, 9.09
     - 2.65
     - 71.3
