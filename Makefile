# pump5v: build, simulate and sign off. Run from the repository's root.
#
#   make            build from source into build/: the logic's netlists, the sizing tables and
#                   the core's layout
#   make ctrl       synthesise the logic (rtl/), type build/ctrl/pump5v_gate.spice and
#                   build/ctrl/pump5v_sup.spice from it
#   make tables     gm/ID and inverter-delay tables into build/tables/ (ngspice)
#   make layout     the drawn core: kit device cells (Magic), placed and wired (gdstk) into
#                   build/layout/pump5v_core.gds
#   make update     copy what was built over the committed cells/pump5v_gate.spice,
#                   cells/pump5v_sup.spice and sizing/tables/ (signoff's [[rebuilt]] entries
#                   compare the two)
#   make sim BENCH=reg CORNER=tt   one bench at one corner, through signoff (not a sign-off)
#   make test       pytest: the measurement code and the netlist script
#   make reset / make logic / make flow   the logic's own benches, through signoff (not a sign-off)
#   make signoff    the whole sign-off run of each configuration in signoff/: pump5v.toml (the
#                   loop, on the extracted core) and pump5v_core.toml (the drawn core alone)
#   make check      the tests: make test, then make signoff, failing on SIGNOFF FAIL or ERROR
#   make crossings  each block's bench at the crossing corners (crossings/crossings.toml), outside
#                   CI, two runs at a time; writes docs/crossings.md (the last run: 4,950
#                   core-seconds, 28 min with three at a time)
#   make model CORNER=tt   the model bench (its block runs, the model against the transistors'
#                   open-loop run) at one corner, through signoff (not a sign-off; about 3 min)
#   make plots      the datasheet's main curves (start, reg at tt at 50 and 0 uA, the load step)
#                   from the last whole sign-off run's waveforms into docs/img/ (SPEC=DIR for
#                   another run's spec/ folder); installs matplotlib
#   make records    long records on the real-number model (model/records.py): docs/records.md;
#                   run `make records-tr` first for the transistor record beside it
#   make records-tr the transistor record (bench record_tr, tt, 20 us; about 15 min of one core,
#                   outside CI) into build/signoff/record_tr/
PYTHON ?= python3
BENCH ?= reg
CORNER ?= tt
export TMPDIR := /tmp
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all ctrl tables layout update sim test signoff check crossings clean reset logic flow model records records-tr plots

all: ctrl tables layout

RTL := rtl/pump5v_gate.sv rtl/pump5v_sup.sv rtl/pump5v_ctrl.sv
LOGIC := pump5v_gate pump5v_sup

build/ctrl/pump5v_gate.v build/ctrl/pump5v_sup.v &: $(RTL) rtl/synth.tcl
	mkdir -p build/ctrl
	yosys -q -c rtl/synth.tcl -l build/ctrl/synth.log

build/ctrl/%.spice: build/ctrl/%.v rtl/ctrl_to_spice.py
	$(PYTHON) rtl/ctrl_to_spice.py $< $@

ctrl: $(LOGIC:%=build/ctrl/%.spice)

tables:
	$(PYTHON) sizing/gmid.py --out build/tables
	$(PYTHON) sizing/delay.py --out build/tables

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/devices.gds: layout/devices.tcl layout/gencell.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl < /dev/null > build/layout/devices.log 2>&1
	test -s $@

build/layout/pump5v_core.gds: layout/pump5v_core.py layout/drawing.py build/layout/devices.gds
	$(PYTHON) layout/pump5v_core.py build/layout/devices.gds $@

layout: build/layout/pump5v_core.gds build/layout/pump5v_cmp.gds build/layout/pump5v_div.gds

# The comparator and the divider: each script's device cells from the kit's generators, then
# placed and wired by its gdstk script.
build/layout/%_devices.gds: layout/%_devices.tcl layout/gencell.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*_devices.log 2>&1
	test -s $@

build/layout/pump5v_cmp.gds: layout/pump5v_cmp.py layout/drawing.py build/layout/pump5v_cmp_devices.gds
	$(PYTHON) layout/pump5v_cmp.py build/layout/pump5v_cmp_devices.gds $@

build/layout/pump5v_div.gds: layout/pump5v_div.py layout/drawing.py build/layout/pump5v_div_devices.gds
	$(PYTHON) layout/pump5v_div.py build/layout/pump5v_div_devices.gds $@

update: ctrl tables
	cp $(LOGIC:%=build/ctrl/%.spice) cells/
	cp build/tables/*.csv sizing/tables/

sim:
	signoff sim signoff/pump5v.toml $(BENCH) --corner $(CORNER)

reset logic flow:
	signoff sim signoff/pump5v.toml $@ --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BLOCKS := $(filter-out signoff/pump5v.toml,$(CONFIGS))

# The loop's configuration runs on every core; beside it the drawn blocks' configurations (DRC,
# LVS, extraction and their rows) run one after another at a lower priority, so they take the
# cores that the loop's last long runs leave idle. Each writes its own log,
# printed whole when all have ended; the target fails if any verdict is not PASS or OPEN (a
# missing verdict line fails too).
signoff:
	mkdir -p build
	( for c in $(BLOCKS); do \
	    nice -n 10 signoff run $$c -j 4 > build/signoff.$$(basename $$c .toml).log 2>&1 || true; \
	  done ) & \
	( signoff run signoff/pump5v.toml > build/signoff.pump5v.log 2>&1 || true ) & \
	wait
	rc=0; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c =="; cat build/signoff.$$n.log; \
	  tail -n 1 build/signoff.$$n.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' \
	    || { echo "make signoff: $$c did not end in SIGNOFF PASS or OPEN" >&2; rc=1; }; \
	done; exit $$rc

check: test signoff

# The datasheet's curves from a whole sign-off run's waveforms (SPEC, default the last make
# signoff); installs matplotlib first, so a fresh machine can redraw them.
SPEC ?= build/signoff/pump5v/spec
PLOTS ?= start reg reg0 step
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) docs/plots.py --spec $(SPEC) $(PLOTS:%=--only %)

model:
	signoff sim signoff/pump5v.toml model --corner $(CORNER) --samples 0 --out build/signoff/model_$(CORNER)

records:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) model/records.py

records-tr:
	info="signoff sim signoff/pump5v.toml record_tr --corner tt --samples 0, started $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD)"; \
	signoff sim signoff/pump5v.toml record_tr --corner tt --samples 0 --out build/signoff/record_tr; \
	echo "$$info" > build/signoff/record_tr/run_info.txt

crossings:
	$(PYTHON) crossings/run.py --jobs 2

clean:
	rm -rf build
