SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CONFIG := signoff/picklock.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORES := $(shell nproc)
SIM := signoff sim $(CONFIG)

# signoff's command benches call python3, which must be the environment's.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test unit signoff cpu pending lock vco divider startup taps divshort biascheck pfdcp bringup params crossings regs logic

# PYTHON ENVIRONMENT
$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# CI
# The drawn core is built from its script first, because both configurations simulate its extraction.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: unit extracted sw verilator signoff cpu pending

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q

signoff: extracted sw verilator
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(CORES) || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Each bench prints its own CPU time, summed here over its corners and samples, faults apart.
cpu: $(VENV)/ready
	$(PYTHON) -m picklock.cpu_report build/signoff/picklock/spec $(wildcard build/signoff/picklock/faults/*/run/spec)

# DESIGN RUNS
# The plot is drawn even when a row is missed, and the target still fails then.
lock: extracted
	status=0; $(SIM) loop --corner tt --out build/lock || status=$$?; \
	$(PYTHON) -m picklock.plot_lock build/lock/spec/loop/tt doc/plots/lock_tt.png; exit $$status

vco: extracted
	$(SIM) vco --corner tt --out build/vco
	$(PYTHON) -m picklock.plot_vco build/vco/spec/vco/tt doc/plots/vco_tuning_tt.png

pfdcp divider startup taps divshort biascheck: extracted
	for corner in tt ss ff; do $(SIM) $@ --corner $$corner --out build/$@_$$corner || exit 1; done

# LOGIC
regs:
	tclsh regs/generate.tcl sv rtl/ctrl_regs_map.sv
	tclsh regs/generate.tcl header sw/picklock_regs.h
	tclsh regs/generate.tcl python picklock/regs.py
	tclsh regs/generate.tcl rst doc/registers.rst

logic: $(VENV)/ready
	$(SIM) logic --out build/logic_bench
	$(SIM) reset --out build/reset_test

# The logic through the stock OpenROAD flow; its output stays under build/flow.
.PHONY: flow
flow: $(VENV)/ready
	$(SIM) flow --out build/flow

# C BRING-UP
# The model bench runs the C code on a Verilator build of the logic at three corners and again
# under a fault, so the library and that build are made once here, before signoff runs.
.PHONY: sw verilator
SW_FLAGS := -std=c99 -O2 -Wall -Wextra -Werror -fPIC -shared

sw: build/sw/libpicklock.so

build/sw/libpicklock.so: sw/picklock.c sw/picklock.h sw/picklock_regs.h
	mkdir -p build/sw
	gcc $(SW_FLAGS) -o $@ sw/picklock.c

verilator: build/verilator/rtl.sha256

build/verilator/rtl.sha256: $(wildcard rtl/*.sv) $(VENV)/ready
	$(PYTHON) -m picklock.model.bringup_bench build build/verilator

# MODEL PARAMETER SETS
# The logic bench closes around these fits, one a corner, and the loop bench starts from them;
# each set records the digest of the netlist it was fitted on, and the loop bench fails on a set
# fitted on another netlist, so a changed block needs make params again.
# signoff sim exits non-zero when any model row fails, so the fit is judged by publish, which
# fails on a missing or incomplete parameter set.
params: extracted sw verilator
	for corner in tt ss ff; do \
	  $(SIM) model --corner $$corner --out build/params_$$corner > build/params_$$corner.txt || true; \
	  $(PYTHON) -m picklock.model.bench publish build/params_$$corner/spec/model/$$corner/params.json \
	    picklock/model/params/$$corner.json $$corner || exit 1; \
	done

# CROSSINGS
# Each block's shortest bench once at the combinations beyond the sign-off corners, without
# mismatch samples.
CROSSINGS := ss_cold ff_hot_low ss_low_passives ff_high_passives
CROSSING_BENCHES := vco divider pfdcp startup taps

crossings: extracted
	failed=0; for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$${bench}_$$corner \
	      > build/crossings_$${bench}_$$corner.txt 2>&1 || { echo "$$bench at $$corner failed"; failed=1; }; \
	  done; \
	done; \
	grep -H . build/crossings_*.txt | grep -E "=|failed|FAIL" > build/crossings.txt; \
	cat build/crossings.txt; exit $$failed

# LOOP BRING-UP
# Each step swaps one more block from its behavioural stand-in to transistors.
BRINGUP_STEPS := \
	vco_core,div2_tspc,div8910_tspc,pfd,pump_prop,pump_int,bias,outbuf \
	vco_core,div2_tspc,div8910_tspc,pfd,pump_prop,pump_int,outbuf \
	vco_core,div2_tspc,div8910_tspc,pump_prop,pump_int,outbuf \
	vco_core,div2_tspc,div8910_tspc,pump_int,outbuf \
	vco_core,div2_tspc,div8910_tspc,outbuf \
	vco_core,div2_tspc,div8910_tspc \
	vco_core,div2_tspc \
	vco_core

bringup: extracted
	test -f build/lock/spec/loop/tt/cells.spice || $(MAKE) lock
	step=0; for standins in $(BRINGUP_STEPS) none; do \
	  step=$$((step + 1)); \
	  $(PYTHON) -m picklock.bringup build/lock/spec/loop/tt "$${standins#none}" build/bringup_$$step \
	    | tee build/bringup_$$step.txt || exit 1; \
	done

# SPUR STEP STUDY
# The loop run's window again at 5 ps from the preset that the loop bench saved at one corner,
# against the bench's own 20 ps window. signoff sim exits non-zero when a row fails, so the bench's
# run is judged by the window record it leaves.
.PHONY: spursteps
SPUR_CORNER := tt
SPUR_RUN := build/loop_$(SPUR_CORNER)/spec/loop/$(SPUR_CORNER)
spursteps: extracted
	test -f $(SPUR_RUN)/loop_window.json || \
	  $(SIM) loop --corner $(SPUR_CORNER) --out build/loop_$(SPUR_CORNER) || test -f $(SPUR_RUN)/loop_window.json
	$(PYTHON) -m picklock.spur_steps $(SPUR_RUN) build/spursteps | tee build/spursteps.txt

# MODEL AT N = 16 AND 18
# The loop bench's comparison of the model with the transistors at tt, at the two ratios that the
# signoff loop run leaves out, each in its own run folder. signoff sim exits non-zero when a row
# fails, so each run is judged by the model error that it prints.
.PHONY: modelcheck
MODELCHECK_RATIOS := 16 18
modelcheck: extracted
	status=0; for ratio in $(MODELCHECK_RATIOS); do \
	  rm -rf build/modelcheck_n$$ratio; \
	  PICKLOCK_LOOP_N=$$ratio $(SIM) loop --corner tt --out build/modelcheck_n$$ratio > build/modelcheck_n$$ratio.txt 2>&1 || true; \
	  figure=$$(grep -h "^model_error_pct = " build/modelcheck_n$$ratio/spec/loop/tt/command.log | tail -1); \
	  if [ -n "$$figure" ]; then echo "N = $$ratio: $$figure"; else echo "N = $$ratio: no model error, see build/modelcheck_n$$ratio.txt"; status=1; fi; \
	done; exit $$status

# LAYOUT
.PHONY: layout layout_plot extracted
# Magic exits 0 after a script error, so its log is read for one.
layout:
	mkdir -p build/layout
	rm -f build/layout/vco_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl > build/layout/magic.log 2>&1
	! grep -A3 "Error parsing" build/layout/magic.log
	test -s build/layout/vco_core.gds

# Magic's netlist is written with the configuration's own extraction taken away, then merged.
extracted: layout $(VENV)/ready
	signoff extract signoff/vco_core.toml vco_core -D own_extraction=
	$(PYTHON) -m picklock.extraction build/extracted/vco_core.spice build/extracted/vco_core_merged.spice vco_core

layout_plot: layout $(VENV)/ready
	$$PYTHON_EXE picklock/plot_layout.py render build/layout/vco_core.gds build/layout/vco_core_raw.png
	$(PYTHON) picklock/plot_layout.py figure build/layout/vco_core_raw.png doc/plots/vco_core_layout.png
