# bocage-tx build and benches

SHELL := /bin/bash
CONFIG := signoff/bocage_tx.toml
CORE_CONFIG := signoff/bocage_core.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR ?= /tmp

include logic.mk

.PHONY: all venv test envdet typical corners mismatch model sparam logic flow layout layout-png datasheet-plots extract crossings sweep-linearity check pending clean compare-extraction

all: venv cosim

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# single benches at the typical corner
envdet: all
	signoff sim $(CONFIG) envdet --corner tt --out build/sim/envdet

typical: all extract
	signoff sim $(CONFIG) typical --corner tt --out build/sim/typical

sparam: all extract
	signoff sim $(CONFIG) sparam --corner tt --out build/sim/sparam

# calibration logic testbench and reset test, once
logic: venv
	signoff sim $(CONFIG) logic --out build/sim/logic

# every specified corner or sample
corners: all extract
	for corner in tt ss_cold ss_hot ff_cold; do \
	  signoff sim $(CONFIG) corners channel26 --corner $$corner --out build/sim/corners_$$corner || exit 1; \
	done

mismatch: all extract
	signoff sim $(CONFIG) mismatch --corner tt --samples 20 --out build/sim/mismatch

# model fitted at every corner and compared with one transistor calibration
model: all extract
	for corner in tt ss_cold ss_hot ff_cold; do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/sim/model_$$corner || exit 1; \
	done

# calibration logic through the stock OpenROAD flow
flow: venv
	$(PYTHON) flow/run_flow.py build/flow

# shortest bench of each block at the range crossings, outside CI
CROSSINGS := slow_cold fast_hot_low ss_low_rc ff_high_rc
crossings: all extract
	for corner in $(CROSSINGS); do \
	  for bench in envdet trip sparam mismatch; do \
	    signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/sim/crossings_$${bench}_$$corner || exit 1; \
	  done; \
	done
	signoff sim bench/crossings.toml headroom --corner slow_cold --samples 0 \
	  --out build/sim/crossings_headroom_slow_cold

# transistor compression and two-tone sweeps at the calibrated code, outside CI
# Both corners run even when the first fails, so that each leaves its record.
SWEEP_CORNERS := tt ss_cold
sweep-linearity: all extract
	@status=0; \
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim bench/sweeps.toml sweep --corner $$corner --out build/sim/sweep_$$corner || status=1; \
	done; \
	$(PYTHON) -m model.plot_sweeps $(foreach corner,$(SWEEP_CORNERS),--corner $(corner)=build/sim/sweep_$(corner)) \
	  || status=1; \
	exit $$status

# drawn core, every cell and its GDS into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_CELL ?= bocage_core

layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bocage_core.tcl < /dev/null 2>&1 \
	  | tee build/layout.log | grep --line-buffered '^bocage'
	@grep -q '^bocage_core: done' build/layout.log || { tail -20 build/layout.log; exit 1; }

# extracted core, alone, then its parallel fingers merged for the benches
extract: layout
	signoff extract layout/extract.toml bocage_core
	@mkdir -p build/merged
	$(PYTHON_EXE) layout/merge_fingers.py build/extracted/bocage_core.spice build/merged/bocage_core.spice

# datasheet figures from the last signoff run of bocage_tx
datasheet-plots: venv
	$(PYTHON) -m measure.datasheet_plots build/signoff/bocage_tx doc/figures

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/$(LAYOUT_CELL).gds doc/layout.png

pending:
	@echo "signoff/pending:"
	@grep -v '^[[:space:]]*$$' signoff/pending

# every configuration in signoff/, each run whole
check: all test extract
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build

# merged against flat extracted core, open loop at a fixed code per corner, outside CI
# Every corner runs even when one fails, so that each leaves its record.
COMPARE_CORNERS := tt ss_cold ss_hot ff_cold
compare-extraction: all extract
	@status=0; \
	for corner in $(COMPARE_CORNERS); do \
	  signoff sim bench/extraction.toml compare --corner $$corner --out build/sim/compare_$$corner || status=1; \
	done; \
	exit $$status
