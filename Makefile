SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CONFIG := signoff/picklock.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORES := $(shell nproc)
SIM := signoff sim $(CONFIG)

# signoff's command benches call python3, which must be the environment's.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test unit signoff cpu pending lock noise vco divider startup taps divshort biascheck pfdcp mmd bringup params crossings regs logic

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
# The digest of the blocks and the extraction that the run simulated is kept for make bringup.
NETLIST_DIGEST := cat spice/*.spice build/extracted/vco_core_merged.spice | sha256sum

lock: extracted
	rm -f build/lock.sha256
	digest=$$($(NETLIST_DIGEST)); status=0; $(SIM) loop --corner tt --out build/lock || status=$$?; \
	  test -s build/lock/spec/loop/tt/cells.spice && echo "$$digest" > build/lock.sha256; \
	  $(PYTHON) -m picklock.plot_lock build/lock/spec/loop/tt doc/plots/lock_tt.png; exit $$status

# The model bench at ss, whose jitter estimate binds the random-jitter row.
noise: extracted sw verilator
	status=0; $(SIM) model --corner ss --out build/noise || status=$$?; \
	$(PYTHON) -m picklock.plot_noise build/noise/spec/model/ss doc/plots/phase_noise_ss.png; exit $$status

vco: extracted
	$(SIM) vco --corner tt --out build/vco
	$(PYTHON) -m picklock.plot_vco build/vco/spec/vco/tt doc/plots/vco_tuning_tt.png

pfdcp divider startup divshort biascheck: extracted
	for corner in tt ss ff; do $(SIM) $@ --corner $$corner --out build/$@_$$corner || exit 1; done

# The fractional divider's bench has a configuration of its own, so that CI does not run it.
mmd:
	for corner in tt ss ff; do signoff sim benches/mmd.toml mmd --corner $$corner --out build/mmd_$$corner || exit 1; done

# One run a corner, so that make -j 2 taps runs two at once.
TAPS_RUNS := $(addprefix taps_,tt ss ff)
.PHONY: $(TAPS_RUNS)
taps: $(TAPS_RUNS)

$(TAPS_RUNS): taps_%: extracted
	$(SIM) taps --corner $* --out build/taps_$* -j 1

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
# mismatch samples, one run a target (make -j 2 crossings). The fractional divider's start runs
# go to the crossing with the most leakage (ff_hot_low) and the slowest (ss_cold). A run that fails notes it at the end
# of its log, and the summary lists every figure and fails on any such note, so the other runs go on.
CROSSINGS := ss_cold ff_hot_low ss_low_passives ff_high_passives
CROSSING_BENCHES := vco divider pfdcp startup taps
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),crossing/$(bench)/$(corner))) \
  crossing/fracdiv_starts/ss_cold crossing/fracdiv_starts/ff_hot_low
.PHONY: $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)
	grep -H . $(foreach run,$(CROSSING_RUNS),build/crossings/$(subst /,_,$(run:crossing/%=%)).txt) \
	  | grep -E "=|FAIL|crossing run failed" | tee build/crossings.txt
	! grep -q "crossing run failed" build/crossings.txt

$(CROSSING_RUNS): crossing/%: extracted
	mkdir -p build/crossings
	bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); log=build/crossings/$${bench}_$$corner.txt; \
	signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 1 --out build/crossings/$${bench}_$$corner \
	  > $$log 2>&1 || echo "crossing run failed: $$bench at $$corner" | tee -a $$log

# CROSSING MARGINS
# The bandwidth bench once at each crossing, so the model's bandwidth and margin after trim are
# read beyond the sign-off corners. Every crossing runs before the target fails on one that did not pass.
.PHONY: margins
margins: extracted
	failed=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml bandwidth --corner $$corner --samples 0 --out build/margins/$$corner \
	    > build/margins_$$corner.txt 2>&1 || { echo "bandwidth at $$corner failed"; failed=1; }; \
	done; \
	grep -h "^row " $(foreach corner,$(CROSSINGS),build/margins_$(corner).txt) | tee build/margins.txt; \
	exit $$failed

# LOOP BRING-UP
# Step 1 closes the loop on behavioural stand-ins of every block and each later step brings one
# more block to transistors, so step 9 is the whole transistor loop. The steps are independent
# (make -j 2 bringup). They take the corner's header and listed cells from the tt loop run of
# make lock, which is run again when the blocks or the extraction differ from that run's. A step
# that fails leaves its reason in its record and the summary fails on it, so the other steps still
# run and the table shows every step.
BRINGUP_SOURCE := build/lock/spec/loop/tt
BRINGUP_STEPS := $(addprefix bringup_,1 2 3 4 5 6 7 8 9)
.PHONY: bringup bringup_source $(BRINGUP_STEPS)

bringup: $(BRINGUP_STEPS)
	$(PYTHON) -m picklock.bringup summary $(addprefix build/bringup/step_,1 2 3 4 5 6 7 8 9) | tee build/bringup/summary.txt

$(BRINGUP_STEPS): bringup_%: bringup_source
	$(PYTHON) -m picklock.bringup $(BRINGUP_SOURCE) $* build/bringup/step_$* > build/bringup/step_$*.txt || true

bringup_source: extracted
	mkdir -p build/bringup
	test -s $(BRINGUP_SOURCE)/cells.spice && test "$$(cat build/lock.sha256 2>/dev/null)" = "$$($(NETLIST_DIGEST))" || \
	  $(MAKE) -o extracted lock || test -s $(BRINGUP_SOURCE)/cells.spice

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

# PFD AT EVERY START
# The loop bench's bias run alone at every ratio and corner, one run a target (make -j 9 pfdstart),
# each printing which PFD outputs the bias run leaves high and which are still high after its
# clearing edge. Every loop run starts from that last state.
PFDSTART_RUNS := $(foreach ratio,16 18 20,$(foreach corner,tt ss ff,pfdstart/$(ratio)/$(corner)))
.PHONY: pfdstart $(PFDSTART_RUNS)

pfdstart: $(PFDSTART_RUNS)
	grep -H "^start_pfd_high = " $(foreach run,$(PFDSTART_RUNS),build/$(subst /,_,$(run))/spec/loop/$(word 3,$(subst /, ,$(run)))/command.log) \
	  | tee build/pfdstart.txt
	test $$(grep -c "= none$$" build/pfdstart.txt) -eq $(words $(PFDSTART_RUNS))

$(PFDSTART_RUNS): pfdstart/%: extracted
	ratio=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); out=build/pfdstart_$${ratio}_$$corner; \
	rm -rf $$out; PICKLOCK_LOOP_START=1 PICKLOCK_LOOP_N=$$ratio $(SIM) loop --corner $$corner --out $$out > $$out.txt 2>&1 || true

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
