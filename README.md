# Low-voltage three-stage buffer on IHP SG13G2

This IP is a unity-gain buffer on sg13_lv MOS that holds the 0.3 V electrode-bias and ADC common-mode node of a wearable ECG and bioimpedance front end while it drives 50 to 150 pF. It runs from a rail that sags from 1.32 V to 1.0 V, so it uses three simple gain stages instead of cascodes. One Miller capacitor Cc in series with a nulling resistor Rc runs from the output back to the first-stage output, and a constant-gm beta multiplier sets every transconductance by 1/RB, with RB and Rc in the same rppd units. The circuit is hand-written SPICE in `ip/`, one block a file.

```
             VBP, VBN
  ┌────────┐          ┌─────────────┐  N1  ┌──────────────┐  N2  ┌──────────────┐
  │  bias  ├─────────►│ input_stage ├─────►│ mirror_stage ├─────►│ output_stage ├──┬──► OUT
  │ RB,    │          │ PMOS pair   │      │ NMOS in,     │      │ NMOS common  │  │
  │ start  │          │ NMOS mirror │      │ PMOS 1:8     │      │ source, PMOS │  │
  └───▲────┘          └──▲──────▲───┘      └──────▲───────┘      └──────▲───────┘  │
      │            INP ──┘      └── INN           │                     │          │
      │ PDI, PDB                 N1, N2, D3, VBS  │          VBPO, VBPA │          │
  ┌───┴───────────────────────────────────────────┴─────────────────────┴───────┐  │
  │ power_down: PD trigger, bias sense, ready latch, HOLD, senses and clamps    │  │
  └───▲─────────────────────────────────────────────────────────────────────────┘  │
      │                                             N1 ◄── Cc ── Rc (TRIM1, TRIM0)─┘
      PD
```

| Port | Function |
|---|---|
| VDD, VSS | supply, 1.0 to 1.32 V |
| INP | reference input, 0.3 V |
| INN | feedback input, tied to OUT by the user |
| OUT | buffered node, 50 to 150 pF |
| TRIM1, TRIM0 | static Rc trim, nominal code 2 (TRIM1 high, TRIM0 low) |
| PD | power-down: high turns every current off and leaves OUT high impedance; low is operation |

A power-down block (`ip/power_down.spice`) holds a Schmitt trigger on PD, whose buffered outputs PDI and PDB drive every clamp, the senses, a ready state and the latch that order the wake: the bias starts while N1 and N2 are held, a 2.3 % slice of the output PMOS on VBP lets the loop take OUT, and only then does the output PMOS's own gate line VBPO, fed through Rq (rhigh) from a diode of its own and held by Cq to VDD, come up. The ready state, set once the bias sense reads the core up and reset only by PD, releases the hold, so a load event in operation cannot re-arm the wake, and a PD line on a slow edge or parked part-way sees one threshold.

## Results

