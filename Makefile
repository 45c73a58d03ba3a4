# Receive lane: build, benches and tests.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all venv tools channel model ami rtl build lane crossed behav benches budget ibis flow layout layout-png test pytest modeltest signoff pending clean

all: channel

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# tools that the benches call; a missing one stops the build
tools:
	@for t in ngspice $(SIGNOFF) verilator iverilog yosys g++; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; \
	done

# generated channel netlist, committed; rebuilt here and compared
channel: venv
	mkdir -p build/channel
	$(PY) channel/make_spice.py --output build/channel/channel.sp
	cmp build/channel/channel.sp channel/channel.sp

# IBIS model of the receive pins, committed; rebuilt here and compared
# (.venv/bin/python ibis/make_ibis.py rewrites ibis/rx.ibs)
ibis: venv tools
	$(PY) ibis/make_ibis.py --output build/ibis/rx.ibs
	cmp build/ibis/rx.ibs ibis/rx.ibs

# the lane model (library, command line, tests) and rx_logic (lint, synthesis, reset test, bench)
model:
	$(MAKE) -C model -j4

# the receive AMI library, build/ami/rx.so, for pyibis-ami with ami/rx.ami
ami: model
	$(MAKE) -C model ami

rtl: model
	$(MAKE) -C rtl lint synth reset align bench

build: channel model ami rtl ibis layout

# the lane at tt, with a small eye plot; rows the bench does not print yet are listed, not judged
lane: venv tools build
	$(PY) tools/simlane.py --corner tt --plot doc/eye_tt.png

# block benches at the crossed corners, outside CI (doc/crossed_corners.md)
crossed: venv tools
	$(SIGNOFF) run corners/crossed.toml

# the project's own benches outside signoff, at one corner: make bench-frontend CORNER=ss
CORNER ?= tt
bench-%: tools
	tools/simdeck $(CORNER) benches/$*.sp

# generated own benches (PRBS sources written into their templates)
benches: venv
	$(PY) benches/make_benches.py

# The detector's layout, and the schematic that LVS compares it with: lane/pd.sp less its estimated
# wire loads, which the lane keeps until the extracted detector holds its rows.
PYTHON_EXE ?= python3
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/pd.py
	grep -v '^Cw' lane/pd.sp > build/layout/pd.sp

layout-png: layout
	$(PYTHON_EXE) layout/plot.py

# rx_logic through the stock ORFS flow on sky130hd; results under build/flow/
flow: venv
	$(PY) benches/flow.py

# link budget on the committed parameters: table, doc/channel_loss.png, doc/bathtub.png
budget: venv
	$(PY) -m budget

# the lane closed on behavioural stand-ins
behav: venv tools
	$(PY) benches/behav/run.py

pytest: venv tools build
	$(PY) -m pytest -q

modeltest: model
	build/model/test_model

# every configuration, whole and side by side; only SIGNOFF FAIL or ERROR stops the build
signoff: venv tools build
	@mkdir -p build; status=0; \
	for c in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  log=build/$$(basename $$c .toml).signoff.log; \
	  ( $(SIGNOFF) run $$c > $$log 2>&1; echo $$? > $$log.rc ) & \
	done; \
	wait; \
	for c in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  log=build/$$(basename $$c .toml).signoff.log; \
	  cat $$log; \
	  [ "$$(cat $$log.rc)" = 0 ] || status=1; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: build modeltest pytest signoff pending

clean:
	rm -rf build
