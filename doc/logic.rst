===========================
Tarvik control logic
===========================

1. Design
=========

``tarvik_ctrl`` in rtl/ picks the oscillator band at start-up, declares lock,
watches for a loss of lock and holds the register block. It runs on the
rising edge of the 312.5 MHz reference, and its reset is asynchronous and
active low. The divided clock is the one asynchronous input, and it passes a
two-flop synchroniser clocked on the falling reference edge. The comparator
outputs are latched by the reference in the analog core and settle within
0.5 ns, so they are sampled directly on the next rising edge. Every output to
the analog core comes from a flop.

The design has four modules, one to a file: ``tarvik_ctrl`` (top level),
``tarvik_ctrl_regs`` (registers and pump codes), ``tarvik_ctrl_seq`` (start-up
sequencer, band search and both lock detectors) and ``tarvik_ctrl_sync``.

The following table gives the ports of ``tarvik_ctrl``.

.. list-table::
   :header-rows: 1
   :widths: 16 12 50

   * - Port
     - Direction
     - Function
   * - clk_i
     - input
     - Reference clock
   * - rst_ni
     - input
     - Asynchronous reset, active low
   * - addr_i[3:0], wdata_i[7:0], write_i
     - input
     - Register port, sampled on the rising edge
   * - rdata_o[7:0]
     - output
     - Register selected by addr_i in the previous cycle
   * - fb_i
     - input
     - Divided clock
   * - above_i, below_i
     - input
     - comp_high (vint above the upper tap) and comp_low (vint below the lower tap)
   * - band_o[3:0], ratio_o[1:0]
     - output
     - Oscillator band and ratio code (0 to 3 for N = 8, 10, 12, 16)
   * - pcode_o[2:0], icode_o[2:0]
     - output
     - Proportional and integral pump codes
   * - preset_o, wide_o, settle_o
     - output
     - vint tied to vmid, lock window selected, bias filter bypassed

2. Registers
============

The register map is given in the datasheet, section 5. A flag raised in the
cycle of its clearing write stays raised. Addresses 7 to 15 read 0.

3. Sequence
===========

A write that sets enable holds settle (and preset) for 160 reference cycles
(0.51 µs). The search then starts at band 8 with the search window. Each
band starts with preset held for 8 cycles (25.6 ns), which brings vint to
vmid, and the comparator and lock counts start from zero when it ends.

Each comparator has a hold count, which rises by one in a cycle with the
comparator high and falls by one in a cycle with it low, never below zero.
Both hold counts clear at every step and preset. When comp_high's count
reaches the hold count of the window register the band steps up (the ring
is too slow), and when comp_low's does it steps down. A comparator that is
high in most cycles at a tap therefore still steps the band, while one that
toggles every cycle never does. The step rule stays armed until lock.

Lock counts reference cycles with the divided clock sampled high. A low
sample clears the count at once. A comparator clears it only while its hold
count is 8 or more, so that a comparator high one cycle in eight, or
toggling at a tap, holds off neither lock nor search_failed. A full count of
64 is declared on the first cycle with both hold counts at zero, so that
vint crossing a tap in the last cycles of the count still steps the band. At
lock the band freezes and the lock window is selected.

A band that neither steps nor locks within 1024 cycles (3.28 µs) of the end
of its preset is preset again, and the dwell counts as a step toward the
limit of 24. Every search therefore ends in lock or search_failed, at the
latest about 79 µs after it starts. The dwell is longer than the largest hold
count (255 cycles) plus vint's travel across the search window, about 210
cycles at the lowest integral current (3 µA into 9 pF, pumping half the
time). It is also three times the acquisition and lock count that the lock
time budget allows in the last band (0.8 µs and 0.2 µs, about 320 cycles).

While locked, either comparator's count reaching the hold count raises
lost_lock. With auto_recover set the search runs again from the frozen band,
otherwise the logic waits with the lock window selected until restart is
written. search_failed is raised in place of a step or a dwell's preset when
the search must step past band 0 or 15 or when the step would be the 24th
since the search started, and, under override, when a comparator reaches
the hold count before lock. A write of restart or of the ratio starts a new
search at band 8 without the settle time. A write to the band register with
override set starts one in the written band, from any state after settle,
so that a band written while locked is preset and searched like any other.
Clearing enable returns to idle, where preset is held.

The following table gives the fixed counts.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14

   * - Count
     - Cycles
     - Time
   * - Settle after enable
     - 160
     - 512 ns
   * - Preset after each step
     - 8
     - 25.6 ns
   * - Lock count
     - 64
     - 205 ns
   * - Hold count (window register at reset)
     - 16
     - 51.2 ns
   * - Comparator count that clears the lock count
     - 8
     - 25.6 ns
   * - Dwell in one band before it is preset again
     - 1024
     - 3.28 µs
   * - Steps and dwells up to search_failed
     - 24
     -

4. Co-simulation harness
========================

