# Low-voltage three-stage buffer on IHP SG13G2

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
VENV := build/venv
BIN := $(CURDIR)/$(VENV)/bin
RUN := PATH="$(BIN):$$PATH"
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/buffer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup hold generated layout gds merged picture pytest rules signoff test crossings scan clean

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

# LAYOUT
# Magic draws the cell in build/layout; rppd then gets the EXTBlock layer that
# Magic does not write. Standard input is closed so that a script error ends Magic.
layout: setup
	$(MAKE) --no-print-directory merged

# The drawing alone, for a planted fault's copy that already holds the venv
gds:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/buffer.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/buffer.gds || { tail -20 build/layout/magic.log; exit 1; }
	$(BIN)/python layout/extblock.py build/layout/buffer.gds

# Magic's extraction of the drawn cell (build/extracted, as buffer_core signs it
# off) with its MOS fingers merged into multi-finger devices: the netlist that
# signoff/buffer.toml simulates for every row, nine times faster per run
merged: gds
	$(RUN) signoff extract signoff/buffer_core.toml buffer
	mkdir -p build/merged
	$(BIN)/python layout/fingers.py build/extracted/buffer.spice build/merged/buffer.spice

# The layout picture of the README and the design notes, outside CI
picture: layout
	$(BIN)/python layout/picture.py build/layout/buffer.gds doc/buffer_layout.png

# CHECKS
pytest: setup
	mkdir -p build
	$(RUN) python -m pytest -q -rxX --junitxml=build/pytest.xml tests

# Our own measure of two of the kit's rules on the drawn cell: every part of an
# N+ area outside a well within 20 um of a substrate tie (LU.b), and the space
# beside wide metal lines. Non-zero on a violation or when it cannot measure.
rules: setup gds
	$(BIN)/python layout/rules.py build/layout/buffer.gds buffer | tee build/rules.log

# Every configuration runs whole, even after one fails; each log ends in its verdict.
signoff: setup
	mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		$(RUN) signoff run $$config | tee build/signoff_$$name.log || status=1; \
	done; \
	exit $$status

test: generated layout
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

# RECORDED SWEEPS
# Passives against transistors, outside CI; results go into the design notes.
crossings: setup
	mkdir -p build
	$(RUN) signoff run crossings/buffer.toml | tee build/crossings.log

# Composite units at each corner's drain voltage, the local loop of the inner
# pair and the stage gains; results go into the design notes.
scan: setup
	mkdir -p build
	$(RUN) signoff sim scans/units.toml units local_loop stages --schematic --corner tt,slow_cold,fast_hot --out build/scan | tee build/scan.log

clean:
	rm -rf build
