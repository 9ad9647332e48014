# Rigtap: build, tests, benches and sign-off
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CORNER ?= tt
PYTHON ?= python3
BLOCK_BENCHES := $(basename $(notdir $(wildcard bench/blocks/*_tb.sp)))

.PHONY: all build test run pydeps blocks crossed signoff layout extract layout-picture datasheet clean $(BLOCK_BENCHES)

all: build test

# the Verilog-A model (OpenVAF; a failed compile fails the build) and the Python package's syntax
build: build/model/rigtap.osdi
	$(PYTHON) -m compileall -q rigtap tests

build/model/rigtap.osdi: model/rigtap.va
	mkdir -p build/model
	openvaf model/rigtap.va -o $@.tmp
	mv $@.tmp $@

# the Python packages that the measurement code and its tests import, from PyPI when missing
pydeps:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

test: pydeps
	$(PYTHON) -m pytest -q tests

# the main job: the whole circuit, with the drawn core extracted, through all 32 codes at
# typical; it prints what it measured and judges nothing (make signoff does)
run: pydeps extract
	$(PYTHON) -m rigtap.job function --corner tt --out build/run

# block benches, one run folder each: make blocks CORNER=ss_cold
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES):
	mkdir -p build/blocks/$(CORNER)/$@
	$(PYTHON) -m rigtap.models $(CORNER) > build/blocks/$(CORNER)/$@/models.spice
	cd build/blocks/$(CORNER)/$@ && ngspice -b $(CURDIR)/bench/blocks/$@.sp > run.log 2>&1; \
	  status=$$?; grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log; exit $$status

# each block's shortest bench at the crossed corners, outside CI; logs in build/blocks/CORNER/
CROSSED_CORNERS := $(shell $(PYTHON) -c "from rigtap.models import CROSSED; print(*CROSSED)")
CROSSED_BENCHES := bias_tb refamp_tb refbuf_tb outbuf_tb outbuf_loop_tb core_tb
crossed:
	for corner in $(CROSSED_CORNERS); do \
	  for bench in $(CROSSED_BENCHES); do \
	    echo "== $$corner $$bench"; $(MAKE) -s $$bench CORNER=$$corner || echo "FAILED $$corner $$bench"; \
	  done; \
	done

signoff:
	signoff run signoff/rigtap.toml

# the drawn core: unit devices from the kit's Magic generators, placed and wired by
# layout/core.py into build/layout/core.gds (never committed)
LAYOUT_PYTHON ?= $(shell for p in "$$PYTHON_EXE" python3; do [ -n "$$p" ] && "$$p" -c "import klayout.db" 2>/dev/null && { echo "$$p"; break; }; done)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@test -n "$(LAYOUT_PYTHON)" || { echo "no Python with the klayout module" >&2; exit 1; }
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl > build/layout/devices.log 2>&1
	$(LAYOUT_PYTHON) layout/core.py

# the core's extraction (Magic, through signoff), with each transistor's drawn fingers merged
# into one device for the whole-circuit benches
extract: layout
	signoff extract signoff/rigtap_core.toml core
	$(PYTHON) -m rigtap.fingers build/extracted/core.spice build/extracted/core_merged.spice
	@echo "extracted wiring capacitance (the plan's dacin budget is 120 fF with the buffer input):"
	$(PYTHON) -m rigtap.wiring build/extracted/core.spice dacin

# generates doc/layout.png, the picture of the drawn core
layout-picture: layout
	klayout -zz -r layout/picture.py

# the datasheet's curves, doc/*.png, from rigtap.job runs with nominal devices, drawn by
# rigtap.plots (outside CI; a few minutes). Each run's folder under build/datasheet/ keeps its
# command line, and commit.txt the commit, for the curves' footers. The span runs read all 16
# trim codes at each corner (span_sweep), which the sign-off's span bench does not. On a
# shared machine: make datasheet DATASHEET_JOBS=2
DATASHEET := build/datasheet
DATASHEET_JOBS ?= 4
# the locked limits file's corners (rigtap.models reads them)
DATASHEET_CORNERS := $(shell $(PYTHON) -c "from rigtap.models import CORNERS; print(','.join(CORNERS))")
DATASHEET_TRIMS := 0,15
NOISE_CODE_CORNERS := tt,ss_hot
datasheet_run = $(PYTHON) -m rigtap.job $(2) -j $(DATASHEET_JOBS) --out $(DATASHEET)/$(1) | tee $(DATASHEET)/$(1).txt

datasheet: pydeps layout-picture extract
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	rm -rf $(DATASHEET) && mkdir -p $(DATASHEET)
	$(PYTHON) -m rigtap.plots commit > $(DATASHEET)/commit.txt
	$(call datasheet_run,levels,linearity --corner $(DATASHEET_CORNERS) --trim $(DATASHEET_TRIMS))
	$(call datasheet_run,settle,settle --corner $(DATASHEET_CORNERS) --trim 15)
	$(call datasheet_run,span,span_sweep --corner $(DATASHEET_CORNERS))
	$(call datasheet_run,noise,noise --corner tt)
	$(call datasheet_run,loops,outbuf_loop refbuf_loop --corner tt)
	$(call datasheet_run,psrr,psrr --corner $(DATASHEET_CORNERS))
	$(call datasheet_run,noise_codes,noise_codes --corner $(NOISE_CODE_CORNERS) --trim $(DATASHEET_TRIMS))
	$(PYTHON) -m rigtap.plots $(DATASHEET) doc

clean:
	rm -rf build
