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

# A recipe that fails leaves no half-made file behind
.DELETE_ON_ERROR:

.PHONY: all setup hold generated layout gds merged picture xor model pytest rules signoff test crossings scan senses parked logic wake-mismatch model-sweep rc datasheet clean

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
# Magic draws the cell in build/layout; rppd and rhigh then get the EXTBlock
# layer, and rhigh the nSD layer, that Magic does not write. Standard input
# is closed so that a script error ends Magic.
layout: setup
	$(MAKE) --no-print-directory merged

# The drawing alone, always redrawn, for a planted fault's copy that already
# holds the venv
gds:
	rm -f build/layout/buffer.gds
	$(MAKE) --no-print-directory build/layout/buffer.gds

build/layout/buffer.gds: layout/buffer.tcl layout/extblock.py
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

# The drawn cell against an earlier GDS of it (REFERENCE=path), flattened, layer
# by layer and label by label, outside CI. Non-zero on any difference.
xor: setup build/layout/buffer.gds
	@test -n "$(REFERENCE)" || { echo "name the earlier GDS: make xor REFERENCE=path/to/buffer.gds"; exit 2; }
	$(BIN)/python layout/xor.py $(REFERENCE) build/layout/buffer.gds buffer | tee build/xor.log

# MODEL
# The Verilog-A macromodel, compiled by OpenVAF; the model bench of
# signoff/buffer.toml loads it into its own decks.
model: build/buffer.osdi

build/buffer.osdi: model/buffer.va
	mkdir -p build
	openvaf model/buffer.va -o $@

# CHECKS
pytest: setup
	mkdir -p build
	$(RUN) python -m pytest -q -rxX --junitxml=build/pytest.xml tests

# Our own measure of two of the kit's rules on the drawn cell: every part of an
# N+ area outside a well within 20 um of a substrate tie (LU.b), and the space
# beside wide metal lines. Non-zero on a violation or when it cannot measure.
# The GDS that make layout drew is measured as it is; it is drawn only when it
# is missing or older than its script.
rules: setup build/layout/buffer.gds
	$(BIN)/python layout/rules.py build/layout/buffer.gds buffer | tee build/rules.log

# Every configuration runs whole, even after one fails; each log ends in its verdict.
signoff: setup model
	mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		$(RUN) signoff run $$config | tee build/signoff_$$name.log || status=1; \
	done; \
	exit $$status

test: generated layout model
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

# RECORDED SWEEPS
# Passives against transistors, outside CI; results go into the design notes.
crossings: setup model
	mkdir -p build
	$(RUN) signoff run crossings/buffer.toml | tee build/crossings.log

# Composite units at each corner's drain voltage, the local loop of the inner
# pair and the stage gains; results go into the design notes.
scan: setup
	mkdir -p build
	$(RUN) signoff sim scans/units.toml units local_loop stages --schematic --corner tt,slow_cold,fast_hot --out build/scan | tee build/scan.log

# PD parked for 20 us at 0.45 V and at VDD/2 with the buffer settled: OUT's
# largest distance from 0.3 V, the supply current parked and whether OUT is
# back within 1 mV after PD returns low; the records in build/parked hold OUT,
# the supply current and the power-down's logic nodes.
parked: setup
	mkdir -p build
	$(RUN) signoff sim scans/parked.toml parked --schematic --corner tt,slow_cold,fast_hot -j 2 --out build/parked | tee build/parked.log

# The power-down's logic on the schematic through power-on with PD tied low,
# a held power-down with 10 ns and 10 us PD edges, its wake and the drive event:
# the logic nodes' levels at set instants, when the ready state, HOLD and REL
# switch in the wake, and what the load event does to VBS, CU, the ready
# state, HOLD, REL and VBPO; the records in build/logic hold the nodes.
logic: setup
	mkdir -p build
	$(RUN) signoff sim scans/units.toml logic --schematic --corner tt,slow_cold,fast_hot --at edge=10n,10u -j 2 --out build/logic | tee build/logic.log

# The wake deck with threshold offsets of 4 sigma (the kit's Pelgrom figures)
# on the follower floor's MRF (1.9 mV sigma at 1/4 um) and the engage sense's MPE
# (3.7 mV), in each direction, at tt at its own supply and temperature and at
# the condition of the largest glitch (1.32 V, -20 C)
senses: setup
	mkdir -p build
	$(RUN) signoff sim scans/units.toml senses --schematic --corner tt --at floor_mv=-7.8,0,7.8 --at engage_mv=-14.8,0,14.8 --at vdd=1.2,1.32 --at temp=27,-20 -j 2 --out build/senses | tee build/senses.log

