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

.PHONY: all test signoff bench-ci kpex check-tools venv devices hand spec check-spec clean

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

test: check-tools venv
	$(PY) -m chirmix.spec show specs/mixer.yaml
	$(PY) -m pytest -q -n 2 --dist loadfile --no-loadscope-reorder tests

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
	$(PY) -m chirmix.signoff --block scm --set ci || test $$? -eq 1
	$(PY) -m chirmix.gate --block scm --set ci
	$(PY) -m chirmix.signoff --block scm --set ci --view pex || test $$? -eq 1
	$(PY) -m chirmix.gate --block scm --set ci --view pex
	$(PY) -m chirmix.signoff --block gilbert --set ci || test $$? -eq 1
	$(PY) -m chirmix.gate --block gilbert --set ci
	$(PY) -m chirmix.signoff --block gilbert --set ci --view pex || test $$? -eq 1
	$(PY) -m chirmix.gate --block gilbert --set ci --view pex

# klayout-pex, the extraction peer, in its own venv of the machine's Python 3.12. Where it does
# not install, the reason is printed and the kpex column of the datasheet says "unavailable".
kpex: venv
	$(PY) -m chirmix.extract.kpex_peer --install

# Main job. Every stage runs even when an earlier one reports a failing row or a DRC/LVS
# problem (exit 1); an error (exit 2, a failed run) stops it. The last line fails if anything did.
signoff: check-tools venv devices hand
	$(PY) -m chirmix.spec show specs/mixer.yaml
	@rm -f $(BUILD)/signoff.failed; mkdir -p $(BUILD)
	$(PY) -m chirmix.layout.scm_block || { test $$? -eq 1 && touch $(BUILD)/signoff.failed; }
	$(PY) -m chirmix.signoff --block scm --set signoff || { test $$? -eq 1 && touch $(BUILD)/signoff.failed; }
	$(PY) -m chirmix.signoff --block scm --set signoff --view pex || { test $$? -eq 1 && touch $(BUILD)/signoff.failed; }
	$(MAKE) --no-print-directory kpex
	$(PY) -m chirmix.signoff --block scm --set ci --ref-set signoff --view pex --variant kpex || { test $$? -eq 1 && touch $(BUILD)/signoff.failed; }
	$(PY) -m chirmix.signoff --block scm --set signoff --report-only
	$(PY) -m chirmix.rfpath
	$(PY) -m chirmix.layout.gilbert_block || { test $$? -eq 1 && touch $(BUILD)/signoff.failed; }
	$(PY) -m chirmix.signoff --block gilbert --set signoff || { test $$? -eq 1 && touch $(BUILD)/signoff.failed; }
	$(PY) -m chirmix.signoff --block gilbert --set signoff --view pex || { test $$? -eq 1 && touch $(BUILD)/signoff.failed; }
	$(PY) -m chirmix.signoff --block gilbert --set ci --ref-set signoff --view pex --variant kpex || { test $$? -eq 1 && touch $(BUILD)/signoff.failed; }
	$(PY) -m chirmix.signoff --block gilbert --set signoff --report-only
	$(PY) -m chirmix.compare
	@if test -f $(BUILD)/signoff.failed; then echo "signoff: some rows or layout checks FAIL (see reports/*/datasheet.md)"; exit 1; fi

clean:
	rm -rf $(BUILD)
