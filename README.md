# Tarvik

Tarvik is a clock-generator IP for a system on chip, on ASAP7 low-threshold FinFETs at 0.7 V ±5 % from −40 to 125 °C. It is an integer-N dual-path charge-pump PLL that multiplies a 312.5 MHz reference by 8, 10, 12 or 16 to give 2.5, 3.125, 3.75 or 5.0 GHz. A proportional pump drives the fast input of a five-stage current-starved ring through a small RC, and an integral pump charges a capacitor that sets the ring's slow input. A 4-bit band bank sets the ring's base current, and two reference-clocked comparators on the integral node let the logic pick the band at start-up and flag a loss of lock. The ring, its bands, both control inputs and both pumps take their current from one reference of 0.25 vdd across a resistor, so the ring's frequency goes as 1/(R·C) and holds over temperature.

```
             +-----+  up/upb  +---------+ vprop  +--------------------+
 ref ------->|     |--------->| cp_prop |------->|                    |   +--------+
             | pfd |  dn/dnb  +---------+        |  vco  (5 stages,   |-->| outbuf |--> clkout
       +---->|     |--------->| cp_int  |------->|  prop + int input, |   +--------+
       |     +-----+          +---------+  vint  |  4-bit band bank)  |
       |                           |   |         +--------------------+
       |  fb  +---------+  +------+|   |                   | vco_out
       +------| counter |<-| div2 |<---(---------------------+
              | /4 5 6 8|  +------+|   |
              +---------+          |   +--> comp_high, comp_low (clk = ref)
                  ^ ratio          |               | above, below
  bias: beta multiplier, vdd/R reference, vmid buffer, window ladder
```

## 1. Pins

The analog core is the subcircuit `pll` in circuits/pll.sp. The following table gives its pins.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5 % |
| ref | input | 312.5 MHz reference |
| ratio1, ratio0 | input | divide ratio code: 00, 01, 10, 11 for N = 8, 10, 12, 16 |
| band3 to band0 | input | oscillator band, 0 to 15 |
| pcode2 to pcode0 | input | proportional pump code, Ip = (code + 1) × 6.25 µA |
| icode2 to icode0 | input | integral pump code, Ii = (code + 1) × 0.75 µA |
| preset | input | ties the integral node to vmid |
| settle | input | bypasses the ring's bias filter after enable |
| wide | input | selects the lock window (0.30 to 0.70 vdd) over the search window (0.42 to 0.58 vdd) |
| above, below | output | comparator window on the integral node, clocked by ref |
| clkout | output | 2.5 to 5.0 GHz into four INVx8 inputs and 4 fF |

## 2. Results

