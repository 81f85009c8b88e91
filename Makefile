# ----------------------------------------------------------------------------
# Makefile   Dentil build, benches, sign-off and plots
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/dentil.toml
CORNER  ?= tt
BLOCKS  := ref_buffer pulse_gen iso_buffer sampler pfd_dz charge_pump loop_filter prescaler bias cml_buffer
export PYTHONPATH := $(CURDIR)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: deps layout layout-picture tables lock lock-long lock-pfd handover osc gain search cold-start noise model model-bench benches check test signoff plots crossings swaps \
        logic-lint logic-model logic-bench trim-table clean

# Python packages the scripts import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# gm/ID and delay tables from ngspice sweeps of the kit devices
tables: deps
	$(PYTHON) scripts/tables.py --corner $(CORNER) --out build/tables

# Main job: the lock bench at N = 25, typical corner (settling run, then ten cycles on transistors, about
# 30 CPU minutes). It prints a line a stage with the CPU minutes so far, then its figures and a table.
lock: deps
	$(PYTHON) benches/lock.py --folder build/lock/tt

# The run on transistors alone for 100 reference cycles, outside CI (about an hour of CPU)
lock-long: deps
	$(PYTHON) benches/lock.py --transistor-cycles 100 --folder build/lock/long

# Ten reference cycles on transistors alone in PFD-only mode at tt, outside CI (about 27 CPU minutes)
lock-pfd: deps
	$(PYTHON) benches/lock.py --mode pfd --folder build/lock/pfd

# Combined mode from 150 ps of phase error until the dead zone is armed, on the settling run's deck at the
# ends of the lock range, at tt and ss_hot, outside CI (two runs of 80 cycles a corner, about 25 CPU minutes)
HANDOVER_VOLTS ?= 0.3,1.5
handover: deps
	$(PYTHON) benches/lock.py --mode handover --lock-volts $(HANDOVER_VOLTS) --folder build/lock/handover/tt
	SIGNOFF_CORNER=ss_hot SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.71 SIGNOFF_TEMP=125 SIGNOFF_RES=high SIGNOFF_CAP=high \
	  $(PYTHON) benches/lock.py --mode handover --lock-volts $(HANDOVER_VOLTS) --folder build/lock/handover/ss_hot

osc: deps
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

# Bandwidth and phase margin after calibration from the block measurements alone (about 7 CPU minutes)
gain: deps layout
	$(SIGNOFF) sim signoff/faults.toml gain --corner $(CORNER)

# The same loop gain at N = 24 and 25 with the amplitude that the search reaches on transistors
search: deps
	$(SIGNOFF) sim $(CONFIG) search --corner $(CORNER)

# The logic's cold start on the transistor top level from en low, through the first amplitude search and the
# first ten cycles of the bank count (about 60 CPU minutes). AT=temp=-40 with CORNER=ss_hot sets ss, 1.71 V,
# -40 C, and AT=temp=125 with CORNER=ff_cold sets ff, 1.89 V, 125 C.
AT ?=
cold-start: deps layout
	$(SIGNOFF) sim signoff/cold_start.toml cold_start --corner $(CORNER) $(if $(AT),--at $(AT))

# Phase noise budget at one corner with the nominal loop, an estimate (about 1.5 CPU minutes)
noise: deps
	$(PYTHON) -m dentil.noise --corner $(CORNER) --folder build/noise/$(CORNER)

# Loop model runs on one fit record: cold starts, ripple, slips, range error (about 5 CPU minutes)
FIT ?= tests/cases/fit_tt.json
model: deps
	$(PYTHON) -m dentil.model --fit $(FIT) --folder build/model/$(CORNER)

# The model bench at one corner through signoff: blocks, fit, loop gain, model runs and noise
model-bench: deps
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# Every block bench at one corner, results in build/benches/CORNER.txt
benches: deps
	mkdir -p build/benches
	for bench in $(BLOCKS) osc; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done | tee build/benches/$(CORNER).txt

# Drawn cells of the detector, build/gds/CELL.gds
layout: deps
	$(PYTHON) layout/detector.py --out build/gds

# Pictures of the drawn cells for the documents, through KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
DRAWN          := pulse_gen iso_buffer
layout-picture: layout
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/picture.py $$cell --out doc/plots || exit 1; done

# Tests: pytest, then sign-off of every configuration
check: deps layout
	bash scripts/check.sh

test: deps
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run $(CONFIG)

# Plots from the runs of `make osc`, `make lock` and `make noise`
plots: deps
	$(PYTHON) scripts/plots.py --corner $(CORNER) --out doc/plots

# Block and oscillator benches at the corner crossings, outside CI (about 120 CPU minutes)
crossings: deps
	$(PYTHON) scripts/crossings.py --out build/crossings --jobs 2 --benches $(BLOCKS) osc

# Loop rerun with blocks swapped in from behavioural stand-ins, one at a time
swaps: deps
	$(PYTHON) scripts/swaps.py --out build/swaps

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

RTL             := $(wildcard rtl/*.sv)

# Trim table re-centred on 2.1 MHz from fit records (gain or model bench records, one a corner)
TRIM_FITS ?= tests/cases/fit_model_tt.json tests/cases/fit_model_ss_hot.json tests/cases/fit_model_ff_cold.json
trim-table:
	$(PYTHON) scripts/trim_table.py --fit $(TRIM_FITS)

# Verilator lint with every warning, then Yosys synthesis through its built-in slang front end
logic-lint:
	mkdir -p build/logic
	verilator --lint-only -Wall --top-module dentil_logic rtl/lint.vlt $(RTL)
	verilator --lint-only -Wall --top-module logic_cosim rtl/lint.vlt model/logic_cosim.sv $(RTL)
	yosys -q -l build/logic/yosys.log -p "read_slang $(RTL) --top dentil_logic; synth -top dentil_logic; stat"
	@grep -A3 "Number of cells\|cells$$" build/logic/yosys.log | head -4

# Shared object for ngspice's d_cosim, built by vlnggen as the loop model builds it, then clocked once
logic-model: deps
	$(PYTHON) scripts/logic_model_check.py --folder build/logic_model

# Logic cases around the loop model and the reset test, as signoff's logic bench runs them (about 8 CPU minutes)
logic-bench: deps
	$(PYTHON) benches/logic.py --folder build/logic_bench

clean:
	rm -rf build
