# Niakeep build and checks. `make macro` is the main job, `make ci` runs what CI runs.

SHELL := /bin/bash
CONFIG := signoff/niakeep.toml
PYTHON ?= python3
IVERILOG ?= iverilog

DRIVER_MODES := rw macro search retention wake sleep
DRIVERS := $(foreach mode,$(DRIVER_MODES),build/bench/driver_$(mode).so)

.PHONY: all rtl drivers macro ci signoff pending test clean

all: rtl drivers build/cells/niakeep_reduced.spice

-include rtl.mk

# BENCH DRIVERS
# The pin driver runs under Verilator, because Icarus can serve only one co-simulation in a run and the
# controller takes it. ngspice's vlnggen script builds one shared library per testbench mode.
DRIVER_SOURCES := benches/driver_ports.v benches/niakeep_driver.sv
driver_index_rw := 0
driver_index_macro := 1
driver_index_search := 2
driver_index_retention := 3
driver_index_wake := 4
driver_index_sleep := 5

drivers: $(DRIVERS)

build/bench/driver_%.so: $(DRIVER_SOURCES)
	@rm -rf build/bench/$* && mkdir -p build/bench/$*
	cd build/bench/$* && ngspice vlnggen -- --timing -Wno-fatal -GMODE=$(driver_index_$*) \
	  $(addprefix $(CURDIR)/,$(DRIVER_SOURCES)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	cp build/bench/$*/driver_ports.so $@

# REDUCED TOP LEVEL
# The search, wake and hold testbenches take the top level with the array reduced to its canary row, word 0 and
# column 0. The file is made from cells/niakeep.spice so that the two never drift apart.
build/cells/niakeep_reduced.spice: cells/niakeep.spice
	@mkdir -p $(@D)
	sed -e 's| array$$| array_reduced|' -e 's|^\.include \(.*\)|.include ../../cells/\1|' $< > $@
	echo '.include ../../cells/array_reduced.spice' >> $@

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

clean:
	rm -rf build