Every figure below is from Magic's extracted netlist of the drawn cell with its power-down (wiring capacitance only, MOS fingers merged by `layout/fingers.py`), in the run `signoff run signoff/buffer.toml` of 2026-12-25 at commit 7138101 (in `make signoff`), which met every row and ended SIGNOFF FAIL only on the compensation fault's model_pm entry, now listed in `signoff/pending`, unless its line says otherwise. The specification's rows run with PD low. Each cell is the worst value over the conditions that the row runs at that corner.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| gain (dB) | at least 80 | 84.6 | 84.8 | 84.3 | met |
| ugb (MHz, 1.0 V) | at least 2 | 3.19 | 2.61 | 3.92 | met |
| pm (deg, 50 to 150 pF) | at least 50 | 61.4 | 65.1 | 56.9 | met |
| stable (% overshoot, every trim code) | at most 25 | 6.41 | 2.15 | 13.0 | met |
| startup_off (% of core) | at most 1 | 0.0047 | 0.00037 | 0.029 | met |
| settle (us) | at most 3 | 0.32 | 0.40 | 0.28 | met |
| startup (us) | at most 20 | 7.43 | 7.56 | 7.35 | met |
| yield (share of 40 samples) | at least 0.95 | not run | 1.0 | not run | met |
| offset (mV sigma, 40 samples) | at most 4 | not run | 1.25 | not run | met |
| power (uW at 1.2 V) | at most 700 | 621 | not run | not run | met |
| function_typical (mV) | at most 2 | 0.40 | not run | not run | met |
| function (mV) | at most 2 | 0.62 | 0.64 | 0.63 | met |
| model_ugb (%, model against transistors) | at most 15 | 0.83 | 1.00 | 0.57 | met |
| psrr (dB at 10 kHz, stretch) | at least 40 | 75.7 | 75.2 | 73.5 | met, gates nothing |
| stable_crossed (% overshoot, project row) | at most 25 | 6.15 | 2.96 | 10.8 | met |
| model_pm (deg, fitted model at 100 pF, project row) | at least 50 | 69.6 | 73.5 | 64.3 | met |
| gain_range (dB, input at 0.2 and 0.4 V, project row) | at least 60 | 74.8 | 75.4 | 73.9 | met |
| wake (us, cold and held starts, project row) | at most 20 | 11.03 | 14.10 | 8.72 | met |
| pd_glitch (mV, project row) | at most 20 | 17.00 | 16.73 | 12.23 | met |
| pd_glitch_slow (mV, 10 us PD edges, project row) | at most 20 | 17.64 | 16.74 | 13.20 | met |
| wake_slow (us, 10 us PD edges, project row) | at most 20 | 13.06 | 16.21 | 10.65 | met |
| pd_current (uA of the VDD pin in power-down, 1.32 V, 85 C, project row) | at most 1 | 0.144 | 0.053 | 0.454 | met |
| pd_current_typical (uA of the VDD pin in power-down, 1.2 V, 27 C, project row) | at most 0.05 | 0.016 | not run | not run | met |
| wake_yield (share of the 40 samples, project row) | at least 0.95 | not run | 1.0 | not run | met |
| recover (us, 1 nF at 0 V through 100 Ohm onto OUT, project row) | at most 5 | 2.49 | 2.93 | 2.11 | met |

The row model_ugb holds the Verilog-A macromodel `model/buffer.va` to the extracted cell: the bench fits the model at each corner from block runs of the cell at that corner, then runs both in the loop bench's circuit at 100 pF and the nominal trim code. The unity-gain frequencies read 3.444 MHz on the transistors against 3.415 MHz on the model at tt, 2.605 against 2.579 at slow_cold and 4.254 against 4.230 at fast_hot (`signoff sim signoff/buffer.toml model` at the three corners of 2026-12-26 at commit 3a16b52, on the sign-off run's netlist, whose model_ugb and model_pm read as the table's); the datasheet's section Model gives that run's figures, and the design notes the fitted figures of the cell before its power-down. The project row model_pm holds the fitted model's phase margin to the 50 deg of row pm, so that a compensation network drawn wrong shows in the model too. The project row gain_range holds the loop gain at the ends of the input range, where the input pair and the output units have the least headroom; the function rows' 0.40 to 0.64 mV is the systematic offset of the first-stage mirror, whose two sides sit at different drain voltages.

