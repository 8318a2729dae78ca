# lagoon_dsm: build, simulate and test.
#   make sim    the whole modulator on transistors at the typical corner (counts and power)
#   make test   builds everything from source, runs the unit tests, then signoff on each configuration
#   make probe  a 10-cycle run of each bench, with its wall time (DR-9)
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test build unit logic signoff pending probe clean

all: build

build: build/seq.vvp

build/seq.vvp: rtl/seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/seq.sv

sim: build
	$(SIGNOFF) sim signoff/lagoon.toml top --corner tt

unit:
	$(PYTHON) -m pytest -q tests
	tclsh tests/tcl/trimcode.test

logic: build
	bash scripts/logic_bench.sh

test: build unit logic signoff pending

signoff: build
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

pending:
	@echo "== signoff/pending (open items, printed by every test run)"
	@cat signoff/pending

probe: build
	bash scripts/probe.sh

clean:
	rm -rf build
