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
vmid, and the comparator and lock counts start from zero when it ends. When
comp_high has held for the hold count the band steps up (the ring is too
slow), and when comp_low has it steps down. The step rule stays armed until
lock.

Lock counts reference cycles with the divided clock sampled high. A low
sample clears the count at once. A comparator clears it only once it has
held for 8 consecutive cycles, so that a comparator toggling at a tap holds
off neither lock nor search_failed. A full count of 64 is declared on the
first cycle with both comparators low, so that vint crossing a tap in the
last cycles of the count still steps the band. At lock the band freezes and
the lock window is selected.

While locked, either comparator holding for the hold count raises lost_lock.
With auto_recover set the search runs again from the frozen band, otherwise
the logic waits with the lock window selected until restart is written.
search_failed is raised in place of a step when the search must step past
band 0 or 15 or when the step would be the 24th since the search started, and,
under override, when a comparator holds for the hold count before lock. A write of restart or of the ratio starts a new
search at band 8 without the settle time. Clearing enable returns to idle,
where preset is held.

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
   * - Comparator hold that clears the lock count
     - 8
     - 25.6 ns
   * - Step requests up to search_failed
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
a reset held from time zero still reaches the flops.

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
write and a failed override.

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

Every locked case also requires the phase to move by less than 0.02 of a
reference cycle over the last 100 ns. The static phase error comes from a
leak on vint sized so that the integral pump makes up the charge in 100 ps.
