# ---------------------------------------------------------------------------
# Makefile  Benches, model and sign-off of the Tarvik PLL
# ---------------------------------------------------------------------------

CONFIG  := signoff/tarvik.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := vco_range bias comparator pump divider loop logic loopgain model
RTL     := $(wildcard rtl/*.sv)

.PHONY: run test build pytest signoff model-step plots loop-whole lint crossings wire-sweep $(BENCHES)

# Main job: transistor loop at tt, lock-transient plot
run: build
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m benches.plot_lock build/signoff/tarvik.sim.loop/spec/loop/tt doc/plots/lock_transient.png

# Tests: build, unit tests, whole sign-off
test: build pytest signoff

build:
	$(PYTHON) -m model.build
	$(PYTHON) -m model.cosim.build

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# One bench at one corner: make vco_range CORNER=ss
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Whole loop on transistors from the phase step at tt, over two hours
loop-whole: build
	$(PYTHON) -m benches.loop --whole tt

# Oscillator, loop and model benches at the six crossings, outside CI
crossings: build
	$(PYTHON) -m benches.crossings all

# Every corner bench at wire_scale 1 and 2, about an hour on two cores
wire-sweep: build
	$(PYTHON) -m benches.wire_sweep

# Logic: Verilator lint and a Yosys read through slang
lint:
	verilator --lint-only -Wall --top-module tarvik_ctrl $(RTL)
	yosys -q -p "read_slang $(RTL) --top tarvik_ctrl; hierarchy -check -top tarvik_ctrl; proc; check -assert"

# Phase step of the plan's loop, model against closed form
model-step: build
	$(PYTHON) -m model.run_loop

# Tuning curves from the vco_range runs at tt
plots:
	signoff sim $(CONFIG) vco_range --corner tt
	$(PYTHON) -m benches.plot_tuning doc/plots/tuning_curves.png \
	    "-40 C" build/signoff/tarvik.sim.vco_range/spec/vco_range/tt_temp_-40 \
	    "125 C" build/signoff/tarvik.sim.vco_range/spec/vco_range/tt_temp_125