The harness in model/cosim/ runs the logic inside ngspice through d_cosim.
``tarvik_cosim`` wraps ``tarvik_ctrl`` with one input vector
(rst_n, ref, fb, above, below) and one output vector (band, ratio, pump
codes, preset, wide, settle and five status bits), and calls the C bring-up
code in bringup.c once a reference cycle through DPI-C. ``make build``
compiles it with Verilator and links it with its own d_cosim shim into
build/cosim/tarvik_cosim.so. The shim passes the instance's sim_args to the
bring-up code, which vlnggen's shim does not, and starts rst_n high so that
a reset held from time zero still reaches the flops. ngspice lowercases the
deck, the d_cosim path with it, so every deck names the library as
``./tarvik_cosim.so``, a link that the bench places in each run folder, and a
clone whose path has capitals still loads it.

The bring-up code reads the registers and checks their reset values, writes
the ratio and enable, waits for lock, changes the ratio if asked, and then
watches lost_lock. On a loss of lock it clears the flag and, with
auto_recover clear, writes restart. A failed search or a lock that takes
longer than its time-out ends the run as failed. Every step is printed in
the ngspice log as a ``tarvik_bringup`` line with its time, result and band,
and a summary follows when the circuit is removed. The scenario is chosen by
sim_args, each a ``+name=number`` pair (ratio, change, auto_recover,
override, hold, timeout_us).

5. Verification
===============

The logic is clean under ``verilator --lint-only -Wall`` and reads in Yosys
through read_slang (``make lint``). Two Icarus testbenches run on the RTL.
benches/logic_reset_tb.sv holds every input unknown through reset and counts
the output bits still unknown after it (logic_reset row), and
tests/cases/ctrl_registers_tb.sv checks the register map, the pump codes, the
settle time, lock, loss of lock, both step directions, the restart by a ratio
write and a failed override. It also drives the comparators with patterns at
the default hold count of 16. comp_high high for 10 cycles and low for 1 must
step the band during the search, and comp_low high for 15 and low for 1 must
raise lost_lock while locked. comp_high high 1 cycle in 8 or every other
cycle must let the loop lock, and 7 cycles in 8 must step. A band written
under override while locked must be preset and searched, and lock again. A
search of 900 cycles without lock must not be preset again, and a band that
neither steps nor locks must be preset again 23 times and then fail.

The logic bench (benches/logic.py) closes the loop around the behavioural
model of model/deck.py at the architecture's nominal values, with the logic
through d_cosim. Each case moves the band plan, the divided clock's high share
or the load on vint, and checks its own outcome against the band that a
search over the same plan must reach. The following table gives the cases.

.. list-table::
   :header-rows: 1
   :widths: 16 40 30

   * - Case
     - Set-up
     - Expected outcome
   * - lock_n16
     - power-up at N = 16
     - lock in band 8 within 5 µs
   * - lock_n8
     - power-up at N = 8
     - lock in band 2 within 5 µs
   * - ratio_change
     - N = 16 locked, then N = 8
     - lock again in band 2
   * - lost_auto
     - temperature input to 125 °C at 1.4 µs at −0.2 %/°C (ring 20 % slow), auto_recover set
     - lost_lock once, lock in band 11
   * - lost_manual
     - as lost_auto, auto_recover clear
     - lost_lock once, restart, lock in band 11
   * - off_top
     - every band 3 GHz low
     - search_failed in band 15, bands rising one by one
   * - off_bottom
     - every band 3.5 GHz high
     - search_failed in band 0, bands falling one by one
   * - override
     - override to band 0
     - search_failed, band held at 0
   * - gap
     - bands 1 GHz apart, target between 8 and 9
     - search_failed within 6 µs, bands alternating
   * - toggle
     - target on the upper tap, 30 mV triangle on vint
     - lock in band 8 with comp_high toggling in the lock count
   * - beyond_window
     - target 3 mV beyond band 8's window
     - lock in band 9
   * - high60_lag
     - fb high 60 %, fb lagging by 100 ps
     - lock in band 8, static error +100 ± 30 ps
   * - high60_lead
     - fb high 60 %, fb leading by 100 ps
     - lock in band 8, static error −100 ± 30 ps
   * - high_1in8
     - vint lifted 60 mV for 1 cycle in 8, mean 22.5 mV below band 8's upper tap
     - lock in band 8, because the hold count never reaches 8
   * - high_1in2
     - vint lifted 60 mV every other cycle, mean 1 mV below the tap
     - lock in band 8, because the hold count never reaches 8
   * - high_7in8
     - vint lifted 60 mV for 7 cycles in 8, mean 22.5 mV above the tap
     - step to band 9 before lock, because the hold count rises by 6 every
       8 cycles and reaches 16, then lock in band 9

Every locked case also requires the phase to move by less than 0.02 of a
reference cycle over the last 100 ns. The static phase error comes from a
leak on vint sized so that the integral pump makes up the charge in 100 ps.

In the three pattern cases, pulses of charge into Cint half a cycle from the
rising reference edges lift vint, so the comparators read flat levels, and
the tap lies half way between the two levels once vint has settled, at least
29 mV from each. The first
decision of the search (lock, or the first preset after the search starts)
must be a lock when comp_high is high in at most half the cycles and a step
otherwise. comp_high's high share must be within 0.1 of the pattern's over
the 64 cycles before a lock or the 16 before a step. The phase of these
cases is read once a pattern period in the drift check, because the pattern
modulates it.

The bench counts one more failure unless at least one case whose band plan
leaves nothing to lock to ends in search_failed.
