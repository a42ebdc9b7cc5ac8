# bocage-tx build and benches

SHELL := /bin/bash
CONFIG := signoff/bocage_tx.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR ?= /tmp

include logic.mk

.PHONY: all venv test envdet typical corners mismatch sparam check pending clean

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

typical: all
	signoff sim $(CONFIG) typical --corner tt --out build/sim/typical

sparam: all
	signoff sim $(CONFIG) sparam --corner tt --out build/sim/sparam

# every specified corner or sample
corners: all
	for corner in tt ss_cold ss_hot ff_cold; do \
	  signoff sim $(CONFIG) corners --corner $$corner --out build/sim/corners_$$corner || exit 1; \
	done

mismatch: all
	signoff sim $(CONFIG) mismatch --corner tt --samples 20 --out build/sim/mismatch

pending:
	@echo "signoff/pending:"
	@grep -v '^[[:space:]]*$$' signoff/pending

check: all test
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