The figures below come from one `signoff run signoff/tarvik.toml` on a clean clone of commit 361a7d1 (`bash .ci/run`, schematic netlists, ngspice 45, the kit's BSIM-CMG models, wire_scale 2.0 at every corner). Each gives the worst value over the corners that the row names, and says whether it comes from the schematic or from the model fitted to the schematic. The corners are tt (0.700 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, −40 °C, passives −20 %). The transistor loop figures come from the loop bench in its two-run form (doc/datasheet.rst, section 4). The following table gives the results.

| Row | Limit | Result | Worst at | Bench, source |
|---|---|---|---|---|
| range_low | ≤ 2.5 GHz | 2.250 GHz | ff, 125 °C | vco_range, schematic |
| range_high | ≥ 5.0 GHz | 6.405 GHz | ss, 125 °C | vco_range, schematic |
| band_overlap | ≥ 40 % | 54.4 % | ff, 125 °C | vco_range, schematic |
| drift_margin_mv | ≥ 15 mV | 50.7 mV | ss, −40 °C | vco_range, schematic |
| ki_ratio_min | ≥ 0.75 | 0.934 | ss, 125 °C | vco_range, schematic |
| ki_ratio_max | ≤ 1.25 | 1.074 | ff, 125 °C | vco_range, schematic |
| bias_start | ≤ 200 ns | 41.5 ns | ss, 125 °C | bias, schematic |
| bandwidth_low | ≥ 5 MHz | 7.91 MHz | ss | loopgain, model |
| bandwidth_high | ≤ 16 MHz | 13.76 MHz | ff | loopgain, model |
| phase_margin | ≥ 50° | 62.9° | ff | loopgain, model |
| drift_slips, drift_lol | 0 | 0 | every corner | model, model |
| lock_time | ≤ 5 µs | 3.58 µs | ss, N = 8 | model, phase error within 25 ps |
| bringup | 0 | 0 | every corner | model, model |
| lock_typical | locked | locked | tt | loop, schematic |
| lock_corners | locked | locked at tt, ss, ff | every corner | loop, schematic |
| phase_error | ≤ 25 ps | 1.70 ps | ss | loop (settling run) |
| spur | ≤ −30 dBc | −76.1 dBc | ss (the row's one corner) | loop (transistor run) |
| power | ≤ 20 mW | 0.970 mW | tt (the row's one corner) | loop (transistor run) |
| power_stretch | ≤ 12 mW | 0.970 mW | tt | loop (transistor run) |
| duty (stretch) | 45 to 55 % | 48.8 % | ss | loop (transistor run) |
| agreement_peak | ≤ 20 % | 12.4 % | tt | loop, closed form at the bench's gains against the ring read from the ten-cycle transistor run |
| agreement_settling | ≤ 20 % | 14.4 % | ff | loop, the same comparison |
| agreement_cycles | ≤ 20 % | 1.83 % | ss | loop, model against transistor run |
| logic_failures | 0 | 0 of 16 cases | no corner | logic, model with the logic |
| logic_cases | ≥ 6 | 16 | no corner | logic |
| logic_reset | 0 | 0 | no corner | logic (Icarus reset test) |
| comparator_trip | ≤ 15 mV | 1.48 mV | ff | comparator, schematic |
| comparator_decision | ≤ 0.5 ns | 94 ps | ss | comparator, schematic |
| pfd_reset | ≤ 60 ps | 46.0 ps | ss | pump, schematic |
| pfd_skew | ≤ 3 ps | 1.85 ps | ss | pump, schematic |
| pfd_dead_zone | ≥ 90 % | 106.5 % | ss | pump, schematic |
| preset_time | ≤ 20 ns | 11.1 ns | ss | pump, schematic |
| divider_speed | ≥ 10 GHz | 14 GHz | ss | divider, schematic |
| divider_count, divider_ratio_change | 0 | 0 | every corner | divider, schematic |
| divider_high_time | ≥ 60 % | 74.95 % | ff | divider, schematic |

Since that run the vmid buffer, the comparators, the loop bench's static and spur readings and the mismatch, bias_mismatch and bands benches have changed or been added. Their figures from the sign-off run on a clean clone of cf89ffe are in doc/datasheet.rst, sections 4.2 and 6.2. That run took 11185 s (3.1 hours) of ngspice CPU, fault reruns included, even though its comparator and model benches stopped early on a deck error that was mended in 654d1ff. That is over the budget of 2.6 hours, and signoff/pending lists what is not met. The jitter and flow rows are not built yet. They stand in signoff/pending with their reasons. Both planted faults (the proportional filter capacitor typed as 370 pF, and an inverted search direction) were caught in that run. The register map of tarvik_ctrl is a table in doc/datasheet.rst, section 5.

The following table gives each bench's wall time per run and its ngspice CPU over its runs in that sign-off run (8 cores, every bench and corner started at once, so every figure includes that load). The datasheet, section 8, breaks them down.

| Bench | Runs | Wall per run (s) | ngspice CPU in all (s) |
|---|---|---|---|
| vco_range | 6 | 39 to 52 | 292 |
| bias | 6 | 1 to 3 | 6 |
| comparator | 3 | 8 to 12 | 31 |
| pump | 3 | 35 to 40 | 116 |
| divider | 3 | 41 to 45 | 141 |
| loopgain | 3 | 24 to 31 | 70 |
| model | 3 | 66 to 83 | 208 |
| logic | 1 | 33 | 30 |
| loop | 3 | 332 to 370 | 1283 |
| fault prop_cap_units (loopgain) | 3 | 14 to 16 | 71 |
| fault search_direction (logic) | 1 | 18 | 31 |
| all |  |  | 2279 |

The sign-off took 449 s and the whole of `bash .ci/run` 7 min 57 s, within its 30 minutes. Its ngspice CPU came to 2279 s (0.63 hours), fault reruns included, within the budget of 2.0 hours. The CPU time of a deck on this machine moves with the machine's state by about 30 % (datasheet, section 8).

The plots in doc/plots are generated and committed with their generators: tuning_curves.png by `make plots` (benches/plot_tuning.py, vco_range at tt), lock_transient.png by `make run` (benches/plot_lock.py, the loop bench at tt) and model_lock.png by `python3 -m model.plot_lock` after `make model-step`.

## 3. Set-up

Two commands do all the set-up on a fresh machine. The first installs the packages that the project uses, builds the behavioural ring and the logic's co-simulation library and runs the tests and the whole sign-off (it is what CI runs, and it ends in `make test`). The second runs the main job, the closed transistor loop locking at 5.0 GHz at the typical corner, which prints its figures and writes doc/plots/lock_transient.png.

```
bash .ci/run            # tests: packages, then the test command, make test
make run                # main job: transistor loop at tt, 6 to 18 minutes
```

The test command is `make test`, which builds the behavioural ring and the co-simulation library, runs pytest and runs `signoff run signoff/tarvik.toml` whole.

`make BENCH CORNER=ss` runs one bench at one corner (vco_range, bias, comparator, pump, divider, loop, loopgain, model, logic), `make lint` runs the Verilator lint and the Yosys read of the logic, `make model-step` runs the behavioural loop after a phase step against the loop equations, and `make loop-whole` runs the whole loop on transistors from the phase step at tt and compares the model with it, which takes about an hour of one core (datasheet, section 4.3).

The project needs ngspice 45 with OSDI and XSPICE, OpenVAF, Verilator, Icarus Verilog, Yosys with read_slang, g++, the ASAP7 kit under $PDK_ROOT, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off tool. `signoff run signoff/tarvik.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met yet, which CI prints.

## 4. Contents

The following table gives the layout of the repository.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top level pll.sp |
| benches/ | command benches, one per measurement, run by signoff |
| rtl/ | tarvik_ctrl, the control logic in SystemVerilog, one module a file |
| model/ | behavioural loop (Verilog-A ring, XSPICE detector and pumps, deck builder, fit) and the closed-form loop; model/cosim/ holds the d_cosim harness and the C bring-up code |
| tarvik/ | simulator driver and measurement code |
| tests/ | unit tests of the measurement code, the loop equations and the logic; planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design failure notes and plots |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