The power-down's project rows come from one wake deck (`benches/wake.sp`) at every corner with both supply and temperature ends: a cold start (PD high while VDD ramps, OUT from 0 V) and a held start (20 us of power-down after OUT settled at 0.3 V), with PD's edges at 10 ns (rows wake and pd_glitch) and at 10 us (rows wake_slow and pd_glitch_slow, the slow edges timed from PD's mid-swing). The 40 mismatch samples each add a held power-down and a wake after their class-A checks; all 40 woke in 7.68 to 8.42 us with glitches of 8.98 to 12.25 mV. The rows pd_current and pd_current_typical read the VDD pin's current: the benches drive TRIM1 and TRIM0 from sources that draw nothing from VDD, and a TRIM pin tied to VDD (TRIM1 at the nominal code 2) adds the gate current of its 200/1 um trim switch, which they do not include and no run of the project measured. In power-down OUT drifts with the output devices' leakage, by up to -4.05 mV/us at fast_hot, 1.0 V, 85 C; the datasheet gives the rate at each corner and condition, and the PD input's thresholds (rising 0.62 to 0.67 VDD, falling 0.30 to 0.34 VDD, extracted). The drive bench (`benches/drive.sp`) connects 1 nF at 0 V through 100 Ohm to OUT settled at 0.3 V; row recover times OUT back within 0.1 % of its final value, and the bench prints the peak output current over the quiescent supply current, 0.736 to 0.820 in class A (the datasheet gives each corner). The class-A rows on the schematic of the power-down before its PD trigger and ready state (`signoff sim signoff/buffer.toml loop stability step startup hold power psrr --schematic --samples 0` of 2026-12-25, outside CI) read gain 84.23 dB, gain_range 73.82 dB, ugb 2.62 MHz, pm 59.6 deg, stable 10.5 % and settle 0.397 us at worst; they were not rerun on the schematic with the trigger, and the design notes hold the schematic runs of the wake and drive decks with it.

The drawn cell, `signoff run signoff/buffer_core.toml` of 2026-12-25 (extracted, Magic's netlist as it comes):

| Item | Figure | State |
|---|---|---|
| DRC, the kit's KLayout decks (front end, back end and the extra rules; density and antenna rules not run) | no marker | pass |
| LVS against `ip/buffer.spice` | match | pass |
| Extraction | wiring 2785 fF | pass |
| Area | 50074 um2, about 709.9 x 70.5 um | |
| ugb on the extracted cell (MHz, 1.0 V, limit at least 2) | 3.17 tt, 2.59 slow_cold, 3.89 fast_hot | met |

The supply rails are straps on the top metals with the ports at the output stage's end. `make rc` (outside CI) extracts the cell with wiring resistance: on 2026-12-25, on the cell with its power-down, the supply moved by at most 0.019 mV on VDD and 0.130 mV on VSS between the bias block and the output stage over the three corners and both supply and temperature ends, and the worst phase margin (fast_hot, 150 pF, 1.32 V, 85 C) read 57.03 deg with wiring resistance against 56.90 deg on the merged capacitance-only netlist that sign-off uses and 56.02 deg on the unmerged one.

The planted start-up fault `tests/faults/startup_short_pullup.patch` is caught by the row startup_off, the planted power-down fault `tests/faults/pullup_gate_on_vss.patch` (the start-up pull-up's gate left on VSS, so it conducts into its clamp in power-down) by the project row pd_current_typical (0.304 uA at tt), the planted ready-state fault `tests/faults/ready_bypassed.patch` (HOLD released by the bias sense alone, so a load event re-arms the wake) by the project row recover (19.995 us at tt, -20 C, 1.0 V against 5 us), and the planted layout fault `tests/faults/bias_well_merged.patch` (the bias core's n-wells drawn as one, so the K device's well is tied to VDD instead of its own source) is caught by lvs. The planted compensation fault `tests/faults/cc_half_area.patch` (Cc drawn at half its area) is caught twice: by row pm on the transistors (28.7 deg at fast_hot, 150 pF) and by the project row model_pm on the model fitted to the faulty cell (38.4 deg at fast_hot). The open items, with their figures and reasons, are in `signoff/pending`, which CI prints. The design notes (`doc/design_notes.rst`) hold the hand calculations, the budget against simulation, the schematic against extracted figures, the floorplan and each design failure. The review findings, their coverage and the planted faults are in `doc/design_review.rst`. The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, trim codes, every row at each corner, power at each corner and condition, typical curves, the .noise estimate, the model and what changed from the published design.

![Layout of the buffer](doc/buffer_layout.png)

## Use

Two commands do everything on a fresh machine with the kit and tools of this project:

```
make          # installs the Python packages, then runs the hold bench at tt and prints its figures
make test     # what CI runs: the generated netlist check, the layout and its extraction,
              # the pytest tests, the rule script and signoff run on every configuration, whole
```

`make layout` draws the cell with Magic (`layout/buffer.tcl`) into `build/layout/buffer.gds`, extracts it with `signoff extract` and merges the extracted MOS fingers into `build/merged/buffer.spice`, the netlist that every row of `signoff/buffer.toml` simulates. No GDS, Magic view or extracted netlist is committed. `make rules` runs `layout/rules.py`, a KLayout script of our own, on the flattened GDS that `make layout` drew (it draws the cell first when the GDS is missing or older than `layout/buffer.tcl`): it prints the largest distance from any part of an N+ area outside an n-well to a substrate tie (LU.b, at most 20 um) and the smallest space beside a wide line on each metal layer (M1.e, M1.f, M2.e to M5.f and TM2.bR), one `name = value` line each, and exits non-zero on a violation or when it cannot measure. On the drawn cell with its power-down (`make test` of 2026-12-25) it reads 6.38 um to the nearest tie, 0.29 um beside a wide Metal1 line and 0.25 um beside a wide Metal2 line, no wide-line space below 0.48 um on Metal3 to Metal5, no Metal line wider than 10 um except two on Metal5 (the bottom plates of Cc and Cq) with nothing within 1.2 um of them, one wide TopMetal2 line (the VDD strap) with nothing within 10 um of it, and no violation. Every bench but the loop deck runs ngspice's KLU solver (`.option klu`). The loop deck keeps the default solver, because on the extracted netlist KLU moved the sixth printed digit of gain_db, ugb_mhz or offset_mv in 21 of its 48 runs; the supply-rejection deck gave the same digits with KLU at the three corners.

`.ci/run` installs the system packages it needs, calls `make test`, prints `signoff/pending`, the sign-off verdicts and a closing line `N passed, N failed`. The last CI run on a clean clone took 24 min 39 s on 8 cores (2026-12-26 at commit d868b14, the cell with its PD trigger and ready state, with an empty HOME, in a clone beside the shared lock so that the lock was compared: 612 passed, 0 failed; buffer SIGNOFF OPEN, with the compensation fault's model_pm entry in `signoff/pending`, buffer_core SIGNOFF PASS). The run before it, at commit f77d666 on the same circuit, took 32 min 19 s, over the 30 minutes that CI is held to; nothing in the project changed to shorten it, and why the two took different times was not looked into. It was 19 min 2 s before the trigger (commit 4c1f1ee).

Outside CI: `make crossings` runs every row of the specification at two more corners, where MOS and passives are skewed against each other (ff MOS with wcs passives at 85 C and 1.32 V, ss MOS with bcs passives at -20 C and 1.0 V), on the extracted netlist. It includes the whole sign-off configuration, so the model rows and the planted faults of the circuit run there too. It took 28 min 45 s on 8 cores on 2026-12-25 for the cell with its power-down (partly beside `make datasheet`; 14 min 40 s for the repaired cell before it) and ended SIGNOFF PASS, and its results are in the design notes. `make scan` scans the composite units, the local loop of the inner pair and the stage gains at the three corners on the schematic, and `make picture` draws `doc/buffer_layout.png` from the GDS. `make rc` extracts the cell with wiring resistance (`rc/buffer.toml`), runs the rails bench (`measure/rails.py`: the supply drop from the bias block to the output stage) at the three corners and both supply and temperature ends, and the worst pm and ugb cases of the loop bench on that netlist, on the unmerged capacitance-only one and on the merged one (14 min on 2 simulations at a time on 2026-12-25); its results are in the design notes. `make xor REFERENCE=path/to/buffer.gds` compares the drawn cell with an earlier GDS of it (`layout/xor.py`): both flattened, layer by layer and label by label, non-zero on any difference. `make model-sweep` fits the model at the three corners, as the row model_ugb does, and runs it at loads of 10 to 300 pF and every trim code: loop gain, phase margin and closed-loop response, in a table written to `build/model_sweep.md` and printed (19 s on 2 simulations at a time on 2026-12-25, after `make layout`); its results are in the design notes and the datasheet. `make datasheet` runs the datasheet's curve benches (`sheet/buffer.toml`, which includes the sign-off configuration) on the extracted netlist at the three corners, the .noise estimate, the rppd noise check and the 40 mismatch samples, then draws the PNGs in `doc/` with `doc/plots.py` (25 min on 2 simulations at a time on 2026-12-25 for the cell with its power-down, partly beside `make crossings`; the wake deck at the three corners and the longer mismatch samples made it longer than the 8 min 43 s before).

The power-down's recorded runs, outside CI, on the schematic, each recorded in the design notes: `make parked` holds PD for 20 us at 0.45 V and at VDD/2 at the three corners (`scans/parked.sp`); `make logic` follows the power-down's logic through power-on with PD tied low, a held power-down with 10 ns and 10 us PD edges, its wake and the drive event (`scans/logic.sp`); `make senses` runs the wake deck with 4-sigma threshold offsets on the follower floor's MRF and the engage sense's MPE, each direction, at tt (`scans/senses.sp`); and `make wake-mismatch` runs the wake deck's cold and held starts on 40 mismatch samples at tt and fast_hot (`scans/wake_mismatch.toml`). On 2026-12-25 they took 82 s, 153 s, 507 s and 24 min on 2 simulations at a time.

`make model` compiles the model with OpenVAF into `build/buffer.osdi`, which the model bench loads into its own decks; `make test` does it before signoff runs.

## Tools

The project needs ngspice, OpenVAF and Magic with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest, klayout and matplotlib (installed by `make`), and `signoff`, the project's sign-off command, which runs the kit's DRC decks, LVS and extraction of the drawn cell, runs the benches at every corner and judges each figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`. buffer_core ends `SIGNOFF PASS`; buffer, with the compensation fault's model_pm entry pending, ends `SIGNOFF OPEN`; `signoff/pending` still lists the class-AB mode, which is not built, and two headroom targets of the design (the output unit's gds/Id at a 0.2 V drain, and the margin of the first-stage mirror's diode-side top device over its saturation voltage) that are missed while every row passes.

## Files

| Folder | Contents |
|---|---|
| ip/ | the subcircuits; `rb_string.spice` is generated by `rb_string.py` |
| layout/ | `buffer.tcl`, the Magic script of the cell; `extblock.py` (adds the EXTBlock layer of rppd and rhigh and the nSD layer of rhigh, which Magic does not write), `fingers.py` (merges extracted fingers), `rules.py` (our measure of LU.b and the wide-metal spacing rules), `xor.py` (two GDS of the cell compared layer by layer) and `picture.py` |
| benches/ | ngspice decks, one for each bench, and the model bench's decks (`model_*.sp`) |
| measure/ | post-processing scripts that signoff runs after a deck |
| model/ | `buffer.va`, the Verilog-A macromodel; `fit.py` (block figures and the model's parameters), `agreement.py` (the model bench), `sweep.py` and `sweep.toml` (make model-sweep), `spice.py` (puts the decks together and runs them) |
| scans/ | decks run outside CI by `make scan`, `make parked`, `make logic`, `make senses` and `make wake-mismatch` |
| tests/ | pytest tests of the scripts; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| signoff/ | the two configurations (`buffer`, every row; `buffer_core`, the drawn cell), the locked limits and the pending list |
| crossings/ | the configuration of the crossed corners, run by `make crossings` |
| rc/ | the configuration of the resistance extraction and its benches, run by `make rc` |
| sheet/ | the datasheet's configuration and its extra decks (noise, rppd noise, supply rejection and start-up curves, the wake deck at each corner and the PD input's thresholds), run by `make datasheet` |
| doc/ | datasheet, design notes, design review, `plots.py` (draws the datasheet's PNGs) and the PNGs |
