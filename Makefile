# pump5v: build, simulate and sign off. Run from the repository's root.
#
#   make            build from source into build/: the logic's netlist and the sizing tables
#   make ctrl       synthesise rtl/pump5v_ctrl.sv, type build/ctrl/pump5v_ctrl.spice from it
#   make tables     gm/ID and inverter-delay tables into build/tables/ (ngspice)
#   make update     copy what was built over the committed cells/pump5v_ctrl.spice and
#                   sizing/tables/ (signoff's [[rebuilt]] entries compare the two)
#   make sim BENCH=reg CORNER=tt   one bench at one corner, through signoff (not a sign-off)
#   make test       pytest: the measurement code and the netlist script
#   make signoff    the whole sign-off run of signoff/pump5v.toml
#   make check      the tests: make test, then make signoff, failing on SIGNOFF FAIL or ERROR
#   make crossings  each block's bench at the crossing corners (crossings/crossings.toml), outside
#                   CI, two runs at a time; writes docs/crossings.md (about 16 min, 1,900 core-seconds)
PYTHON ?= python3
BENCH ?= reg
CORNER ?= tt
export TMPDIR := /tmp
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all ctrl tables update sim test signoff check crossings clean

all: ctrl tables

build/ctrl/pump5v_ctrl.v: rtl/pump5v_ctrl.sv rtl/synth.tcl
	mkdir -p build/ctrl
	yosys -q -c rtl/synth.tcl -l build/ctrl/synth.log

build/ctrl/pump5v_ctrl.spice: build/ctrl/pump5v_ctrl.v rtl/ctrl_to_spice.py
	$(PYTHON) rtl/ctrl_to_spice.py build/ctrl/pump5v_ctrl.v build/ctrl/pump5v_ctrl.spice

ctrl: build/ctrl/pump5v_ctrl.spice

tables:
	$(PYTHON) sizing/gmid.py --out build/tables
	$(PYTHON) sizing/delay.py --out build/tables

update: ctrl tables
	cp build/ctrl/pump5v_ctrl.spice cells/pump5v_ctrl.spice
	cp build/tables/*.csv sizing/tables/

sim:
	signoff sim signoff/pump5v.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	signoff run signoff/pump5v.toml 2>&1 | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

check: test signoff

crossings:
	$(PYTHON) crossings/run.py --jobs 2

clean:
	rm -rf build
