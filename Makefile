SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/capmeter.toml
CORNER ?= tt
JOBS ?= 4

.PHONY: all frontend frontend-full tables sizing layout crossings test check pending clean

# MAIN JOB: the front end at typical for the three MEMS steps
all: frontend

frontend: layout
	$(SIGNOFF) sim $(CONFIG) frontend --corner $(CORNER) --at cx_step=-50f,0,50f --samples 0 -j 3

# The product's warm-up of 1024 cycles, once at tt, outside CI
frontend-full: layout
	$(SIGNOFF) sim benches/outside_ci.toml frontendfull --corner tt --at cx_step=50f --at warmup=1024 --samples 0 --out build/signoff/frontend-full

# SIZING
tables:
	$(PYTHON) sizing/gmid.py

sizing: tables
	$(PYTHON) sizing/bias.py
	$(PYTHON) sizing/dac_unit.py
	$(PYTHON) sizing/comparator.py
	$(PYTHON) sizing/inverter_delay.py
	$(PYTHON) sizing/switches.py
	$(PYTHON) sizing/noise_floor.py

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

# SEQUENCER: Icarus testbenches and the stock flow, in work folders under /tmp
.PHONY: seqbench seqreset seqflow

seqbench:
	rtl/bench/run.sh sequencer_tb failures

seqreset:
	rtl/bench/run.sh reset_tb unknown_outputs

seqflow:
	flow/seqflow.sh

# MODEL, outside CI: the model's block runs at each corner without the transistor front end,
# the sweep over step and code from them, and the comparator's seeded noise check at tt
.PHONY: model-sweep noise-check
MODEL_CORNERS := tt ss_cold ff_hot

model-sweep: layout
	rm -rf build/model/runs
	for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim benches/outside_ci.toml modelblocks --corner $$corner --at cx_step=50f --samples 0 --out build/model/runs/$$corner || exit 1; \
	done
	$(PYTHON) -m capmeter.model_sweep build/model/runs build/model

noise-check: layout
	$(SIGNOFF) sim benches/outside_ci.toml noisecheck --corner tt --at cx_step=50f --samples 0 --out build/model/noise_check

# MISMATCH, outside CI: fixed-seed draws of the whole front end at +50 fF at tt and at ff, 85 C
# and 1.08 V, then their statistics into doc/mismatch.rst and build/mismatch/summary.json.
# Every point runs even when one before it failed, and the statistics step fails on any
# missing draw. signoff reads no stdin here, because the loop's input is the command list.
.PHONY: mismatch
MISMATCH_SAMPLES ?= 30
MISMATCH_JOBS ?= 3
MISMATCH_OUT := build/mismatch

mismatch: layout
	rm -rf $(MISMATCH_OUT)
	mkdir -p $(MISMATCH_OUT)
	$(PYTHON) -m capmeter.mismatch commands --samples $(MISMATCH_SAMPLES) --jobs $(MISMATCH_JOBS) --out $(MISMATCH_OUT) | \
	while read -r point words; do \
	  echo "$(SIGNOFF) $$words" > $(MISMATCH_OUT)/$$point.cmd; \
	  git rev-parse --short HEAD > $(MISMATCH_OUT)/$$point.tree; \
	  git status --porcelain -- cells benches capmeter layout rtl signoff >> $(MISMATCH_OUT)/$$point.tree; \
	  code=0; \
	  /usr/bin/time -f '%e %U %S' -o $(MISMATCH_OUT)/$$point.time $(SIGNOFF) $$words < /dev/null > $(MISMATCH_OUT)/$$point.log 2>&1 || code=$$?; \
	  echo $$code > $(MISMATCH_OUT)/$$point.rc; \
	  echo "$$point: signoff exit $$code, $$(cat $(MISMATCH_OUT)/$$point.time) s wall, user, system"; \
	done
	$(PYTHON) -m capmeter.mismatch report --samples $(MISMATCH_SAMPLES) --out $(MISMATCH_OUT)

# DATASHEET from the last signoff run of the front end, the model's sweep and the mismatch draws;
# name the three runs, for example RUN_LABEL="clean-clone CI run of commit abc1234"
.PHONY: datasheet
datasheet:
	@[ -n "$(RUN_LABEL)" ] && [ -n "$(SWEEP_LABEL)" ] && [ -n "$(MISMATCH_LABEL)" ] || { echo "make datasheet needs RUN_LABEL, SWEEP_LABEL and MISMATCH_LABEL" >&2; exit 1; }
	$(PYTHON) doc/datasheet.py --run build/signoff/capmeter --label "$(RUN_LABEL)" --sweep-label "$(SWEEP_LABEL)" \
	  --mismatch $(MISMATCH_OUT)/summary.json --mismatch-label "$(MISMATCH_LABEL)"
