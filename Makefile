# Niakeep build and checks. `make macro` is the main job, `make ci` runs what CI runs.

SHELL := /bin/bash
CONFIG := signoff/niakeep.toml
PYTHON ?= python3
IVERILOG ?= iverilog
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all rtl drivers macro ci signoff pending test crossings array-picture clean

all: rtl drivers build/cells/niakeep_reduced.spice build/cells/array_schematic.spice build/gds/array.gds

-include rtl.mk

# PIN DRIVERS
DRIVERS := $(foreach mode,rw macro search retention wake sleep,build/bench/$(mode).state)

drivers: $(DRIVERS)

$(DRIVERS) &: benches/stimulus.py
	@mkdir -p $(@D)
	$(PYTHON) benches/stimulus.py build/bench

# REDUCED TOP LEVEL
# The search, wake and hold testbenches take the top level with the array reduced to its canary row, word 0 and
# column 0. The file is made from cells/niakeep.spice so that the two never drift apart.
build/cells/niakeep_reduced.spice: cells/niakeep.spice
	@mkdir -p $(@D)
	sed -e 's| array$$| array_reduced|' -e 's|^\.include \(.*\)|.include ../../cells/\1|' $< > $@
	echo '.include ../../cells/array_reduced.spice' >> $@

# SCHEMATIC ARRAY
# drv and regulator_dc hold the array at DC, where wiring capacitance plays no part, and the extracted netlist
# more than doubled their run time. They take the schematic array under its own name, so that sign-off does
# not put the drawn array in its place.
build/cells/array_schematic.spice: cells/array.spice
	@mkdir -p $(@D)
	sed -e 's|^\.subckt array |.subckt array_schematic |' -e 's|^\.ends array$$|.ends array_schematic|' $< > $@

# ARRAY LAYOUT
# The script reads the three netlists and stops when its canary table or pins no longer match them.
build/gds/array.gds: layout/array.py cells/array.spice cells/bitcell.spice cells/canary_cell.spice
	$(KLAYOUT_PYTHON) layout/array.py

array-picture: build/gds/array.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/array.gds doc/array_layout.png

# MAIN JOB
macro: all
	signoff sim $(CONFIG) macro --corner tt

# CI
signoff: all
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: all
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	bash tests/run_ctrl_cosim.sh

ci: all
	bash .ci/run

# CROSSINGS
# Run by hand, never in CI: every block's shortest testbench at the supply and temperature crossings that the
# locked corners leave out, nominal, or on two mismatch samples where its rows take samples, three simulations
# at a time. Writes doc/crossings.md.
crossings: all
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build

# CONTROLLER FLOW
# The stock OpenROAD flow on sky130hd, in build/flow. Prints the routed violations and the worst slack at the
# slow and fast corners.
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# DRV COUNTERS
# The drv testbenches' lost-state flags, one for each data cell and canary.
DRV_COUNTERS := build/bench/drv_array_counters.spice build/bench/drv_canary_counters.spice
all: $(DRV_COUNTERS)

$(DRV_COUNTERS) &: benches/drv_counters.py
	$(PYTHON) benches/drv_counters.py build/bench
