SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CONFIG := signoff/picklock.toml
PYTHON := python3
CORES := $(shell nproc)
SIM := signoff sim $(CONFIG)

.PHONY: test unit signoff pending lock vco divshort biascheck pfdcp bringup

# CI
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG) -j $(CORES)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# DESIGN RUNS
lock:
	$(SIM) loop --corner tt --out build/lock
	$(PYTHON) -m picklock.plot_lock build/lock/spec/loop/tt doc/plots/lock_tt.png

vco:
	$(SIM) vco --corner tt --out build/vco
	$(PYTHON) -m picklock.plot_vco build/vco/spec/vco/tt doc/plots/vco_tuning_tt.png

pfdcp divshort biascheck:
	for corner in tt ss ff; do $(SIM) $@ --corner $$corner --out build/$@_$$corner || exit 1; done

# LOOP BRING-UP
# Each step swaps one more block from its behavioural stand-in to transistors.
BRINGUP_STEPS := \
	vco_core,vco_wires,div2_tspc,div8910_tspc,pfd,pump_prop,pump_int,bias,outbuf \
	vco_core,vco_wires,div2_tspc,div8910_tspc,pfd,pump_prop,pump_int,outbuf \
	vco_core,vco_wires,div2_tspc,div8910_tspc,pump_prop,pump_int,outbuf \
	vco_core,vco_wires,div2_tspc,div8910_tspc,pump_int,outbuf \
	vco_core,vco_wires,div2_tspc,div8910_tspc,outbuf \
	vco_core,vco_wires,div2_tspc,div8910_tspc \
	vco_core,vco_wires,div2_tspc \
	vco_core,vco_wires

bringup:
	step=0; for standins in $(BRINGUP_STEPS); do \
	  step=$$((step + 1)); \
	  PICKLOCK_STANDINS=$$standins $(SIM) loop --corner tt --out build/bringup_$$step \
	    | tee build/bringup_$$step.txt || exit 1; \
	done