# The wake deck's cold and held starts on 40 mismatch samples at tt and
# fast_hot (MISMATCH_CORNERS=tt for one): the range and worst sample of the
# wake and the glitch, then each sample's.
MISMATCH_CORNERS ?= tt,fast_hot

wake-mismatch: setup
	mkdir -p build
	$(RUN) signoff sim scans/wake_mismatch.toml wake_samples --schematic --samples 40 --corner $(MISMATCH_CORNERS) -j 2 --out build/wake_mismatch | tee build/wake_mismatch.log
	awk -F, 'NR > 1 {line[$$2] = line[$$2] sprintf("  %s = %s %s", $$1, $$3, $$4)} END {for (where in line) print where ":" line[where]}' build/wake_mismatch/spec/values.csv | sort -V | tee -a build/wake_mismatch.log

# The model, fitted at each corner, over loads and trim codes: loop gain and
# closed-loop response on the extracted netlist's fit, outside CI.
model-sweep: setup model
	@test -s build/merged/buffer.spice || { echo "build/merged/buffer.spice is missing: make layout first"; exit 1; }
	rm -rf build/model_sweep
	$(RUN) signoff sim model/sweep.toml model_sweep --corner tt,slow_cold,fast_hot -j 2 --out build/model_sweep | tee build/model_sweep.log
	$(RUN) python model/sweep.py --collect build/model_sweep --table build/model_sweep.md

# Wiring resistance, outside CI: Magic's extraction with resistance, the supply
# drop from the bias block to the output stage at every corner and supply and
# temperature end, and the worst cases of pm (fast_hot, 150 pF) and ugb
# (slow_cold, 1.0 V) on that netlist, on the unmerged capacitance-only one and
# on the merged one that sign-off simulates. Results go into the design notes.
RC_NETLISTS := rc/netlist extracted merged

rc: layout
	rm -rf build/rc
	mkdir -p build/rc
	$(RUN) signoff extract rc/buffer.toml buffer -D netlist= --to build/rc/netlist --out build/rc/extract
	$(RUN) signoff sim rc/buffer.toml rails --corner tt,slow_cold,fast_hot --at vdd=1.0,1.32 --at temp=-20,85 -j 2 --out build/rc/rails | tee build/rc/rails.log
	for netlist in $(RC_NETLISTS); do \
		name=$$(echo $$netlist | tr / _); \
		$(RUN) signoff sim rc/buffer.toml loop -D netlist=build/$$netlist/buffer.spice --corner fast_hot --at cload=150p --at vdd=1.0,1.32 --at temp=-20,85 -j 2 --out build/rc/pm_$$name | tee build/rc/pm_$$name.log || exit 1; \
		$(RUN) signoff sim rc/buffer.toml loop -D netlist=build/$$netlist/buffer.spice --corner slow_cold --at vdd=1.0 --at temp=-20,85 -j 2 --out build/rc/ugb_$$name | tee build/rc/ugb_$$name.log || exit 1; \
	done

# DATASHEET
# The curves of the datasheet on the extracted netlist of the drawn cell, outside
# CI: noise, the rppd noise check, supply rejection, start-up, loop gain, the
# 200 mV step and the wake from power-down at the three corners of the
# specification, and the offset of the 40 mismatch samples at slow_cold;
# doc/plots.py draws them into doc/ and prints the noise, supply rejection and
# wake figures; the PD input's thresholds at both supply ends.
datasheet: layout
	rm -rf build/sheet
	mkdir -p build/sheet
	$(RUN) signoff sim sheet/buffer.toml noise rppd_noise psrr_curve startup_curve loop_curve step_curve wake_curve -j 2 --corner tt,slow_cold,fast_hot --out build/sheet/curves | tee build/sheet/curves.log
	$(RUN) signoff sim sheet/buffer.toml mismatch -j 2 --corner slow_cold --out build/sheet/mismatch | tee build/sheet/mismatch.log
	$(RUN) signoff sim sheet/buffer.toml pd_threshold -j 2 --corner tt,slow_cold,fast_hot --at vdd=1.0,1.32 --out build/sheet/pd_threshold | tee build/sheet/pd_threshold.log
	$(BIN)/python doc/plots.py --curves build/sheet/curves --mismatch build/sheet/mismatch --out doc | tee build/sheet/plots.log

clean:
	rm -rf build
