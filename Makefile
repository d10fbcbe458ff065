# Niakeep build and checks. `make macro` is the main job, `make ci` runs what CI runs.

SHELL := /bin/bash
CONFIG := signoff/niakeep.toml
PYTHON ?= python3
IVERILOG ?= iverilog

.PHONY: all rtl drivers macro long ci signoff pending test clean

all: rtl drivers build/cells/niakeep_reduced.spice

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

# MAIN JOB AND LONG RUNS
# CI stops the whole-loop testbenches early, so these targets run them through a configuration that raises every
# time-out a hundredfold. A run of the macro testbench takes hours.
LONG_CONFIG := build/long.toml
LONG_BENCHES := search retention wake sleep macro

$(LONG_CONFIG): $(CONFIG)
	@mkdir -p $(@D)
	printf 'include = "%s"\nname = "niakeep"\npatience = 100\n' $(CONFIG) > $@

macro: all $(LONG_CONFIG)
	signoff sim $(LONG_CONFIG) macro --corner tt

long: all $(LONG_CONFIG)
	for bench in $(LONG_BENCHES); do signoff sim $(LONG_CONFIG) $$bench --corner tt --out build/long/$$bench || exit 1; done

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
