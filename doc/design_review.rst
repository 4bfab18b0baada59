Design review
=============

The architecture was reviewed before design work, again by a second reading of
it against the specification, and once more when the gain was moved to
composite NMOS devices and the cell was drawn, and the drawn cell was reviewed
again before its repairs. Each finding below gives the
failing case, its severity, the fix, the test or run that covers it, and its
state after ``signoff run signoff/buffer.toml`` and ``signoff run
signoff/buffer_core.toml`` of 2026-12-25 on the repaired cell, both on Magic's
extracted netlist of the drawn cell. "Met" means the covering rows and tests ran and passed. Figures
are worst cases over the three corners. Runs outside CI are named as in the
design notes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - The first 0 dB crossing of the loop gain cannot see the inner pole pair of
       N2 and OUT, so a buffer that rings or oscillates at 50 pF can show a large
       margin.
     - serious
     - pm_deg is the smallest margin over every crossing; small 10 mV steps at
       50, 100 and 150 pF and every trim code; the same steps in each mismatch
       sample.
     - Rows pm, stable and yield; the two-crossing cases in
       tests/test_measure_loop.py.
     - Met: 56.1 deg, 13.8 %, yield 1.0 (extracted).
   * - 2
     - A2 of 12 to 14 dB cannot be built, because the N2 diode shares its gate
       voltage with the output device.
     - serious
     - A2 near 6 dB (5.54 to 6.44 dB over the corners, make scan); A1 and A3
       from composite NMOS devices (finding 10), not longer channels.
     - Row gain at every corner, 1.0 and 1.32 V, both temperature ends.
     - Met: 84.06 dB at fast_hot, 85 C, 1.0 V (extracted).
   * - 3
     - Rc set against an output pole that this topology does not have gives
       8 kOhm, which adds lag in the local loop and a second crossing at 50 pF.
     - serious
     - Zero at or just above the inner pair: Rc of 1.13 to 2.27 kOhm over the
       trim codes, 1.51 kOhm nominal.
     - Rows pm and stable at every trim code.
     - Met.
   * - 4
     - The start-up injected into the wrong node and released on a level a
       weak-inversion core never reaches; a core settled at the wrong current
       still passed the settling figure.
     - serious
     - Injector sinks current from the PMOS gate line, sensed by a copy of the
       NMOS diode against a long pull-up; settling only counts within 1.5x of the
       design current; row startup_off.
     - Rows startup and startup_off; the wrong-current cases in
       tests/test_measure_startup.py; the planted fault startup_short_pullup.
     - Met: 11.4 us worst, 0.029 % (extracted); the fault is caught.
   * - 5
     - A failed operating point becomes the end of a transient, so AC figures
       can come from a dead bias; the 0.1 % band is below the default tolerance.
     - serious
     - AC benches print the core current and OUT minus the reference, and the
       run fails outside 1.5x or beyond 20 mV; the step bench runs at reltol 1e-4.
     - Rows function and function_typical; the dead-bias cases in
       tests/test_measure_oppoint.py and tests/test_measure_loop.py.
     - Met: 0.61 mV and 0.36 mV (extracted).
   * - 6
     - UGB falls to 1.89 MHz at ss, wcs, 85 C, 1.0 V with a small pair and an
       NMOS core with its well at the rail.
     - serious
     - PMOS core with the K device's well on its source; pair W/L of 40; Cc set
       from the simulated UGB at that condition.
     - Row ugb at every corner at 1.0 V, both temperature ends.
     - Met: 2.59 MHz (extracted); 2.57 MHz on buffer_core's unmerged netlist.
   * - 7
     - Transmission-gate trim switches do not conduct at the N1 level at 1.0 V,
       slow and cold.
     - moderate
     - NMOS-only switches of 200/1 um; 30 Ohm at ss, -20 C, 1.0 V, 8 % of one
       unit (first cut's op run outside CI; the switches are unchanged).
     - Row stable at every trim code and 50, 100 and 150 pF.
     - Met.
   * - 8
     - Headroom is tightest at both ends; a long weak NMOS mirror would leave N1
       below 0.1 V at ff, 85 C.
     - moderate
     - N1 window, raised to 0.33 to 0.5 V for the composite mirror (finding
       11). N1 reads 0.335 V at fast_hot and 0.427 V at slow_cold (make scan).
     - Rows settle and gain at fast_hot.
     - Met: settle 0.304 us, gain 84.06 dB at fast_hot (extracted).
   * - 9
     - Start-up leakage is worst at ff MOS with wcs passives, 85 C, 1.32 V, a
       crossing the plan did not list.
     - moderate
     - Crossings run outside CI by ``make crossings``: ff MOS with wcs passives
       (85 C, 1.32 V) and ss MOS with bcs passives (-20 C, 1.0 V).
     - Every row of the specification at those two corners, recorded in the
       design notes.
     - Run (make crossings of 2026-12-25, extracted): every row met at both
       crossed corners; startup_off 0.032 % at ff_wcs_hot; gain 83.4 dB at
       its lowest (ss_bcs_cold, 85 C, 1.0 V).

Second reading (the project's own findings)
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 16
     - The 10 mV step runs only across load and trim, so a pair that rings at
       50 pF on a low supply or a hot die (ff, 85 C, 1.0 V) would go unseen.
     - moderate
     - Project row stable_crossed: the step at 50 and 150 pF at both supply and
       both temperature ends, at every corner.
     - Row stable_crossed in CI.
     - Met: 11.7 % worst (fast_hot, 150 pF, 85 C, 1.32 V, extracted).
   * - 17
     - Trim switches sized for their resistance would put several pF on N1 if
       they sat on the Cc side, and the lag of the inner pair would eat the
       margin at 150 pF.
     - moderate
     - Cc connects to N1 and the Rc string with its switches connects to OUT,
       where the switch capacitance adds to the load.
     - Rows pm and stable at every trim code.
     - Met; built this way from the first cut.

Review of the gain change and the drawn cell
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 10
     - The first cut's three attempts with longer channels reached 75 dB at
       most, and the row was closed as out of reach with the wrong cause (the
       0.3 V drains). The sg13_lv NMOS's halo limits its intrinsic gain at every
       length.
     - serious
     - Composite NMOS devices in the first-stage mirror and its diode, at the
       output and in the N2 diode.
     - Row gain at every corner and condition; A1, A2, A3 at each corner in the
       design notes (make scan).
     - Met: 84.06 dB at worst (extracted); A1 45.2 to 48.0 dB, A3 34.1 to
       37.0 dB (schematic).
   * - 11
     - The first cut's stage-2 input held N1 at 0.25 V at ff, 85 C, under the
       composite mirror's knee, where it reads 0.19 to 0.26 /V.
     - serious
     - MN3 of 4/1 um: N1 of 0.33 V or more at ff, 85 C and 0.5 V or less at ss,
       -20 C, 1.0 V; units scanned at each corner's simulated drain voltage.
     - Row gain at fast_hot; N1 and the knees in the design notes (make scan).
     - Met: N1 0.335 V against a knee of 0.235 V at fast_hot, 0.427 V at
       slow_cold; mirror unit gds/Id 0.069 to 0.070 /V.
   * - 12
     - The composite N2 diode has less gm than a plain one, so A2 rises and the
       inner pair's damping falls to about 0.25.
     - serious
     - The architecture asked for a 4:1 output-to-diode ratio with about 80 uA in
       the diode. That ratio gave 36 deg at 150 pF (design notes, design
       failures), so the design uses eight output units to one diode unit with
       an 88 uA sink; A2 5.54 to 6.44 dB with the repaired units (finding 27).
     - Rows pm, stable, stable_crossed and yield; the local-loop run at every
       corner (make scan); pm of 55 deg or more on the schematic (schematic
       sim).
     - Met: pm 56.1 deg extracted, 58.7 deg schematic; damping 0.43, 0.45
       and 0.43 at tt, slow_cold and fast_hot against 0.4 (make scan). The
       first drawn cell read 0.38, 0.40 and 0.37.
   * - 13
     - Cc near 3 pF would break the ugb row at ss, wcs, 85 C, 1.0 V.
     - serious
     - Cc stays 2.3 pF (39 x 39 um cap_cmim).
     - Row ugb; the drawn cell's ugb row in buffer_core on the extracted
       netlist.
     - Met: 2.59 MHz (buffer, extracted, merged) and 2.57 MHz (buffer_core,
       extracted).
   * - 14
     - The composite output device leaves saturation at 0.2 V drain at ff,
       85 C and reads worse than a plain device there.
     - moderate
     - A wider top device, gds/Id under 0.3 /V at 0.2 V drain at ff, 85 C.
     - Row settle at fast_hot, both edges of the 0.2 to 0.4 V step; the unit
       scan at 0.2 V (make scan).
     - Settle met (0.304 us at fast_hot, extracted). The unit reads 0.449 /V with its
       16/0.5 um bottom (0.871 /V first drawn; 0.433 /V the best attempt,
       design notes, Output headroom at 0.2 V): pending as output_headroom.
   * - 15
     - Common-centroid placement splits each composite device into stacks with
       separate middle nodes, which LVS cannot merge.
     - moderate
     - Each composite device is a subcircuit of one bottom and one top device,
       repeated in the schematic as drawn (two units a side in the first-stage
       mirror, eight at the output, one in the N2 diode); the scans run on the
       drawn units.
     - lvs of the drawn cell in buffer_core.
     - Met: LVS matches; DRC clean in the kit's deck.

Review of the drawn cell
------------------------

The drawn cell, with every row met, was reviewed with runs on its extracted
netlist at the worst corners. Findings 18 to 20, 22, 26 and 27 were repaired on
the schematic and the cell redrawn once; 21 and 23 to 25 go to the power-down
and the model's next change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 18
     - With the input at 0.2 V at ff, 85 C the pair's source sits at 0.44 V
       while N1 is held at MN3's gate (0.334 V), so the pair runs under its
       saturation voltage; the loop gain falls to 51 dB and OUT settles 0.6 to
       0.75 mV from the input. Row settle cannot see it.
     - serious
     - The pair's wells on VDD; the tail rechecked at 0.4 V, ss, -20 C, 1.0 V
       (78 mV over its saturation voltage, make scan); the loop deck takes the
       input level as vin.
     - Project row gain_range: the loop gain at 0.2 and 0.4 V at every corner,
       supply end and temperature end, at least 60 dB.
     - Met: 74.02 dB at fast_hot, 85 C, 1.0 V, input 0.2 V (extracted).
   * - 19
     - Each rail is one 2.5 um Metal3 track with its port away from the output
       stage: MP8's source sits 6.9 to 9.2 mV below MP1's on a resistance
       extraction, and the worst margin reads 51.2 deg against 54.6 deg.
     - serious
     - VSS on a TopMetal1 band and VDD on a TopMetal2 strap over the cell, via
       stacks to every block's rail, the ports at the output stage's end.
     - make rc (outside CI): the rails bench at the three corners and every
       supply and temperature end, and the worst pm case on the
       resistance-extracted netlist; tests/test_measure_rails.py.
     - Met: 0.023 mV on VDD and 0.136 mV on VSS; 56.10 deg with resistance
       against 56.12 deg capacitance only (make rc).
   * - 20
     - Merging the extracted fingers reads 1.15 deg more margin at the worst pm
       case and 0.02 MHz more ugb than the unmerged netlist.
     - moderate
     - Record the worst cases on the unmerged netlist beside the merged.
     - make rc; the design notes (Supply rails and wiring resistance);
       buffer_core's ugb row runs unmerged.
     - Recorded: 55.15 against 56.12 deg, 2.574 against 2.591 MHz; ugb row
       met at 2.57 MHz unmerged.
   * - 21
     - OUT's steps reach the bias core through MP8's gate-drain capacitance.
     - moderate
     - Rq and the VBPO line of the power-down.
     - Row settle; the step's tail (see Review of the modes plan, 35).
     - Met: MP8's gate is VBPO, fed through Rq from a diode of its own, so the
       core sees only MP8A's 2.3 % slice; settle 0.39 us (extracted).
   * - 22
     - No dummies where matching needs them: MP1's fingers at the end of the
       bias row, the rppd array's outer rows, the output array's edge units.
     - moderate
     - Dummy fingers at both ends of every bias diffusion, a dummy rppd row
       above and below the array, dummy groups at both ends of each output
       row, every dummy shorted so that LVS drops it.
     - DRC and LVS of the redrawn cell (core run); no bench can see them, as
       the kit's models have no well-proximity or stress terms.
     - Met: DRC clean, LVS match.
   * - 23
     - The model test of the fitted loop gain builds its expected value from
       the card itself.
     - moderate
     - Expected value from the block figures of the test case.
     - The model tests.
     - Goes to the model's next change.
   * - 24
     - The model settles the 200 mV step in 0.66 us against 0.28 to 0.35 us
       on the transistors, and its slew is symmetric.
     - moderate
     - A bias-line node as in the cell, or the limit in the datasheet.
     - A recorded step comparison.
     - Goes to the model's next change.
   * - 25
     - The model's offset comes from the closed-loop run, not a block run.
     - minor
     - Take it from the first stage's null in the block run.
     - The model bench.
     - Goes to the model's next change.
   * - 26
     - Comments contradict the operating point (MP2 said nearer moderate
       inversion, the pull-up said 0.1 uA at ff, 85 C); the loop and psrr
       decks run without KLU.
     - minor
     - Comments from the operating point (MP1 at gm/Id 18.9 /V against 29.0,
       pull-up 0.35 uA, release ratio 6.6, make scan); KLU where the figures
       agree to the printed digit.
     - CI time; the design notes (Solver of the loop and supply-rejection
       decks).
     - Done: KLU in the psrr deck (same digits); the loop deck keeps the
       default solver, as KLU moved the sixth digit in 21 of 48 runs.
   * - 27
     - At fast_hot the composite units' top devices sit at their saturation
       voltage, so the gain row has no headroom margin.
     - moderate
     - Lower middle nodes through stronger bottoms: mirror unit 2/2.8 um under
       16/1.5 um, output unit 16/0.5 um under 80/0.5 um; the stages bench of
       make scan prints each top device's margin.
     - Row gain at fast_hot; the margins in the design notes (Composite
       headroom), against a target of 50 mV.
     - Gain met at 84.06 dB. N1-side mirror, N2 diode and output units 55 to
       71 mV at fast_hot; the diode-side mirror device -9 mV, which no bottom
       can change: pending as mirror_diode_headroom.

Review of the modes plan
------------------------

The plan's section "Power-down" was reviewed with schematic runs of a first
version (the architecture's findings 28 to 35). The power-down as built differs
from that plan in three places, each forced by a schematic run recorded in the
design notes (Power-down and wake-up, and Design failures): VBPO is fed
through Rq from a diode of its own instead of from VBP, because VBPO's 16 pF
discharging through Rq into VBP starved the core; the stage-2 sink's gate VBS
has a diode of its own instead of VBN, because its 10 pF on VBN slowed the bias
start to 18.4 us; and MP8 is released only after the loop holds OUT on a 2.3 %
slice of the load, because releasing it when a copy of MP8 conducted let MP8
charge OUT with nothing against it. States are from the sign-off run of
2026-12-25 (extracted) unless named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 28
     - The start-up pull-up with its gate on VSS conducts into the sense-node
       clamp in power-down: 0.29 uA at tt, six times pd_current_typical.
     - serious
     - MPU's gate on PD. D3 and VBS are clamped too: MN3's leakage mirrored
       eightfold through MP4 read 0.94 uA at fast_hot, and the sink's gate left
       to its diode 47 nA at tt (schematic).
     - Rows pd_current_typical and pd_current; the planted fault
       tests/faults/pullup_gate_on_vss.patch.
     - Met: 0.019 uA at tt, 1.2 V, 27 C and 0.455 uA at fast_hot, 1.32 V,
       85 C. The fault reads 0.306 uA, caught.
   * - 29
     - The wake drives the output stage from one side: OUT to 0 V for 4 us,
       or the injector lifting it to 0.91 V.
     - serious
     - Injector limited (0.15/4 um in series: the core peaks at 1.5 times its
       current); N1 and N2 held until the sink's gate has caught up; MP8A
       then lets the loop take OUT, with a follower keeping N1 near stage 2's
       threshold; the engage sense and latch release VBPO, never held after
       the loop holds OUT. The held wake ran at three corners on the
       schematic before drawing (design notes).
     - Rows wake and pd_glitch (cold and held starts, every corner, both
       supply and temperature ends); the startup row rechecked.
     - Met: wake 13.65 us, pd_glitch 16.85 mV at worst; startup 9.09 us.
   * - 30
     - With AB high, VBPO settles too slowly at slow_cold.
     - serious
     - Rq of about 100 kOhm, sized for the class-A wake and step; the AB
       wake is the class-AB mode's.
     - Row wake in class A; the AB rows are not built.
     - Class A met (wake 13.65 us); AB goes to the class-AB mode (later_modes).
   * - 31
     - With AB high the N2 clamp pulls VBPO down through Cb at entry.
     - serious
     - The VBPO clamp (10 um, on the latch output) and the N2 clamp (2 um)
       sized to cut MP8 and the output NMOS within a few ns of each other in
       class A; AB is not built.
     - Row pd_glitch (entry step, class A).
     - Class A met: the entry step is within pd_glitch's 16.85 mV (4 to 8 mV
       on the schematic). AB goes to the class-AB mode.
   * - 32
     - OUT is not held in a long power-down: it drifts with leakage.
     - serious
     - pd_glitch measured as the entry step and the wake's excursion outside
       the interval from OUT's level at the wake to its final value; the long
       power-down is the cold start; the drift rate printed by the wake deck.
     - Row pd_glitch; measure/wake.py and its tests; the datasheet's drift
       table.
     - Met; drift from -4.05 to 0.83 mV/us over the corners and conditions.
   * - 33
     - The modes' runs could take CI past its time.
     - moderate
     - One extracted wake deck (35 s) and one extended mismatch sample (49 s)
       timed first; the wake deck holds both starts in 90 us; the mismatch
       sample's wake starts from its operating point; nodesets on the
       power-down logic, without which the operating point at tt, 85 C,
       1.0 V took 7 min of gmin stepping on the unmerged netlist (the core
       run's six unmerged loop runs then took 189 s in all).
     - CI time on a clean clone.
     - The sign-off run took 15.9 min (spec 12.1 min, faults 3.8 min); the
       clean-clone time is in the README.
   * - 34
     - Cb's lower plate floats in class A.
     - moderate
     - Cb is not built: Cq is a plain cap_cmim from VBPO to VDD.
     - The class-AB mode.
     - Goes to the class-AB mode (later_modes).
   * - 35
     - Rq makes VBPO a node of its own, and OUT's steps kick it.
     - serious
     - Rq about 100 kOhm (rhigh 0.5/33 um, drawn as two 16.5 um bodies) with
       Cq of 6.5 pF from VBPO to VDD.
     - Row settle; the step's tail (figure tail_mv of the step deck: the
       largest distance from the final value from 1 us after each edge).
     - Met: settle 0.39 us (extracted). Tail 0.119 mV before the modes
       (120efad) against 0.073 mV with them, and settle 0.545 against
       0.397 us (schematic, slow_cold, -20 C, 1.0 V).

Review of the power-down as built
---------------------------------

A review of the built power-down block with schematic runs of its own
(the architecture's findings 36 to 39; nothing extracted was run in it) found
three ways around its wake order, and one weak margin. The plan's section
"Power-down" carries the fixes. The block now takes PD through a Schmitt
trigger whose buffered outputs PDI and PDB drive every clamp, MPU's gate and
CU's pull-up, and releases HOLD from a ready state that the bias sense sets and
PD alone resets (design notes, PD trigger and ready state). States are from the
sign-off run of 2026-12-25 (extracted) unless named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 36
     - The clamps switch at two thresholds (the PD pin's NMOS threshold and
       the inverter's): on a slow rising PD edge the bias and the stage-2 sink
       collapse while N2 and MP8 are free; OUT fell 37.7 mV at tt and 87.1 mV
       at fast_hot with a 1 us edge.
     - serious
     - A Schmitt trigger on PD (rising threshold near 0.65 VDD, falling near
       0.32 VDD); only its six input devices see the pin, and every clamp,
       MPU's gate and CU's pull-up take its buffered PDI or PDB.
     - Project row pd_glitch_slow: the wake deck with 10 us PD edges at every
       corner and condition; the datasheet bench pd_threshold.
     - Met: 17.64 mV at worst (17.88 mV on the schematic).
   * - 37
     - A PD line parked part-way skips the wake order: at 0.45 V CU floats,
       EN reads high on the clamped VBN, HOLD falls and the latch sets with
       the core off; OUT pulled to 0.017 V at fast_hot.
     - serious
     - The trigger of 36 (0.45 V and VDD/2 from low sit under its rising
       threshold, so the buffer stays on); CU's pull-up on PDB; HOLD released
       only by the ready state.
     - The 10 us-edge wake deck (falling edge, rows pd_glitch_slow and
       wake_slow); make parked at three corners, recorded.
     - Met: wake_slow 16.21 us at worst; make parked: OUT within 0.56 mV of
       0.3 V with PD parked, and back after it (schematic).
   * - 38
     - The wake's senses have little room for mismatch at tt: 4 sigma offsets
       making EN trip early and the follower's floor high together gave
       22.0 mV and a 5.08 us wake.
     - moderate
     - The ready state and the trigger took the finding's case to 18.4 mV; the
       other direction (floor low) then read 19.93 mV, so MRF went from 0.5/1
       to 1/4 um (threshold sigma 5.5 to 1.9 mV) with FR where it was.
     - make senses (4 sigma on MRF and MPE, each direction, at tt at two
       supply and two temperature points) and make wake-mismatch (the 40
       samples at tt and fast_hot, cold and held starts), both recorded; row
       wake_yield.
     - Met on the schematic: make senses 12.83 to 17.87 mV (the finding's
       case 12.83 to 15.78 mV), wakes 6.86 to 9.40 us; make wake-mismatch: all 80 wakes of the 40
       samples at tt and fast_hot within limits, 5.02 to 8.39 us, 5.62 to
       15.45 mV.
   * - 39
     - A large load event resets the wake logic in operation: 1 nF at 0 V
       onto OUT through 100 Ohm kicks VBS through MN6, raises CU, re-arms
       HOLD and clamps VBPO; OUT still at 0.24 V 28 us later at tt.
     - serious
     - The ready state of 37: once the bias is up, only PD re-arms HOLD. VBS
       was not shielded from N2's swing: it still falls 46 mV at tt, and CU
       still rises, but nothing reads CU once the ready state is set.
     - Project row recover (benches/drive.sp, at most 5 us at every corner and
       condition); the planted fault ready_bypassed; make logic, recorded.
     - Met: recover 2.93 us at worst (2.85 us on the schematic); drive
       ratio 0.736 to 0.820 recorded.
   * - P1
     - Found while building: with PD tied low at power-on the ready state
       sets as the bias sense first reads the core up, so the ramp skips the
       held order that the old latch's reset gave; OUT peaked at 0.355 V
       (schematic, fast_hot, -20 C, 1.0 V, 50 pF) against 0.324 V.
     - minor
     - None kept: a weak CU pull-up with a capacitor on CU helped only the
       cold cases and cost 1.4 mV of held pd_glitch. The ordered power-on is
       the cold start (PD high while VDD ramps), which the wake rows cover.
     - Row startup; make logic (power-on with PD low), recorded.
     - Open as a note: no row limits OUT during a power-on with PD low.

Planted faults
--------------

The architecture's Verification section asks for a start-up slip and a
compensation slip in the circuit and one slip in the layout script, and the
power-down a slip of its own, and its ready state another, each a patch
applied to a copy of the project.
Each is listed as a [[fault]] and ran in the sign-off runs of 2026-12-25:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Patch
     - Slip
     - Caught by (sign-off run)
   * - tests/faults/startup_short_pullup.patch
     - The start-up's pull-up drawn with a 2 um channel instead of 20 um, so
       the sense device cannot pull the sense node low and the injector keeps
       sinking current after start-up.
     - Row startup_off: 2094 % of the core current at fast_hot, -20 C, 1.32 V.
   * - tests/faults/pullup_gate_on_vss.patch
     - The start-up pull-up's gate left on VSS, as before the power-down, in
       the schematic and the layout alike, so it conducts into the sense-node
       clamp in power-down.
     - Project row pd_current_typical: 0.306 uA at tt, 1.2 V, 27 C.
   * - tests/faults/cc_half_area.patch
     - Cc sized for 3 fF/um2 instead of the 1.5 fF/um2 of cap_cmim, so it is
       drawn at half its area (1.14 pF fitted at tt), in the schematic and the
       layout alike.
     - Two entries. Row pm: 28.6 deg at fast_hot, 150 pF, 85 C, 1.32 V. Project
       row model_pm: the model fitted to the faulty cell read 38.4 deg at
       fast_hot before the PD trigger; in the run at commit 7138101 the
       faulty cell's operating point at slow_cold did not converge and the
       entry gave no figure (signoff/pending). On a patched copy of the first drawn cell the model bench
       (``signoff sim`` at tt and fast_hot) read a model unity-gain frequency of 6.20 and 7.40 MHz
       against 3.35 and 4.11 MHz clean, within 2.4 % of the faulty cell's own,
       so the model follows the fault.
   * - tests/faults/ready_bypassed.patch
     - HOLD released by the bias sense alone, as before the ready state (the
       NAND's rdy inputs on sub, the inverted bias sense), in the schematic and the
       layout alike, so a load event that raises CU re-arms the wake.
     - Project row recover: 19.995 us at tt, -20 C, 1.0 V, five of twelve conditions outside the
       5 us.
   * - tests/faults/bias_well_merged.patch (buffer_core)
     - The bias core's n-wells drawn as one, so the K device's well is tied to
       VDD instead of its own source.
     - LVS of the drawn cell (core run).
