# Chirmix: SG13G2 down-conversion mixers. `make test` (CI) and `make signoff` (main job).
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/$(PDK)
PY_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
JOBS ?= $(shell nproc)
export CHIRMIX_JOBS := $(JOBS)
# One id per make invocation: every signoff run writes it into its results and the gate judges
# only results carrying it (a file left by an earlier or crashed run is never judged).
RUN_ID ?= $(shell date -u +%Y%m%dT%H%M%S)-$(shell od -An -N4 -tx4 /dev/urandom | tr -d ' ')
# A stage's exit: 0 pass, 1 rows or checks fail (noted, the job goes on), anything else (2: an
# error, a crash) stops the job at once.
FAILED := $(BUILD)/signoff.failed
ROWS_FAIL = || { rc=$$?; test $$rc -eq 1 || exit $$rc; touch $(FAILED); }

.PHONY: all test signoff signoff-stages bench-ci kpex check-tools venv devices hand spec check-spec open-list clean

all: test

# One-line, actionable failures when the machine lacks a tool or the kit.
check-tools:
	@test -d "$(KIT)/libs.tech/ngspice" || { echo "ERROR: IHP kit not found at $(KIT): set PDK_ROOT to the folder holding ihp-sg13g2"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ERROR: ngspice not on PATH: install ngspice (>= 45, with OSDI) and retry"; exit 1; }
	@command -v xschem >/dev/null || { echo "ERROR: xschem not on PATH: install xschem and retry"; exit 1; }
	@command -v klayout >/dev/null || { echo "ERROR: klayout not on PATH: the kit's DRC/LVS scripts need KLayout >= 0.30"; exit 1; }
	@test -f "$(KIT)/libs.tech/ngspice/.spiceinit" || { echo "ERROR: $(KIT)/libs.tech/ngspice/.spiceinit missing: the kit install is incomplete"; exit 1; }

$(VENV)/.stamp: pyproject.toml
	$(PY_BASE) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

venv: $(VENV)/.stamp

# The open list is printed whatever the tests' outcome, then pytest's closing line again (so
# the run still ends on it); the exit is pytest's (or 2 if the list cannot be read).
test: check-tools venv
	$(PY) -m chirmix.spec show specs/mixer.yaml
	@mkdir -p $(BUILD)
	$(PY) -m pytest -q -n 2 --dist loadfile --no-loadscope-reorder tests 2>&1 | tee $(BUILD)/pytest.log; \
	  rc=$${PIPESTATUS[0]}; echo; $(PY) -m chirmix.openlist show || rc=2; echo; \
	  grep -E '^(=+ )?[0-9]+ (passed|failed|error)' $(BUILD)/pytest.log | tail -n 1; exit $$rc

# The whole open list: every failing item and every part not built or not run yet.
open-list: venv
	$(PY) -m chirmix.openlist show

# Device tables from the kit's models (committed CSV + plot).
devices: check-tools venv
	$(PY) -m chirmix.devices --out reports/devices

# Hand analysis computed from the device tables.
hand: devices
	$(PY) -m chirmix.hand --devices reports/devices --out docs/hand_analysis.md --json $(BUILD)/hand/hand.json

spec: venv
	$(PY) -m chirmix.spec show specs/mixer.yaml

# Hold a results file against the table: make check-spec RESULTS=path.json
check-spec: venv
	$(PY) -m chirmix.spec check specs/mixer.yaml $(RESULTS)

# CI short form of the schematic benches, then the gate: every failing row must be a listed open
# row (specs/open_rows.yaml) and every listed row must still fail. (make test runs the same.)
bench-ci: check-tools venv
	$(PY) -m chirmix.signoff --block scm --set ci --run-id $(RUN_ID) || test $$? -eq 1
	$(PY) -m chirmix.gate --block scm --set ci --run-id $(RUN_ID)
	$(PY) -m chirmix.signoff --block scm --set ci --view pex --run-id $(RUN_ID) || test $$? -eq 1
	$(PY) -m chirmix.gate --block scm --set ci --view pex --run-id $(RUN_ID)
	$(PY) -m chirmix.signoff --block gilbert --set ci --run-id $(RUN_ID) || test $$? -eq 1
	$(PY) -m chirmix.gate --block gilbert --set ci --run-id $(RUN_ID)
	$(PY) -m chirmix.signoff --block gilbert --set ci --view pex --run-id $(RUN_ID) || test $$? -eq 1
	$(PY) -m chirmix.gate --block gilbert --set ci --view pex --run-id $(RUN_ID)

# klayout-pex, the extraction peer, in its own venv of the machine's Python 3.12. Where it does
# not install, the reason is printed, the kpex column of the datasheet says "unavailable" and the
# exit is 1: an open item (specs/open_rows.yaml), never a pass.
kpex: venv
	$(PY) -m chirmix.extract.kpex_peer --install

# Main job, one at a time per build/ (flock: a second make signoff is refused, exit 2). Every
# stage runs even when an earlier one reports failing rows or a DRC/LVS problem (exit 1); an
# error (exit 2: a crash, a failed run) stops it. Each signoff run is followed by the gate on
# that run's results against specs/open_rows.yaml (the signoff set's failing items are listed
# there). The open list is printed at the end; the last line fails if anything did.
signoff: check-tools venv
	@mkdir -p $(BUILD)
	@flock -n -E 3 $(BUILD)/signoff.lock $(MAKE) --no-print-directory signoff-stages RUN_ID=$(RUN_ID) \
	  || { rc=$$?; if test $$rc -eq 3; then echo "ERROR: another make signoff holds $(BUILD)/signoff.lock: one signoff per build/"; exit 2; fi; exit $$rc; }

signoff-stages: devices hand
	$(PY) -m chirmix.spec show specs/mixer.yaml
	@rm -f $(FAILED); echo "make signoff: run id $(RUN_ID)"
	$(PY) -m chirmix.layout.scm_block $(ROWS_FAIL)
	$(PY) -m chirmix.signoff --block scm --set signoff --run-id $(RUN_ID) $(ROWS_FAIL)
	$(PY) -m chirmix.gate --block scm --set signoff --run-id $(RUN_ID) $(ROWS_FAIL)
	$(PY) -m chirmix.signoff --block scm --set signoff --view pex --run-id $(RUN_ID) $(ROWS_FAIL)
	$(PY) -m chirmix.gate --block scm --set signoff --view pex --run-id $(RUN_ID) $(ROWS_FAIL)
	$(PY) -m chirmix.extract.kpex_peer --install $(ROWS_FAIL)
	$(PY) -m chirmix.signoff --block scm --set ci --ref-set signoff --view pex --variant kpex --run-id $(RUN_ID) $(ROWS_FAIL)
	$(PY) -m chirmix.signoff --block scm --set signoff --report-only
	$(PY) -m chirmix.rfpath
	$(PY) -m chirmix.layout.gilbert_block $(ROWS_FAIL)
	$(PY) -m chirmix.signoff --block gilbert --set signoff --run-id $(RUN_ID) $(ROWS_FAIL)
	$(PY) -m chirmix.gate --block gilbert --set signoff --run-id $(RUN_ID) $(ROWS_FAIL)
	$(PY) -m chirmix.signoff --block gilbert --set signoff --view pex --run-id $(RUN_ID) $(ROWS_FAIL)
	$(PY) -m chirmix.gate --block gilbert --set signoff --view pex --run-id $(RUN_ID) $(ROWS_FAIL)
	$(PY) -m chirmix.signoff --block gilbert --set ci --ref-set signoff --view pex --variant kpex --run-id $(RUN_ID) $(ROWS_FAIL)
	$(PY) -m chirmix.signoff --block gilbert --set signoff --report-only
	$(PY) -m chirmix.compare
	$(PY) -m chirmix.openlist show
	@if test -f $(FAILED); then echo "signoff: some rows or layout checks FAIL (see reports/*/datasheet.md and the open list above)"; exit 1; fi

clean:
	rm -rf $(BUILD)
