# Low-voltage three-stage buffer on IHP SG13G2

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
VENV := build/venv
BIN := $(CURDIR)/$(VENV)/bin
RUN := PATH="$(BIN):$$PATH"
CONFIG := signoff/buffer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup hold generated pytest signoff test crossings scan clean

all: hold

# SET-UP
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# MAIN JOB
hold: setup
	$(RUN) signoff sim $(CONFIG) hold --corner tt

# GENERATED NETLISTS
generated: setup
	mkdir -p build
	$(BIN)/python ip/rb_string.py build/rb_string.spice
	cmp build/rb_string.spice ip/rb_string.spice

# CHECKS
pytest: setup
	mkdir -p build
	$(RUN) python -m pytest -q -rxX --junitxml=build/pytest.xml tests

# Every configuration runs whole, even after one fails; each log ends in its verdict.
signoff: setup
	mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		$(RUN) signoff run $$config | tee build/signoff_$$name.log || status=1; \
	done; \
	exit $$status

test: generated
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

# RECORDED SWEEPS
# Passives against transistors, outside CI; results go into the design notes.
crossings: setup
	mkdir -p build
	$(RUN) signoff run crossings/buffer.toml | tee build/crossings.log

# Composite units at each corner's drain voltage and the local loop of the
# inner pair; results go into the design notes.
scan: setup
	mkdir -p build
	$(RUN) signoff sim scans/units.toml units local_loop --corner tt,slow_cold,fast_hot --out build/scan | tee build/scan.log

clean:
	rm -rf build
