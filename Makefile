SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/capmeter.toml
CORNER ?= tt
JOBS ?= 4

.PHONY: all frontend tables sizing layout crossings test check pending clean

# MAIN JOB: the front end at typical for the three MEMS steps
all: frontend

frontend: layout
	$(SIGNOFF) sim $(CONFIG) frontend --corner $(CORNER) --at cx_step=-50f,0,50f --samples 0 -j 3

# SIZING
tables:
	$(PYTHON) sizing/gmid.py

sizing: tables
	$(PYTHON) sizing/bias.py
	$(PYTHON) sizing/dac_unit.py
	$(PYTHON) sizing/comparator.py
	$(PYTHON) sizing/inverter_delay.py
	$(PYTHON) sizing/switches.py

# LAYOUT (build/gds, never committed)
layout:
	$(PYTHON) layout/dac_array.py

# CROSSINGS: each block's shortest bench where the corners' conditions part, outside CI
crossings: layout
	SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) crossings/run.sh

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

check: test
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

clean:
	rm -rf build
