# lagoon_dsm: build, simulate and test.
#   make sim    the whole modulator on transistors at the typical corner (counts and power)
#   make test   builds everything from source, runs the unit tests, then signoff on each configuration
#   make probe  a 10-cycle run of each bench, with its wall time (DR-9)
#   make layout the drawn core's GDS from layout/ (KLayout's Python module; never committed)
#   make crossings / make mc   the runs outside CI (doc/crossings.md, doc/mc.md)
#   make model-test  the real-number model's known-answer tests (tests/model/run.sh; part of make unit)
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# the Python that has KLayout's module (klayout.db); this kind of machine names it PYTHON_EXE
KLAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
GDS := build/layout/ota1.gds build/layout/sc1_core.gds build/layout/int1.gds build/layout/clkgen.gds \
  build/layout/ota2.gds build/layout/sc2_core.gds build/layout/int2.gds \
  build/layout/comp.gds
MODEL_SRC := model/lagoon_params.sv model/lagoon_loop.sv rtl/seq.sv model/lagoon_model.sv

.PHONY: all sim test build layout unit model-test logic signoff pending probe crossings mc clean

all: build

build: build/seq.vvp build/model/Vlagoon_model layout

layout: $(GDS)

build/layout/ota1.gds: layout/ota1.py layout/prims.py
	@mkdir -p build/layout
	$(KLAYOUT_PY) layout/ota1.py $@

build/layout/sc1_core.gds: layout/sc1_core.py layout/prims.py
	@mkdir -p build/layout
	$(KLAYOUT_PY) layout/sc1_core.py $@

build/layout/clkgen.gds: layout/clkgen.py layout/prims.py
	@mkdir -p build/layout
	$(KLAYOUT_PY) layout/clkgen.py $@

build/layout/int1.gds: layout/core.py build/layout/ota1.gds build/layout/sc1_core.gds
	$(KLAYOUT_PY) layout/core.py $@

build/layout/ota2.gds: layout/ota2.py layout/prims.py
	@mkdir -p build/layout
	$(KLAYOUT_PY) layout/ota2.py $@

build/layout/sc2_core.gds: layout/sc2_core.py layout/prims.py
	@mkdir -p build/layout
	$(KLAYOUT_PY) layout/sc2_core.py $@

build/layout/int2.gds: layout/int2.py layout/core.py build/layout/ota2.gds build/layout/sc2_core.gds
	$(KLAYOUT_PY) layout/int2.py $@

build/layout/comp.gds: layout/comp.py layout/prims.py
	@mkdir -p build/layout
	$(KLAYOUT_PY) layout/comp.py $@

build/seq.vvp: rtl/seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/seq.sv

# the real-number model in Verilator (plusargs in model/lagoon_model.sv)
build/model/Vlagoon_model: $(MODEL_SRC)
	@mkdir -p build/model
	verilator --binary --timing -O2 -j 2 -Mdir build/model --top-module lagoon_model -o Vlagoon_model $(MODEL_SRC)

# the top bench at tt (about 45 minutes; README): scripts/sim_progress.sh prints how far its transient has gone
# at least once a minute while signoff runs it, and is stopped when signoff returns (signoff's verdict stands)
sim: build
	@rm -rf build/sim; mkdir -p build/sim
	@bash scripts/sim_progress.sh build/sim & watcher=$$!; \
	$(SIGNOFF) sim signoff/lagoon.toml top --corner tt -j 1 --out build/sim; rc=$$?; \
	kill $$watcher 2>/dev/null; exit $$rc

unit: model-test build/seq.vvp
	$(PYTHON) -m pytest -q tests
	tclsh tests/tcl/trimcode.test

model-test: build/model/Vlagoon_model
	bash tests/model/run.sh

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

# outside CI: the drawn blocks' rows on the schematic and on the extracted layout, side by side (doc/drawn.md)
.PHONY: drawn
drawn: build
	$(PYTHON) scripts/drawn_rows.py --jobs 3

# outside CI: the crossings (doc/crossings.md) and the offset bench on 50 mismatch samples at tt (doc/mc.md)
crossings: build
	$(PYTHON) scripts/crossings.py --jobs 3

mc: build
	$(PYTHON) scripts/mc.py --samples 50 --jobs 3

# outside CI: the datasheet's plots doc/ds_*.png from the model, trim and ota1_ac benches at tt and the model's
# SNDR against input level (scripts/datasheet.py; the model bench takes about 6 minutes). --samples 0: the
# model bench once at tt, without the count rows' four mismatch samples
.PHONY: datasheet
datasheet: build
	$(SIGNOFF) sim signoff/lagoon.toml model --corner tt --samples 0 --out build/datasheet/model -j 1
	$(SIGNOFF) sim signoff/lagoon.toml trim --corner tt --out build/datasheet/trim -j 1
	$(SIGNOFF) sim signoff/lagoon.toml ota1_ac --corner tt --out build/datasheet/ota1_ac -j 1
	$(PYTHON) scripts/datasheet.py sweep build/datasheet
	$(PYTHON) scripts/datasheet.py plots build/datasheet doc

clean:
	rm -rf build
