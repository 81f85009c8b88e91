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

.PHONY: deps tables lock lock-long osc benches check test signoff plots crossings swaps clean

# Python packages the scripts import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# gm/ID and delay tables from ngspice sweeps of the kit devices
tables: deps
	$(PYTHON) scripts/tables.py --corner $(CORNER) --out build/tables

# Main job: the lock bench at N = 25, typical corner (settling run, then ten cycles on transistors)
lock: deps
	$(PYTHON) benches/lock.py --folder build/lock/tt

# The run on transistors alone for 100 reference cycles, outside CI (about an hour of CPU)
lock-long: deps
	$(PYTHON) benches/lock.py --transistor-cycles 100 --folder build/lock/long

osc: deps
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

# Every block bench at one corner, results in build/benches/CORNER.txt
benches: deps
	mkdir -p build/benches
	for bench in $(BLOCKS) osc; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done | tee build/benches/$(CORNER).txt

# Tests: pytest, then sign-off of every configuration
check: deps
	bash scripts/check.sh

test: deps
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run $(CONFIG)

# Plots from the runs of `make osc` and `make lock`
plots: deps
	$(PYTHON) scripts/plots.py --corner $(CORNER) --out doc/plots

# Block and oscillator benches at the corner crossings, outside CI (about 70 CPU minutes)
crossings: deps
	$(PYTHON) scripts/crossings.py --out build/crossings --benches $(BLOCKS) osc

# Loop rerun with blocks swapped in from behavioural stand-ins, one at a time
swaps: deps
	$(PYTHON) scripts/swaps.py --out build/swaps

clean:
	rm -rf build
