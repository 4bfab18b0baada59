Design notes: low-voltage three-stage buffer
=============================================

The buffer is three plain gain stages with one Miller capacitor Cc and a nulling
resistor Rc from OUT back to the first-stage output N1, biased by a constant-gm
PMOS beta multiplier. The first-stage mirror, the N2 diode and the output NMOS are
composite NMOS devices. Each figure below names the run that made it and says
whether it comes from the schematic or from the extracted layout. The runs are:

``make scan``
  ``signoff sim scans/units.toml units local_loop stages --schematic`` at tt,
  slow_cold and fast_hot, 2026-12-25, schematic, outside CI; the stages bench
  also with ``--at vin=0.2`` and ``0.4`` and ``--at vdd=1.0`` where a figure
  says so.
``schematic sim``
  ``signoff sim signoff/buffer.toml loop stability step --schematic`` at the
  three corners, 2026-12-25, schematic, outside CI.
``signoff run``
  ``signoff run signoff/buffer.toml`` of 2026-12-25: every row on Magic's
  extracted netlist of the drawn cell (capacitance only), MOS fingers merged.
``core run``
  ``signoff run signoff/buffer_core.toml`` of 2026-12-25: DRC, LVS, extraction
  and the ugb row on Magic's extracted netlist as it comes, fingers not merged.
``make crossings``
  the whole sign-off configuration at five corners, 2026-12-25, extracted.
``make rc``
  Magic's extraction with wiring resistance, the rails bench at the three
  corners and both supply and temperature ends, and the worst pm and ugb cases
  on that netlist, the unmerged and the merged capacitance-only netlists,
  2026-12-25, outside CI.
``make xor``
  ``layout/xor.py``: the flattened GDS against an earlier one, layer by layer
  and label by label, 2026-12-25, outside CI.
``model sim``
  ``signoff sim signoff/buffer.toml model --corner tt,slow_cold,fast_hot -j 2``
  of 2026-12-25: the model bench, fitted on the extracted netlist.
``make datasheet``
  the datasheet's curves, the .noise estimate and the rppd noise check at the
  three corners, and the 40 mismatch samples at slow_cold, 2026-12-25,
  extracted, outside CI.
``make model-sweep``
  the fitted model over loads and trim codes at the three corners, 2026-12-25,
  outside CI.
``spot checks``
  ``benches/loop.sp`` and ``benches/model_blocks.sp`` on the extracted netlist at
  fast_hot with the load and trim code set by hand, through the model bench's
  own functions (``model/agreement.py``), 2026-12-25, outside CI. The loop
  margins at 300 pF were run again on the repaired cell with ``signoff sim
  signoff/buffer.toml loop --corner fast_hot --at cload=300p --at trim=0,2,3
  --at vdd=1.32 --at temp=85`` (2026-12-25): 44.30, 42.86 and 41.56 deg.

The runs above were made on the cell before its power-down (commit cce7916).
Two more runs concern the cell with it:

``power-down sign-off run``
  ``signoff run signoff/buffer.toml`` and ``signoff/buffer_core.toml`` of
  2026-12-25 on the cell with its power-down, extracted as above, both SIGNOFF
  PASS.
``power-down schematic runs``
  ``signoff sim signoff/buffer.toml wake --schematic`` and ``signoff sim
  signoff/buffer.toml loop stability step startup hold power psrr --schematic
  --samples 0`` of 2026-12-25, schematic, outside CI.

Sections other than Power-down and wake-up quote the runs of the cell before
its power-down unless they say otherwise. Figures marked "hand" are hand
calculations. The first cut's figures are kept where a design-failure note
needs them and say so.

Hand calculations
-----------------

Bias
  The core current is n UT ln(K) / RB with K = 8 and the K device's well on its
  own source. With n = 1.3 that is 70 mV across RB, but MP1, at eight times
  MP2's current density, runs nearer moderate inversion (gm/Id 18.9 /V against
  29.0 /V at tt, ``make scan``), and the simulated drop is 91 mV. RB is 140 rppd
  units of 378 Ohm (53 kOhm), so 1.7 uA flows in RB and 1.9 uA in the PMOS diode
  MP1. The start-up sense device MS copies the NMOS diode against a pull-up of
  0.15/20 um, which carries 0.29 uA at tt, 0.16 uA at slow_cold and 0.35 uA at
  fast_hot; the NMOS diode's current is 6.0, 7.8 and 6.6 times that
  (``make scan``), so the injector is released by a current comparison.

Input stage
  A 4 uA tail (two bias units) gives 2 uA a side. In weak inversion
  gm1 = Id / (n UT) = 2 uA / (1.3 x 25.8 mV) = 60 uS at W/L = 40
  (80/2 um, 160 um2 a side). The pair's wells sit on VDD, so the body effect
  lifts its source and the pair keeps its saturation voltage with the input at
  0.2 V (see Input range). The mirror load is two composite mirror units a side
  (2/2.8 um under 16/1.5 um each), with gds/Id near 0.07 /V against 0.34 /V for
  the first cut's 8/8 um device, so gds at N1 falls to about 0.24 uS and A1 rises
  to near 48 dB (hand).

Composite NMOS
  A narrow long bottom device under a wide short top device on one gate. The
  bottom works near the linear region and the top holds its drain, so the unit
  has a fraction of one device's gds/Id with no bias line and no more headroom
  than one device. The sg13_lv NMOS cannot do this alone: its halo holds gds/Id
  at 0.2 to 0.34 /V at 2 uA for any length from 8 to 32 um.

Mirror stage
  MN3 (4/1 um) holds N1 at its gate voltage for about 16 uA: 0.33 V or more at
  ff, 85 C, above the composite mirror's knee. A 1:8 PMOS mirror (0.35 um
  channels) gives 130 uA into N2, 43 uA in the composite N2 diode (one output
  unit) and 88 uA in the sink MN6. A2 = 8 gm3 / gm5 = 8 x 170 uS / 0.71 mS,
  about 1.9 (5.6 dB, hand).

Output stage
  MP8 is 175 bias units (345 uA). The output NMOS is eight composite output units
  (16/0.5 um under 80/0.5 um each), eight times the N2 diode, so N2 sits where
  the first stage balances and the diode-to-output ratio holds over the corners.
  gm7 near 5.3 mS; with the composite's gds/Id near 0.2 /V and the PMOS's
  0.05 /V, A3 is near 62, 36 dB (hand).

Compensation
  UGB = gm1 / (2 pi Cc). Cc is 39 x 39 um of cap_cmim (2.3 pF), which gives
  3.6 MHz by hand at tt for 52 uS. rppd and cap_cmim at their slow ends take a
  factor of 1.21 off it, which leaves 2.4 MHz at ss, 1.0 V, the target before
  extraction. Rc is 3 to 6 units of 378 Ohm (1.13 to 2.27 kOhm over the trim
  codes). At the nominal code 2 (TRIM1 high) Rc = 1.51 kOhm and the zero sits at
  46 MHz, just above the inner pole pair. The NMOS trim switches (200/1 um) read
  30 Ohm at ss, -20 C, 1.0 V (first cut's op run), 8 % of one unit.

Budget against simulation
-------------------------

Stage gains are the ratios of node voltages at 0.1 Hz in the loop-gain deck, at
1.2 V (tt, 27 C), 1.0 V (slow_cold, -20 C) and 1.32 V (fast_hot, 85 C) with
100 pF. The unit figures are each composite unit scanned alone at the current
and drain voltage that it has in the buffer at that corner. All from
``make scan``, schematic.

=====================================  ========  ==========  ==========  ==========
Quantity                               Budget    tt          slow_cold   fast_hot
=====================================  ========  ==========  ==========  ==========
N1 (V)                                 0.33-0.5  0.376       0.427       0.335
N2 (V)                                           0.366       0.419       0.312
gm1 (uS, one pair device)              60        52.2        43.0        59.3
A1 (dB)                                45        46.6        48.0        45.2
A2 (dB)                                about 6   5.98        6.44        5.54
A3 (dB)                                32        35.9        37.0        34.1
A1 + A2 + A3 (dB)                      82        88.4        91.4        84.9
Mirror unit current (uA)                         0.96        0.64        1.33
Mirror unit gds/Id at N1 (/V)          0.075     0.070       0.070       0.069
Mirror unit knee (V, gds/Id = 0.15)    under N1  0.197       0.167       0.235
Mirror unit middle node (V)                      0.106       0.085       0.132
Output unit current (uA)                         42.8        29.5        58.8
Output unit gds/Id at 0.3 V (/V)       0.21      0.200       0.206       0.193
Output unit gds/Id at 0.2 V (/V)       0.3       0.282       0.252       0.449
Output unit knee (V, gds/Id = 0.3)               0.194       0.167       0.226
=====================================  ========  ==========  ==========  ==========

Power at 1.2 V, tt, 27 C is 598 uW (``signoff run``, extracted) against the
700 uW limit and the 590 uW expected. A1 meets its 45 dB budget at each
corner's own supply but reads 44.6 dB at fast_hot, 85 C, 1.0 V; A3 is above its
budget everywhere. The loop gain is 84.06 dB at its worst condition (fast_hot,
85 C, 1.0 V), see Loop results. The tail, the pair and the composite units'
top devices are under Input range and Composite headroom.

Local loop of the inner pair
----------------------------

``scans/local_loop.sp`` breaks the loop between OUT and the Rc string with an AC
source and reads the phase margin at the last downward 0 dB crossing, at 50 pF
(``make scan``, schematic):

==================  ==========  ==========  ==========
Figure              tt          slow_cold   fast_hot
==================  ==========  ==========  ==========
Crossing (MHz)      25.7        24.0        26.1
Margin (deg)        45.8        47.3        45.5
Damping             0.43        0.45        0.43
==================  ==========  ==========  ==========

The damping is read from the margin by the second-order relation
tan(PM) = 2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2), which gives 43.1 deg for
a damping of 0.4. The architecture asks for 0.4 or more at every corner, and
every corner now has it. Before the composite units got their lower middle
nodes (see Composite headroom) the same run read 40.9, 43.3 and 40.0 deg (0.38,
0.40 and 0.37): the output unit's shorter bottom device has 8 % less gate area
at N2, and A2 fell from 8.0 to 5.5 to 6.4 dB, which both lift the pair's
damping. The first cut read 34 deg (about 0.31 by the same relation).

Output headroom at 0.2 V
------------------------

The 0.2 to 0.4 V step takes OUT down to 0.2 V, where the composite output unit
is in its knee at ff, 85 C. The architecture asks for gds/Id under 0.3 /V
there. The first drawn unit read 0.871 /V. Each attempt below is the unit
scanned alone at the fast_hot drain current with ``signoff sim
scans/units.toml units --schematic --corner fast_hot`` and the sizes changed in
a copy (schematic, outside CI), except the last line, which is the design:

==========================================  =====================  ====================================
Unit (bottom under top)                     gds/Id at 0.2 V, ff    Cost
==========================================  =====================  ====================================
First drawn: 12/1 um under 80/0.5 um        0.871 /V               none
1. top 160/0.5 um, or 40/0.5 um             0.841, 0.948 /V        gate area at N2 up 77 % or down 38 %
2. top 80/0.35 um                           0.772 /V               not run in the buffer
3. bottom 24/1 um under 80/0.5 um           0.501 /V               gate area at N2 up 23 %
   bottom 24/1 um under 160/0.5 um          0.439 /V               gate area at N2 doubled
   bottom 24/0.5 um under 80/0.5 um         0.433 /V               A2 down 3.6 dB, 81.9 dB at ff
4. bottom 16/0.5 um under 80/0.5 um         0.449 /V               the design, see Composite headroom
==========================================  =====================  ====================================

The gate areas are by hand (52 um2 a unit in the first drawn unit, 48 um2 in
the design). Line 3's last unit was run in the buffer of the first drawn cell
(``make scan``'s units and stages benches on a copy, schematic): A2 fell from
7.97 to 4.42 dB and the sum of the stage gains at fast_hot, 1.32 V from 85.2 to
81.9 dB. The top width barely moves the 0.2 V figure; only a lower gate voltage
for the same current (a wider or shorter bottom) does. The design's 16/0.5 um
bottom came with the repair of the composite headroom, where the first-stage
mirror units gained A1, and keeps the sum of the stage gains at 84.9 dB at
fast_hot, 1.32 V (``make scan``).

With the input at 0.2 V at fast_hot the output unit's top device still sits 38
and 41 mV under its saturation voltage at 1.0 and 1.32 V, and A3 falls from 34
to 28 dB there (stages bench at vin = 0.2, schematic). The loop gain at that end
of the input range is held by the project row gain_range, and the settling of
both edges by row settle (see Loop results). 0.449 /V is still above 0.3 /V, so
the item stays in signoff/pending as a target of the architecture with these
figures.

Loop results: schematic against extracted
-----------------------------------------

Worst value of each row over every condition it runs at each corner, at the
nominal trim code (row stable at every code). Schematic from ``schematic sim``,
extracted from ``signoff run``.

=======================  ====================  ==========  ==========  ==========  ===================================
Row                      Netlist               tt          slow_cold   fast_hot    Worst condition
=======================  ====================  ==========  ==========  ==========  ===================================
gain (dB, >= 80)         schematic             84.42       84.71       84.06       85 C, 1.0 V
                         extracted             84.42       84.71       84.06
gain_range (dB, >= 60)   schematic             75.10       75.74       74.01       input 0.2 V, 85 C, 1.0 V
                         extracted             75.10       75.74       74.02
ugb (MHz, >= 2)          schematic             3.18        2.60        3.93        slow_cold, -20 C, 1.0 V, 100 pF
                         extracted             3.17        2.59        3.89
pm (deg, >= 50)          schematic             63.1        66.8        58.7        150 pF, 85 C, 1.32 V
                         extracted             60.7        64.5        56.1
stable (%, <= 25)        schematic             5.24        1.30        11.6        150 pF, trim code 3
                         extracted             7.26        2.65        13.8
stable_crossed (%)       schematic             4.96        2.07        9.36        150 pF, 85 C, 1.32 V
                         extracted             7.06        3.73        11.7
settle (us, <= 3)        schematic             0.392       0.545       0.283       varies
                         extracted             0.355       0.447       0.304
=======================  ====================  ==========  ==========  ==========  ===================================

The extraction costs 2.3 to 2.6 deg of margin and 2 % of overshoot at 150 pF,
and about 1 % of ugb; the DC gains are the same. Before the repairs of the
drawn cell's review (pair wells on the tail, the first composite units, thin
rails) the extracted figures read 84.64 dB, 2.55 MHz, 54.6 deg, 16.1 % and
0.542 us at worst, and gain_range would have read 49.8 dB on the schematic at
fast_hot, 85 C, 1.0 V with the input at 0.2 V.

Input range
-----------

With the pair's wells on the tail, at ff, 85 C and an input of 0.2 V the pair's
source sat at 0.44 V while N1 is held at MN3's gate (0.334 V), so the N1-side
pair device had 0.1 V across it, under its saturation voltage. The loop gain
fell from 85 dB at 0.3 V to 51 dB at 0.2 V on the extracted netlist, and OUT
settled 0.6 to 0.75 mV from the input there. Row settle did not show it,
because it measures against the output's own final value. The loop deck now
takes the input level as ``vin``, and the project row gain_range holds the loop
gain to 60 dB with the input at 0.2 and 0.4 V at every corner, supply end and
temperature end.

The pair's wells now sit on VDD. The body effect raises the pair's threshold, so
its source sits about 0.13 V higher for the same current, and the N1-side
device keeps its saturation voltage at the low end. The price is at the high
end, where the tail has less room. The stages bench of ``make scan`` prints
vds - vdsat of each (mV, schematic, ``--at vin``):

===========================================  ======  ========  ========
Case                                         Tail    INN side  N1 side
===========================================  ======  ========  ========
0.4 V input, slow_cold (ss, -20 C, 1.0 V)    78      386       303
\  wells on the tail                         109     301       280
0.2 V input, fast_hot, 1.32 V                602     184       101
\  wells on the tail                         727     -30       -21
0.2 V input, fast_hot, 1.0 V                 329     147       49
===========================================  ======  ========  ========

gain_range reads 74.02 dB at worst (fast_hot, 85 C, 1.0 V, input at 0.2 V,
``signoff run``, extracted); the 0.4 V end reads 86.6 dB or more.
What now limits the 0.2 V end is the output unit, whose top device leaves
saturation with OUT at 0.2 V (see Output headroom at 0.2 V): A3 falls from 34
to 28 dB there. The wells also lift gm1 by 0.4 to 1.9 % (a slightly lower slope
factor), and the tail node loses 48 fF of junction to its own well.

Composite headroom
------------------

At fast_hot the top devices of the first drawn composite units sat at their
saturation voltage (vds - vdsat of -0.011, -0.002 and +0.006 V in the mirror and
output units, extracted), so row gain had no headroom margin left there. The
bottom device sets the unit's current, so a stronger bottom (wider or shorter)
lowers the common gate and the middle node with it, while the top device's own
saturation voltage stays. We set the target at 50 mV over the saturation
voltage at fast_hot with the input at 0.3 V, about 1.6 UT at 85 C:

- first-stage mirror unit: 1/4 um under 16/1 um became 2/2.8 um under
  16/1.5 um (four 4 um fingers);
- output and N2 diode unit: 12/1 um under 80/0.5 um became 16/0.5 um (four
  4 um fingers) under 80/0.5 um.

vds - vdsat of each top device (mV, stages bench of ``make scan``, schematic;
the first drawn units in brackets, from the same bench):

=========================  ==========  ==========  ================  ===============  ======================
Top device                 tt          slow_cold   fast_hot, 1.32 V  fast_hot, 1.0 V  fast_hot, 0.2 V input
=========================  ==========  ==========  ================  ===============  ======================
Mirror, N1 side            161 (96)    250 (200)   71 (-12)          81 (1)           72
Mirror, diode side         85 (93)     169 (180)   -9 (-2)           -13 (-6)         -9
N2 diode                   162 (166)   249 (251)   66 (73)           63 (69)          68
One output unit            98 (69)     133 (119)   55 (6)            59 (12)          -41 (-87)
=========================  ==========  ==========  ================  ===============  ======================

The N1-side mirror device, the N2 diode and the output units meet the target.
The diode-side mirror device does not, and no bottom can mend it: its drain is
the shared gate, so its vds is its own vgs, and only a top nearer moderate
inversion lifts it. Its output conductance does not enter A1, which the N1 side
sets, so the design keeps the wide top. The design and two attempts with a top nearer moderate inversion (schematic, outside CI):

=================================  ============================  ===========================================
Mirror unit                        Diode-side margin, ff         Cost
=================================  ============================  ===========================================
Design: 2/2.8 um under 16/1.5 um   -9 mV (1.32 V), -13 (1.0 V)   none
1. 1/3 um under 4/4 um             59 mV or more, all four tops  stage gains 81.7 dB at fast_hot, 1.0 V
\  2/4 um under 4/4 um             not read                      pm 50.1 deg and ugb 2.45 MHz
2. 1/2 um under 4/2 um             42 to 46 mV                   stage gains 80.9 dB
=================================  ============================  ===========================================

The item stays in signoff/pending as a target with these figures. The mirror
unit's gds/Id at N1 rose from about 0.04 to 0.07 /V (budget 0.075), and A1
reads 45.2 dB at fast_hot, 1.32 V and 44.6 dB at 1.0 V, 85 C (budget 45;
``make scan`` and its stages bench at vdd = 1.0), against 44.5 and 44.1 dB
before. The shorter output bottom has 8 % less gate area at N2 and lowers A2 to
5.5 to 6.4 dB, which lifts the inner pair's damping to 0.43 or more (see Local
loop of the inner pair). The sums of the stage gains stay 84.1 dB or more at
every corner and supply end.

Supply rails and wiring resistance
----------------------------------

``make rc`` extracts the drawn cell with wiring resistance (Magic, through
``rc/buffer.toml`` with ``parasitics = "rc"``) and runs, outside CI, the rails
bench (``measure/rails.py``: the operating point of the unity-gain connection,
then the largest distance of any output PMOS source node on VDD from the mean of
the bias diode MP1's source nodes, and of any output NMOS source node on VSS
from the bias NMOS diode MN1's) at the three corners, both supply ends and both
temperature ends, and the loop bench at the worst cases of pm and ugb on that
netlist, on the unmerged capacitance-only netlist and on the merged one that
sign-off simulates.

========================================  ================  ===============
Figure, worst of 12 points                Before (d89bb70)  Design
========================================  ================  ===============
VDD, MP1 to the output PMOS (mV)          9.22              0.023
VSS, MN1 to the output NMOS (mV)          7.45              0.136
========================================  ================  ===============

Both are worst at fast_hot, 1.32 V, 85 C (the largest output current); the
limit of the architecture is 1 mV. Before, the rails were one 2.5 um Metal3
track each with the ports at the end away from the output stage, and the drop
read 6.9 mV at slow_cold, 1.0 V, 85 C.

=====================================================  ==================  ==================  ==================
Loop case                                              Resistance          Unmerged, C only    Merged, C only
=====================================================  ==================  ==================  ==================
pm, fast_hot, 150 pF, 85 C, 1.32 V (deg)               56.10               55.15               56.12
  before (d89bb70)                                     51.16               53.42               54.57
ugb, slow_cold, 1.0 V, -20 C (MHz)                     2.563               2.574               2.591
  before (slow_cold, 1.0 V, 85 C)                      2.523               2.531               2.553
=====================================================  ==================  ==================  ==================

All from ``make rc`` of 2026-12-25 (before: the same steps on the cell of
d89bb70). The wiring resistance now moves the worst margin by 0.02 deg against
the merged netlist that sign-off uses (3.4 deg before), and ugb by 1 %.

Merging the extracted fingers (``layout/fingers.py``) reads 0.97 deg more margin
at the worst pm case and 0.017 MHz more ugb at slow_cold than the unmerged
netlist, the kit model's handling of ng; the merge joins only fingers that
share all four nodes and keeps every area and perimeter. The core run's ugb row
runs on the unmerged netlist: 2.574 MHz at worst (slow_cold, -20 C, 1.0 V).

``make rc`` of 2026-12-25 on the cell with its power-down (the rails bench now
takes MP8 on VBPO as the output PMOS; MP8A on VBPA is left out): the supply
moves by at most 0.0186 mV on VDD and 0.130 mV on VSS between the bias block
and the output stage (fast_hot, 1.32 V, 85 C). The worst pm case reads 57.03
deg with wiring resistance, 56.02 deg unmerged and 56.90 deg merged (C only),
and the worst ugb case (slow_cold, 1.0 V, -20 C) 2.579, 2.590 and 2.605 MHz.

Solver of the loop and supply-rejection decks
---------------------------------------------

Every bench but the loop deck runs ngspice's KLU solver. ``signoff sim
signoff/buffer.toml loop psrr --corner tt,slow_cold,fast_hot -j 3`` on the
extracted netlist of the cell of d89bb70, with and without ``.option klu``:
the supply-rejection deck gave the same digits at the three corners (70.05,
72.505 and 73.166 dB) in 3.7 s against 12.6 s, so it runs with KLU; the loop
deck moved the sixth printed digit of gain_db, ugb_mhz or offset_mv in 21 of its
48 runs (84.6374 against 84.6373 dB at fast_hot, 85 C, 1.0 V, for one), so it
keeps the default solver. The two benches took 21.5 s with KLU and 2 min 55 s
without it.

Floorplan
---------

``layout/buffer.tcl`` draws eight blocks in one row, top edges aligned, from left
to right: passives (the rppd array of RB and Rc, the two trim switches and Cc),
bias core, input pair, first-stage composite mirror, stage-2 NMOS, PMOS 1:8
mirror, output composite NMOS and the PMOS output load; the power-down block
sits under the first-stage mirror, in the empty space below the row, and Cq
stands beyond it. Above the row, one Metal3 track a net joins the blocks; the
ports are labelled on those tracks, VDD and VSS on their straps (below). PD,
PDB, VBPA and VBPO share the levels of TRIM1, TRIM0, INP and INN, whose tracks
end at the passives and the input pair, and vbs that of VBN, which ends at the
power-down block, so the channel is no higher; the script stops if two nets on
one level overlap. The input pair is five blocks away from the output devices.

Matching: RB and Rc share one rppd array of three rows, with Rc's six units
symmetric about the centre of row 2 and a dummy at each row end and at the
centre, tied to VSS; the pair is interdigitated BAAB in two rows with a
one-finger dummy at each row end, in one n-well on VDD (the schematic's
bodies) with a tie along each long side; the composite mirror is one row of
units, dummy, A, B, B, A, dummy, with each unit's bottom (2/2.8 um) and top
device (four 4/1.5 um fingers) side by side on one gate line; each output unit
and the N2 diode is one diffusion, the bottom's four 4/0.5 um fingers with the
middle node at both ends (columns mid, VSS, mid, VSS, mid), so that its last
column is the first of the top's twenty; the K device is 16 unit fingers of MP1
in its own well on its source.

Dummies: every diffusion of the bias core ends in a dummy finger at each end,
with gate, source, drain and bulk on the net of the end column it shares. MP2's
halves (ns) and MP1 (VDD) have their sources at both ends; MS, MN1 and MN2 are
two 2 um fingers each (4/8 um, ng 2 in the schematic, sources at both ends) in
three rows: MS with MI, MN1 upside down on MS's gate line, a ptap strip, MN2
mirroring MN1 about it. The rppd array has a dummy row below and above (both
ends of every unit on VSS), and each row of the output NMOS a two-finger dummy
group at both ends (l 0.5 um, the length of the bottom and the top devices
alike), every terminal on VSS. LVS drops these shorted dummies, so the
schematic has none of them. The pair's end dummies keep gate, source and drain
on tail while their well is on VDD, and LVS drops them too: ``signoff extract
signoff/buffer_core.toml buffer`` matches with the four of them in the
extracted netlist, each on tail, tail, tail and VDD. They stay off, gate on
source. The kit's models have no well-proximity or stress terms, so no bench
can see what the dummies do; DRC and LVS of the redrawn cell are their check.

The output NMOS's ring has a 1.2 um tie under its 2.4 um Metal1 left side. A
2.4 um tie takes Magic's contact grid for large arrays, and with the narrower
output units its contacts came 0.165 um from the top side's (Cnt.b, 0.18 um).

Power-down devices:

- Bias core: the pull-up MPU keeps its place, its gate on a PD line drawn over
  it. Over that line sit the clamps MCS (su) and MCN (VBN), gates on PD, at the
  left end beside the su and VBN buses, and MCP (VBP), gate on PDB, at the
  right end beside the VBP bus, in the pull-up's well, which reaches over to
  it. PD and PDB leave on pins over their gate lines. The limiter MIL (l 4 um)
  lies over the injector MI at the bottom right, its source to the ring and
  its gate to the VDD bus, which now runs down the right channel. The core is
  as wide as before and 2.2 um taller, into the empty space under the row.
- Power-down block, 103.6 x 35.4 um under the first-stage mirror (77.75 um
  wide), so the blocks to the mirror's right sit 25.9 um further out: the PD
  trigger, its buffers, the ready latch and MRF at 1/4 um cost 1826 um2 of
  the cell (75.0 um wide before them, under the mirror at no cost). The
  mirror's N1 pin is 6 um from the block's, and stage 2's vbs, N2 and D3 pins
  about 80 um. At the bottom, the
  replica diode's MND (two 2/8 um fingers as the core's MN2, a dummy at each
  end) on VBN, and over it, upside down on a gate line of their own, the bias
  sense's MNX (three 2/8 um fingers) and MNQ, the stage-2 sink's diode (two
  2/8 um fingers as the core's MN1), on vbs; then a row of PMOS fingers over
  their n-tie band (the PD trigger's MTF, MTE and MTD, its buffer MBP and
  the inverter MPI, CU's pull-up, the ready latch, the hold logic, MCD on D3, MP8A's
  gate switches, the follower's MPG and MGS, the engage sense MPE, the latch,
  MKR, the MP8 sense MPS, the VBPO clamp MCQ, the bias sense MPX, MPK, the sink
  diode's copy of MP1, and the replica MPD as MP1, with a dummy at each end); a
  channel of Metal2 tracks, one a net; and a row of NMOS fingers upside down
  under a ptap strip (the trigger's MTA, MTB and MTC, MBN, MNI, the ready
  latch, the clamps MCB, MC1 and MC2, the follower MNK and its
  level shift, the latch and the senses' sinks). Columns reach the tracks on
  Metal1 from the PMOS row and on Metal3 from the NMOS row, so the two never
  meet. The pins are Metal4 pads on the block's top edge that rise over the
  mirror to their channel tracks, clear of the mirror's rail stacks. The block
  sits beside N1, D3 and vbs, not beside MP8's gate: MNQ is 80 um from the
  sink it sets, MN6, in stage 2, and MCQ's 209 um of Metal3 to MP8's gate bus
  are 31 Ohm (88 mOhm/sq, 0.6 um wide), against its 208 Ohm on-resistance (tt,
  1.2 V, 50 mV across it, ngspice on the kit's models). Next to the output
  stage it would have cost 78 um of the cell's width, about 5500 um2.
- Rq: two rhigh bodies of 0.5 x 16.5 um in series, joined at their heads, on
  the block's right side: VBPD at the first's foot, beside MND's drain, VBPO at
  the second's. LVS merges series resistors, so they match the schematic's one
  0.5 x 33 um device; one 33 um body would not fit the block's height. Magic
  writes rhigh without EXTBlock and nSD, and without nSD reads it back as an
  rppd; ``layout/extblock.py`` adds both, nSD as a copy of its pSD (Rhi.b).
- MP8A: the output load's top row ends, one pitch on, in eight fingers on
  VBPA, whose gate line goes out to the right to a VBPA bus beside the OUT bus;
  the load is 2.78 um wider.
- Cq: one cap_cmim of 66 x 66 um (6.5 pF), as the schematic lists it, beyond
  the output load over no device. Its bottom plate (67.2 um) is nearly as high
  as the cell (70.54 um) and fits in no empty space under the row. Its top
  plate goes out left on TopMetal1 to a stack down to the VBPO track, and a
  Metal5 tab on its bottom plate takes one row of Via4 and Via3 down to the
  VDD track.

Supply straps: VSS on a TopMetal1 band 24.5 um high over the blocks' upper part
and the VSS track, VDD on TopMetal2 19 um high over the channel, both from 2 um
right of Cc's TopMetal1 (no strap crosses Cc) and under 30 um wide (no slits).
The ports VDD and VSS are labelled on the straps at the output stage's end,
where the current enters. Via stacks join each block's rail to its strap, through
a TopMetal1 or TopMetal2 column where the strap is not above, and for VDD
through a hole in the VSS band: five on each of the output load's seven VDD
tracks, one under each output unit's sources, two on each VSS strap of the
stage-2 sink, one along the PMOS mirror's tie, one on the power-down block's
n-tie band (a TopMetal2 column) and one on its ring (a TopMetal1 column), and a
few in the other blocks and on the Metal3 rail tracks at every pin. Hand
figures (the kit's typical values: TopMetal1 18 and TopMetal2 11 mOhm/sq, 9 Ohm
a cut of Via1 to Via4, 2.2 Ohm a TopVia1, 1.1 Ohm a TopVia2): the old 2.5 um
Metal3 track was 35 mOhm/um, the band is 0.73 and the VDD strap 0.58 mOhm/um,
so stage 2's 90 and 150 uA drop 7 and 15 uV on them; a stack on the output load
is 2.2 Ohm, 22 uV for a row's 50 uA on five, and one under an output unit 1.5
Ohm, 65 uV at 43 uA. The figures on the drawn cell are under Supply rails and
wiring resistance.

The core run reads an area of 42789 um2 (606.59 x 70.54 um; 41636 um2 before
the straps, dummies and new devices) and buffer.wiring_fF of 2189 fF (1893 fF
before), the extracted wiring capacitance summed over the nets. Most of the
rise sits on VSS and VDD, under the straps; OUT gains 32 fF, N2 about 9 fF,
N1 9 fF, and the tail loses 48 fF because the pair's wells left it. The picture
is ``doc/buffer_layout.png``, made by ``make picture``.

With the power-down devices, ``signoff run signoff/buffer_core.toml --only
drc,lvs`` (2026-12-25) passes DRC and LVS and reads 48078 um2 (681.57 x 70.54
um): 5093 um2 for Cq and its stack's 2 um, 196 um2 for MP8A's pitch and the
VBPA bus, none for the power-down block. ``make rules`` passes (LU.b 6.38 um,
M2.e 0.25 um). The wiring capacitance of each net, summed over Magic's wiring
capacitors on it (to ground and to other nets), from ``signoff extract
signoff/buffer_core.toml buffer`` of this cell and of the cell drawn at commit
120efad:

==========  ===========  ==============================================
Net         fF           Before (fF)
==========  ===========  ==============================================
N1          131.7        106.5; the riser and the power-down tracks
N2          266.6        234.0; the track to the power-down block
OUT         509.4        494.1
VBPO        448.9        MP8's gate bus, on VBP before
VBPA        63.3         new
VBP         88.7         468.7, with MP8's gate bus
D3          51.3         17.1; 85 um of track to the power-down block
VBN         104.7        368.0, with the stage-2 sink's gates
vbs         352.7        the stage-2 sink's gates, on VBN before
all nets    2668         2189
==========  ===========  ==============================================

With the PD trigger, its buffers, the ready latch and MRF at 1/4 um, ``signoff
run signoff/buffer_core.toml`` (2026-12-25, in ``make signoff``) passes DRC and
LVS and reads 49904 um2 (707.45 x 70.54 um) and buffer.wiring_fF of 2771 fF;
``make rules`` passes (LU.b 6.38 um, M1.e 0.29 um, M2.e 0.25 um). The block's
tracks share levels where their nets lie apart along the channel (the script
stops if two nets on one level overlap), so it keeps its 35.44 um height and
grows in width only. Nets of the new logic, summed as above from ``signoff
extract signoff/buffer_core.toml buffer`` of this cell: PD 40.9 fF (the pin's
track and the trigger's four input gates only), PDI 61.9 fF, PDB 67.2 fF, the
trigger's output st 12.6 fF and the ready state rdy 14.6 fF. The nets of the
table above moved by 3.4 fF or less (N1 135.0, N2 266.8, OUT 511.8, VBPO
449.8, VBP 92.1 fF), except VBN (111.1 fF, +6.4) and vbs (357.9 fF, +5.2).

D3 is the PMOS mirror's gate, whose pole sits above 100 MHz with about 0.25 pF:
the 34 fF lower it by about 12 %. On this extracted cell (``signoff sim
signoff/buffer.toml BENCH``, 2026-12-25) the loop bench reads pm 56.90 deg at
worst at fast_hot, 150 pF (1.32 V, 85 C), against 56.1 deg in the last
sign-off run, and ugb 2.61 MHz at slow_cold, 1.0 V; the start-up bench 9.09 us
at worst (slow_cold, -20 C, 1.0 V); and the wake bench, at the three corners
and both supply and temperature ends, a wake of 13.64 us at worst (slow_cold,
-20 C, 1.0 V), a power-down glitch of 16.7 mV at worst (tt, -20 C, 1.32 V) and
a power-down current of 0.45 uA at worst (fast_hot, 85 C, 1.32 V), 0.018 uA at
tt, 27 C, 1.2 V.

MAW (1/0.13 um, MP8A's gate tie) widened the drawn cell to 709.86 x 70.54 um
(50074 um2, core run at commit 7138101; the GDS that ``make layout`` drew at
commit 3a16b52 measures the same). ``doc/buffer_layout.png`` shows that cell
(``make picture``, 2026-12-26 at commit 3a16b52).

The script draws every block with one set of primitives: the rectangle on the
5 nm grid, vias over an area and their stacks, ties and taps, the kit finger
device placed by its first contact column, the dummy finger, the column and
gate-line helpers, tracks, pins, rail spots and the new cell. Before, the
passives, the PMOS and bias blocks, the NMOS blocks and the top cell each carried
their own. The primitives were made one set first, with the cell unchanged: on
2026-12-25, ``make xor REFERENCE=<GDS>``, with <GDS> the cell that ``make
layout`` drew at commit d89bb70, compared the flattened GDS of the two scripts
layer by layer and label by label (text and position) and found no difference
on any of the 28 layers. Magic's extracted netlist came out the same byte for
byte, and the kit's DRC decks and LVS (``signoff run
signoff/buffer_core.toml --only drc,lvs``) still passed. The straps, dummies
and new devices were drawn after that; the script is 1276 lines against 1277
before. The power-down devices, Rq, Cq, MP8A, the shared channel levels and
the blocks under the row took it to 1629 lines, 264 of them the power-down
block.

Crossings of passives against transistors
-----------------------------------------

``make crossings`` runs the whole sign-off configuration (every row of the
specification, the project rows stable_crossed and model_pm, and the three
planted faults of the circuit)
on the extracted netlist at the three corners of the specification and at two
crossed corners: ff_wcs_hot (ff MOS, wcs resistors and capacitors, 1.32 V, 85 C)
and ss_bcs_cold (ss MOS, bcs passives, 1.0 V, -20 C). Rows with supply and
temperature ends cross them at these corners too.

Run of 2026-12-25 on the repaired cell (14 min 40 s on 8 cores, with the
``make rc`` steps sharing the machine for part of it), extracted, verdict
SIGNOFF PASS; the start-up fault and both entries of the compensation fault
caught. Worst values at the two crossed corners:

=====================  ==============  ==============  =========
Row                    ff_wcs_hot      ss_bcs_cold     Limit
=====================  ==============  ==============  =========
gain (dB)              85.3            83.4            80
gain_range (dB)        77.1            71.7            60
ugb (MHz)              2.78            3.65            2
pm (deg)               64.1            56.7            50
stable (%)             5.91            8.90            25
stable_crossed (%)     4.05            11.1            25
startup_off (%)        0.032           0.00030         1
startup (us)           11.5            11.1            20
settle (us)            0.43            0.33            3
function (mV)          0.53            0.69            2
psrr (dB, stretch)     71.9            72.0            40
model_ugb (%)          1.20            0.85            15
model_pm (deg)         70.4            67.3            50
=====================  ==============  ==============  =========

Every row is met at the crossed corners. The gain is lowest at ss_bcs_cold
when the row's hot end (85 C, 1.0 V) runs there: 83.4 dB, 0.7 dB under the
worst of the three corners of the specification, and gain_range is lowest
there too, 71.7 dB with the input at 0.2 V. The first drawn cell read 83.7 dB
there. Mismatch and power are not run at the crossed corners, because the
specification states them at one corner only.

Run of 2026-12-25 on the cell with its power-down (28 min 45 s on 8 cores,
partly beside ``make datasheet``), extracted, verdict SIGNOFF PASS; the four
planted faults of the circuit caught. Worst values at the two crossed corners:

=====================  ==============  ==============  =========
Row                    ff_wcs_hot      ss_bcs_cold     Limit
=====================  ==============  ==============  =========
gain (dB)              85.6            83.5            80
gain_range (dB)        77.3            71.2            60
ugb (MHz)              2.80            3.67            2
pm (deg)               64.8            57.4            50
stable (%)             5.05            8.49            25
stable_crossed (%)     3.18            10.2            25
startup_off (%)        0.032           0.00030         1
startup (us)           7.67            8.88            20
settle (us)            0.36            0.30            3
function (mV)          0.58            0.72            2
psrr (dB, stretch)     73.9            75.0            40
model_ugb (%)          1.05            0.57            15
model_pm (deg)         71.0            67.6            50
wake (us)              11.3            11.0            20
pd_glitch (mV)         15.9            15.5            20
pd_current (uA)        0.454           0.056           1
=====================  ==============  ==============  =========

Gain
----

The first cut missed the gain row by 11.7 dB (68.3 dB worst), and its three
recorded attempts with longer channels reached 75.0 dB at best (see the
design-failure notes). A device scan then showed that the sg13_lv NMOS's halo
holds its intrinsic gain down at every length. The composite NMOS devices mend
that: the first-stage mirror contributes about 0.07 /V instead of 0.34 /V, and
the output NMOS about 0.2 /V instead of 0.61 /V. The row is met at every corner
and condition, 84.06 dB at worst on the extracted netlist (fast_hot, 85 C,
1.0 V, ``signoff run``), against the 82 dB schematic target and the 84 dB
expected. The first drawn units read 0.04 and 0.17 /V and 84.64 dB, but their
top devices had no margin over saturation at fast_hot (see Composite
headroom).

Model
-----

``model/buffer.va`` is the Verilog-A macromodel of the IP, compiled by OpenVAF
(``make model``); its header gives its equations. It has the cell's pins
except PD and models operation (PD low) only. A tanh transconductor (gm1,
itail, vos) drives the dominant node N1 (r1, c1) through the first-stage pole
fin. A second-order section takes N1 to N2: the N2 pole f2 and the stage-2
mirror pole fm, with the stage-2 gain a2. The inverting output transconductor
gm3 drives OUT with the finite output resistance ro, the capacitance co and the
bias line seen from OUT (rb, cb). Cc runs from N1 through the Rc string to OUT;
the string's units follow the trim pins through a tanh of their voltages,
(3 + 2 !TRIM1 + !TRIM0) units. The quiescent supply current completes it.

The bench ``model`` (``model/agreement.py``) fits every parameter at its corner
from runs of the extracted cell at that corner, then runs the cell in the loop
bench's own deck and the model in the same circuit (``benches/model_loop.sp``),
both at 100 pF and the nominal code 2:

- ``benches/model_op.sp``: the operating point of the unity-gain connection,
  with the core-current and offset checks of the loop bench.
- ``benches/model_blocks.sp``: INN, N1, N2 and OUT held at that operating
  point by sources, one of them driven at a time, which gives the port
  admittance matrix; ``model/fit.py`` reads each element at the frequency
  where it shows, and checks that the holding sources carry no current. INN is
  then swept 0.3 V either side with N1 held, and half the swing of N1's
  current is the tail current; slew is the tail current over Cc.

Fitted figures (the model bench of ``signoff run``, on the cell before its
power-down, extracted, each corner at its own supply and temperature):

==========================  ==========  ==========  ==========
Figure                      tt          slow_cold   fast_hot
==========================  ==========  ==========  ==========
gm1 (uS)                    52.1        43.0        59.1
A1 (dB)                     46.6        47.9        45.0
A2 (dB)                     6.00        6.44        5.63
A3 (dB)                     35.9        37.0        34.2
R1 (MOhm)                   4.08        5.81        3.01
R2 (kOhm)                   1.40        1.57        1.31
Ro (kOhm)                   11.7        15.3        9.07
Pole at N1, Miller (Hz)     137         72          261
First-stage pole (MHz)      14.6        13.5        14.8
N2 pole (MHz)               56.8        53.0        57.4
Stage-2 mirror pole (MHz)   161         157         167
OUT pole, 100 pF (kHz)      132         101         170
Cc (pF)                     2.28        2.52        2.05
Rc at code 2 (kOhm)         1.98        2.09        1.87
Rc zero (MHz)               36.9        31.8        43.7
Bias line cb (pF)           115         118         112
Bias line rb (kOhm)         2.92        3.10        2.83
Tail current (uA)           3.84        2.61        5.31
Slew, itail / Cc (V/us)     1.68        1.04        2.59
Offset (mV)                 0.359       0.326       0.481
Loop gain, IP (dB)          88.44       91.42       84.88
Loop gain, model (dB)       88.43       91.42       84.81
UGB, IP (MHz)               3.419       2.591       4.223
UGB, model (MHz)            3.384       2.557       4.195
model_ugb error (%)         1.01        1.30        0.67
Margin, IP (deg)            68.1        72.4        62.6
Margin, model (deg)         69.1        73.2        63.7
==========================  ==========  ==========  ==========

The N2 pole rose from about 38 to 57 MHz with the repaired output units (R2 from
1.85 to 1.40 kOhm at tt), and the offset from 0.01 to 0.36 mV: the mirror's
two sides no longer sit at equal drain voltages (N1 against the diode), a
systematic offset the hand calculation of the plan allows for (0.4 mV).

The row model_ugb (at most 15 %) is met at every corner. At 1.0 V
(``signoff sim signoff/buffer.toml model --corner tt,fast_hot --at vdd=1.0``,
2026-12-25) the error reads 1.01 % at tt and 0.64 % at fast_hot.

On the cell with its PD trigger and ready state (``signoff sim
signoff/buffer.toml model`` at tt, slow_cold and fast_hot, 2026-12-26 at
commit 3a16b52, on the merged netlist of the sign-off run at commit 7138101)
the UGB reads 3.444, 2.605 and 4.254 MHz on the cell against 3.415, 2.579 and
4.230 MHz on the model, errors of 0.83, 1.00 and 0.57 % as in that sign-off
run's model_ugb, and Rc at code 2 reads 2.02 kOhm at tt; the datasheet's
section Model gives that run's table.

Two effects that the hand calculation leaves out show in the fit. The input
pair's mirror node and the tail node put a pole near 13 MHz on the
first-stage transconductance, 13 deg of lag at the unity-gain frequency. And
the series resistance of the Cc branch at the nominal code reads 1.98 kOhm at
tt, not the 1.51 kOhm of four units: the trim switch that is on (200/1 um, its
gate at a rail through the pin) hangs its channel capacitance on the string
one unit from OUT. At fast_hot the branch read 357, 354, 465 and 363 Ohm a
unit at codes 0 to 3 (``spot checks`` on the first drawn cell, not repeated on
the repaired one, whose compensation network is unchanged); only code 2 has a switch on in
mid-string. The model takes its unit from the nominal code, so at codes 0, 1
and 3 its Rc is about 30 % high.

``make model-sweep`` gives the model's phase margin (deg) over loads and trim
codes:

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Corner     tt                              slow_cold                       fast_hot
---------  ------------------------------  ------------------------------  ------------------------------
Code       0       1       2       3       0       1       2       3       0       1       2       3
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
10 pF      82.7    81.4    80.0    78.7    84.5    83.2    82.1    80.9    79.8    78.5    77.0    75.6
22 pF      81.2    79.9    78.5    77.2    83.2    82.0    80.8    79.7    78.0    76.6    75.2    73.8
47 pF      78.1    76.8    75.4    74.1    80.7    79.5    78.3    77.2    74.1    72.8    71.4    70.0
100 pF     71.7    70.4    69.1    67.8    75.5    74.3    73.2    72.0    66.4    65.0    63.7    62.4
150 pF     66.1    64.9    63.6    62.4    70.8    69.7    68.6    67.4    60.0    58.7    57.4    56.1
220 pF     59.5    58.3    57.1    55.9    65.0    63.9    62.8    61.7    52.7    51.5    50.3    49.1
300 pF     53.4    52.3    51.2    50.1    59.4    58.3    57.3    56.2    46.5    45.4    44.3    43.2
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

The margin falls under 45 deg at 300 pF at fast_hot at codes 2 and 3 (43.2 deg
at code 3), twice the largest load of the specification; every point at
220 pF or less holds 49 deg or more. The closed-loop bandwidth runs from 2.9 to
7.6 MHz and the peaking reaches 2.8 dB (fast_hot, 300 pF, code 3). The ``spot
checks`` of the IP at fast_hot, 1.32 V, 85 C read 44.3, 42.9 and 41.6 deg at
300 pF and codes 0, 2 and 3 against the model's 46.5, 44.3 and 43.2 deg: the
model reads 1.4 to 2.2 deg more margin than the transistors, most at code 0,
where its Rc is high. The pm row's 56.1 deg (fast_hot, 150 pF, code 2,
``signoff run``) compares with the model's 57.4.

The project row model_pm holds the fitted model's phase margin at 100 pF and
code 2 to the 50 deg of row pm, at each corner's own supply and temperature:
69.1, 73.2 and 63.7 deg at tt, slow_cold and fast_hot (``signoff run``). The
bench reads Cc and Rc from the cell's port admittances, so a compensation
network drawn wrong moves the model with it. The planted compensation fault
(``tests/faults/cc_half_area.patch``, Cc drawn at half its area) read a fitted
Cc of 1.14 pF at tt, a model unity-gain frequency of 6.20 MHz at tt and
7.40 MHz at fast_hot against the cell's 6.11 and 7.23 MHz (``signoff sim
signoff/buffer.toml model --corner tt,fast_hot`` on a patched copy of the first
drawn cell, 2026-12-25). On the repaired cell the model's margin with the fault
reads 37.7 deg at fast_hot, caught by model_pm, and row pm catches it on the
transistors at 28.4 deg (``signoff run``).

Power-down and wake-up
----------------------

PD high cuts every current at a gate, never by a switch in a signal path; the
class-A devices are the signed-off ones, with the clamps, senses and logic of
``ip/power_down.spice`` and three clamps in the bias block beside them. The
rows wake, pd_glitch, pd_current, pd_current_typical and wake_yield are project
rows in ``signoff/buffer.toml``, taken from the architecture's section
"Power-down". The class-A rows run with PD low, held through 1 kOhm in every
bench. pd_current and pd_current_typical read the VDD pin's current: every
bench drives TRIM1 and TRIM0 from sources that draw nothing from VDD, so the
gate current of a trim switch whose pin is tied to VDD (TRIM1 at code 2) is
not in them, and no run measured it.

In power-down VBP and VBPO go to VDD (PMOS clamps on PDB and on the latch
output), VBN, VBS, the start-up sense node and the engage and MP8 senses go to
VSS, N1 and N2 go to VSS on HOLD, and D3, the gate of the stage-2 PMOS mirror,
goes to VDD. The start-up pull-up's gate is on PDI. OUT is held only by its
load. Every clamp, the pull-up's gate and CU's pull-up take PDI or PDB, the
outputs of a Schmitt trigger on the PD pin (PD trigger and ready state,
below).

The output PMOS is split. MP8 (1368 um) has its gate on VBPO, fed through Rq
(rhigh, about 100 kOhm) from a diode of its own, MPD and MND, copies of the
core's MP1 and MN2; Cq (6.5 pF cap_cmim) holds VBPO to VDD. MP8A (32 um, 2.3 %
of the load) has its gate on VBP through a weak pass. The stage-2 sink MN6 has
its gate on VBS, a diode of its own (MPK and MNK, copies of MP1 and MN1),
instead of on VBN.

Hand calculation of the entry: MP8 and the output NMOS must turn off within a
few ns of each other, since 350 uA into 100 pF moves OUT 3.5 mV per ns. VBPO
carries about 16 pF (MP8's gate and Cq) and N2 about 3 pF; each must move
about 0.1 V to cut its device tenfold, which takes 1.6 mA on VBPO and 0.3 mA
on N2 for 1 ns: the VBPO clamp is a 10 um PMOS, the N2 clamp a 2 um NMOS. N1's
fall of about 0.37 V through Cc (2.3 pF against 100 pF) moves OUT down by
about 8.5 mV, the larger part of the entry step.

The wake runs in this order (``ip/power_down.spice``):

1. HOLD keeps N1 and N2 at VSS and MP8A off until the sink's gate VBS, with
   MN6's 10 pF, carries two thirds of its current against VBP (node CU falls
   and sets the ready state, which only PD resets). The
   injector is limited by a 0.15/4 um device in series: the core peaks at 1.5
   times its current at a wake from full VDD, 2.4 times with a 1 um limiter.
2. MP8A then sources 8 uA into OUT, and the loop holds OUT with it. A held
   start is held at once; a cold start charges 100 pF to 0.3 V in about 4 us.
   Meanwhile a follower (MNK on node G, level-shifted from FR, a copy of MN3 at
   twice the core current) keeps N1 at or above the level at which stage 2 is
   about 50 mV from turning the output NMOS on.
3. When stage 2 carries half the current at which the output NMOS conducts,
   the loop holds OUT: EN sets the latch (REL), which releases VBPO, and MP8
   comes up through Rq with the loop following it.
4. When MP8 carries a quarter of its current (node WK), the follower turns off.

The schematic runs of the wake deck before anything was drawn
(``signoff sim signoff/buffer.toml wake --schematic``, 2026-12-25, every
corner with both supply and temperature ends, 100 pF, trim code 2; the deck's
first timing, PD falling at 30 us and the held power-down from 70 to 90 us)
read, as the worst of the four conditions at each corner:

==========================================  ==========  ==========  ==========
Figure (schematic)                          tt          slow_cold   fast_hot
==========================================  ==========  ==========  ==========
Wake, cold start (us)                       10.29       12.68       8.26
Wake, held start (us)                       5.95        7.20        4.70
pd_glitch (mV)                              16.20       14.44       13.86
pd_current (uA, largest of the four)        0.148       0.054       0.457
Drift in power-down (mV/us, the four)       -1.21 to    -0.23 to    -4.04 to
                                            0.24        0.06        0.84
==========================================  ==========  ==========  ==========

pd_current_typical read 0.0165 uA at tt, 1.2 V, 27 C, and pd_current 0.457 uA
at fast_hot, 1.32 V, 85 C. The largest glitch is the held start at tt, -20 C,
1.32 V, where OUT had drifted up during power-down and then dips under that
level while the follower's current into N1 holds OUT a few mV under INP, until
MP8 conducts. The traces of OUT, MP8's current, N1, N2, FR, VBPO, D3, HOLD,
CU, EN and REL at tt, slow_cold and fast_hot (each at its own supply and
temperature) were read for both starts: OUT moves from its level at the wake
towards 0.3 V, charged by MP8A on the cold start, with its largest excursion
when the loop takes hold; N1 and N2 stay at VSS and VBPO at VDD until their
release, and MP8 conducts only after REL.

On the extracted cell (power-down sign-off run) the rows read, at worst: wake
13.65 us (slow_cold, -20 C, 1.0 V, cold start), pd_glitch 16.85 mV (tt,
-20 C, 1.32 V), pd_current 0.455 uA (fast_hot, 1.32 V, 85 C),
pd_current_typical 0.019 uA, and wake_yield 1.0: the 40 mismatch samples woke
in 7.55 to 8.14 us with glitches of 7.2 to 11.8 mV. The class-A rows all
held, at worst gain 84.28 dB, ugb 2.61 MHz, pm 56.9 deg, stable 12.95 %,
settle 0.39 us, startup 9.09 us, power 621 uW and offset sigma 0.92 mV. The
planted power-down slip (the pull-up's gate on VSS) reads 0.306 uA against
pd_current_typical's 0.05 uA.

The step's tail after an edge (row settle's deck, figure tail_mv: the largest
distance from the final value from 1 us after each edge) read 0.119 mV at
worst before the modes (at 120efad, slow_cold, -20 C, 1.0 V) and 0.073 mV now,
with settle at 0.545 and 0.397 us (``signoff sim signoff/buffer.toml step
--schematic``, 2026-12-25). The class-A rows on the schematic with the modes in
place (``signoff sim signoff/buffer.toml loop stability step startup hold power
psrr --schematic --samples 0``, 2026-12-25): gain 84.23 dB, ugb 2.616 MHz, pm
59.6 deg, stable 10.5 %, settle 0.397 us, startup 9.10 us, power 621 uW,
function 0.64 mV, psrr 73.7 dB, gain_range 73.8 dB. The supply current in
operation rose by about 18 uW for the three copies of the bias diode and the
senses.

PD trigger and ready state
--------------------------

The review of the power-down as built (design review, findings 36 to 39)
found three ways around the wake order: clamps that switched at two
thresholds on a slow PD edge, a latch that a PD line parked part-way set with
the core off, and a load event in operation that re-armed HOLD through CU. Two
additions in ``ip/power_down.spice`` answer them, and a third change gives the
senses room for their mismatch.

PD trigger. Only six devices see the pin, a Schmitt trigger: the input stacks
MTA and MTB (NMOS) and MTD and MTE (PMOS), and the feedback devices MTC and MTF
that pull the middle nodes ta and td towards the output's side. Hand
calculation: on a rising PD the output st stays high until MTA sinks what MTC
sources into ta; with MTC at W/L 0.1 and MTA at W/L 0.0375 (0.3/8 um), MTA
needs the larger overdrive, which puts the rising threshold near 0.65 VDD, and
the PMOS side mirrors it at about 0.32 VDD. Two inverters (MBN and MBP, then
MNI and MPI) buffer st into PDI (PD's sense) and PDB; the bias block's clamps,
MPU's gate, the VBS and stage-2 clamps, CU's pull-up and the ready state's
reset take them, so the whole block switches within nanoseconds at one
threshold. A PD line parked between the thresholds conducts through one outer
device and its stack: the outer devices' 8 um channels limit it. Trial sizes
of the outer pair (the trigger alone on the schematic at fast_hot, 1.32 V,
85 C): 0.3/2 um drew 5.4 uA parked, 0.3/4 um 2.8 uA, 0.3/8 um 1.47 uA.

Ready state. RDY = NOR(PDI, RDYB) and RDYB = NOR(SUB, RDY), SUB being CU
inverted: PDI high resets it, and once the wake has begun CU falling (the
sink's gate VBS at two thirds of its current) sets it; nothing but PD resets
it. HOLD = NAND(PDB, RDY). So CU, which a load event still moves (VBS falls
through MN6's gate-drain capacitance when N2 is pulled to 0 V), can no longer
clamp N1, N2 or VBPO once the buffer is awake. VBS itself was not shielded
from N2: with the ready state in place its kick is read by nothing.

Follower floor. MRF, the diode that sets the follower's floor FR, went from
0.5/1 um (5.5 mV threshold sigma by the kit's Pelgrom figure) to 1/4 um
(1.9 mV); the design failure note Follower floor with no room for its mismatch
gives the trials.

MP8A's gate. Once MP8 carries a quarter of its current (WK high), an NMOS of
1/0.13 um joins VBPA to VBP beside the weak pass, which alone set it loosely
in operation (design failure note MP8A's gate set loosely). WK rises 2.1 to 5.4 us
after HOLD falls (make logic, below), when the weak pass has had its 0.5 us to
bring VBPA to VBP. At fast_hot the NMOS's gate-source voltage is only 0.33 V,
and MAC's leakage still holds VBPA 0.6 mV above VBP there, about 1.5 % of
MP8A's 8 uA.

Schematic runs of 2026-12-25 on this circuit (``signoff sim
signoff/buffer.toml wake drive --schematic`` at commit 35a5847: every corner with both supply
and temperature ends, 100 pF, code 2; the worst of the four conditions at each
corner):

==========================================  ==========  ==========  ==========
Figure (schematic)                          tt          slow_cold   fast_hot
==========================================  ==========  ==========  ==========
Wake, cold start, 10 ns edges (us)          10.41       13.08       8.27
Wake, held start, 10 ns edges (us)          5.93        7.36        4.62
pd_glitch, 10 ns edges (mV)                 16.34       16.81       12.62
Wake, cold start, 10 us edges (us)          12.39       15.13       10.17
Wake, held start, 10 us edges (us)          7.91        9.40        6.79
pd_glitch_slow, 10 us edges (mV)            17.88       17.09       13.85
recover, drive event (us)                   2.43        2.85        2.05
Drive ratio, peak over quiescent current    0.749 to    0.757 to    0.742 to
                                            0.827       0.828       0.823
Peak output current (mA)                    0.339 to    0.301 to    0.383 to
                                            0.468       0.427       0.512
==========================================  ==========  ==========  ==========

The slow edges add about 2 us to the wake, timed from PD's crossing of half
its swing: PD takes about 1.8 us of a 10 us edge from there down to the
trigger's falling threshold near 0.32 VDD. They leave pd_glitch within 1.6 mV
of the 10 ns edges; the worst slow-edge glitch is the held start at tt, -20 C, 1.32 V. The
drive event's recovery is worst at slow_cold, -20 C, 1.0 V, where the core
current is lowest; the drive ratio is highest at -20 C, 1.0 V at each corner.

The logic nodes through one life of the buffer (``make logic``, 2026-12-25 at
commit 35a5847:
power-on with PD tied low, a 20 us power-down with 10 ns and with 10 us edges,
its wake, then the drive event; own supply and temperature of each corner,
100 pF) read the same at both edge times within 0.08 us: in power-down the
ready state is reset, HOLD and VBPO at VDD, REL low; in the wake HOLD falls
with the ready state 1.51, 1.86 and 1.44 us after PDI falls (tt, slow_cold,
fast_hot) and REL rises 0.15 to 0.29 us later, WK (MP8 at a quarter of its
current, which turns the follower off and joins VBPA to VBP) 3.35, 5.38 and
2.06 us after HOLD; awake, the ready state and REL are at VDD, HOLD at VSS,
and VBPA 11.1, 5.7 and 598 uV above VBP. At the drive event VBS falls 45.9, 36.6 and 57.0
mV and CU rises to 0.78, 0.72 and 0.79 V, while the ready state and REL stay
within 0.1 mV of VDD and HOLD under 35 uV; VBPO reaches at most 0.81, 0.55 and
0.99 V (not clamped), and OUT ends 0.40, 0.34 and 0.55 mV above 0.3 V, its
offset. On power-on with PD low OUT peaks at 0.348, 0.348 and 0.301 V.

A parked PD (``make parked``, 2026-12-25 at commit 35a5847, schematic, the three corners at their
own supply and temperature): PD at 0.45 V and at VDD/2, each for 20 us with
the buffer settled, approached from low, stays under the rising threshold; the
buffer stays on, OUT's largest distance from 0.3 V is 0.40, 0.34 and 0.55 mV
(its offset) in both cases, the supply current at VDD/2 is within 0.9 uA of
that at 0.45 V, and OUT is back within 1 mV after PD returns low. A line
parked between the thresholds after a power-down keeps the buffer off and
draws only the trigger's current (datasheet bench pd_threshold, below).

The senses at 4 sigma (``make senses``, 2026-12-25 at commit 35a5847,
schematic, tt: the wake deck with MRF's threshold 7.8 mV and MPE's 14.8 mV off
in each direction, 4 sigma of the kit's Pelgrom figure for each, at 1.2 and
1.32 V and at 27 and -20 C, 36 runs): pd_glitch 12.83 to 17.87 mV and wakes of
6.86 to 9.40 us. The finding's case, EN early and the floor high, reads 12.83
to 15.78 mV (22.0 mV in the review's runs of the block before the trigger and
the ready state); the largest, 17.87 mV, is the floor low with EN late at
-20 C, 1.32 V, against 16.80 mV without offsets there. The floor's direction
moves the glitch by about 1 mV either way, EN's by under 0.1 mV. An earlier
run of the scan with KLU and the default trtol stopped at one point (above,
design failures), and one on Sparse at two; the committed deck ran all 36.

The wake in the mismatch sample (``make wake-mismatch``, 2026-12-25 at commit
7138101, schematic, 40 samples, the wake deck's cold and held starts at each
corner's own supply and temperature; 24 min on 2 simulations at a time beside
a sign-off run): all 80 wakes met both limits. At tt the samples woke in 7.74
to 8.39 us with glitches of 12.64 to 15.45 mV (13.97 mV without mismatch, the
schematic wake deck at tt, 1.2 V, 27 C); at fast_hot in 5.02
to 5.55 us with 5.62 to 6.14 mV. An earlier run at commit c400960 (MRF at
1/4 um, before MAW) read 4.95 to 8.46 us and 5.42 to 15.71 mV.

On the extracted cell (``signoff run signoff/buffer.toml`` of 2026-12-25 at
commit 7138101, in ``make signoff``) every row of the specification and every
project row is met: pd_glitch_slow 17.64 mV (tt, -20 C, 1.32 V), wake_slow
16.21 us (slow_cold, -20 C, 1.0 V), recover 2.93 us (slow_cold, -20 C, 1.0 V),
wake 14.10 us, pd_glitch 17.00 mV, pd_current 0.454 uA, pd_current_typical
0.016 uA, wake_yield 1.0; the class-A rows at worst gain 84.28 dB, ugb
2.61 MHz, pm 56.9 deg, stable 13.0 %, settle 0.40 us, startup 7.56 us, power
621 uW, offset sigma 1.25 mV. The planted ready-state fault ready_bypassed is
caught by recover (19.995 us at tt, -20 C, 1.0 V), the pull-up fault by
pd_current_typical (0.304 uA), the start-up fault by startup_off and the
compensation fault by pm (28.6 deg). The compensation fault's second entry,
model_pm, gave no figure: on the faulty cell the model bench's closed-loop
operating point at slow_cold, at the tolerances that the held-port check
needs, failed Newton and every stepping method and fell back to a transient,
which the bench refuses (with rshunt, gminsteps 20 or itl1 1000 it did the
same); it stays in signoff/pending, and the configuration ends SIGNOFF OPEN.
Against the sign-off run before the trigger, the offset sigma of the 40
samples rose from 0.92 to 1.25 mV and stable at slow_cold fell from 4.79 to
2.15 %; the class-A devices did not change, and neither cause was found in
this work (not checked: whether the added devices change the samples' random
draws, and whether MAW, which ties MP8A's gate, changes the step at
slow_cold).

Design failures
---------------

Wide single-finger devices nearly off
  A 1200 um PMOS drawn as one finger carried a small fraction of the current of
  the same width in 300 fingers. The sg13_lv models scale current density with
  finger width. Every matched device now uses 4 um fingers, and ratios are set by
  the finger count.

UGB at slow_cold and margin at fast_hot (first cut)
  The first cut gave 1.87 MHz at ss, 85 C, 1.0 V and 46.8 deg at ff, 85 C,
  1.32 V, 150 pF. The stage-2 input MN3 (40/8 um) put 1.85 pF on N1 next to a
  3 pF Cc, and the 1:8 PMOS mirror with 1 um channels had its pole near 25 MHz.
  MN3 became 12/2 um, the PMOS mirror got shorter channels, Cc went from 3.0 to
  2.3 pF and the output current from 300 to 350 uA.

Gain short of 80 dB with plain NMOS devices (first cut)
  The first cut read 70.4 dB at tt, 1.2 V in its loop deck. Three attempts, all
  other sizes as in that design (schematic, outside CI): first-stage mirror
  16/16 um gave 71.9 dB and cost the ugb row (1.85 MHz at ss, 85 C); input pair
  160/4 um gave 70.8 dB and pm 42 deg at ff, 150 pF; MN7 and MN5 at 2 um gave
  72.0 dB and pm 50.3 deg. All three together gave 73.9 dB (75.0 dB at best at
  ss, -20 C, 1.0 V). The stated cause, the 0.3 V drains, was wrong: the halo
  limits the NMOS at any drain voltage and length. Fixed by the composite
  devices.

N1 under the composite mirror's knee
  The first cut's MN3 (12/2 um) held N1 at 0.25 V at ff, 85 C, under the
  composite mirror's knee (0.27 V), where the unit reads 0.19 to 0.26 /V. MN3 of
  4/2 um raised N1 to 0.417 V at ff, 85 C, but the loop gain there read 60.8 dB.
  MN3 of 4/1 um holds N1 at 0.332 V at fast_hot and 0.419 V at slow_cold, inside
  the 0.33 to 0.5 V window, with the mirror's knee at 0.270 V.

N2 diode at a 4:1 ratio
  The architecture's ratio of four output units to one diode unit, with the
  diode taking near 80 uA, gave A2 of 2 dB and a phase margin of 36 deg at
  150 pF in the loop deck (schematic, outside CI); the cause was not taken
  further than the A2 figure. Eight output units against one diode unit, with an 88 uA sink MN6 and 130 uA from the 1:8
  PMOS mirror, hold A2 near 8 dB and the margin at 57.3 deg on the schematic.

Longer input pair
  A 160/4 um pair halves the pair's gds at ff, 85 C and gives 3 dB more A1, but
  its drain capacitance at N1 costs 12 deg of margin at 150 pF. The pair stays at
  80/2 um.

Loop gain at the low end of the input range
  With the pair's wells on the tail, the N1-side pair device left saturation
  with the input at 0.2 V at ff, 85 C, and the loop gain fell to 51 dB there
  (extracted), while every row passed at 0.3 V. The pair's wells moved to VDD
  and the project row gain_range holds both ends (see Input range).

Mirror unit bottom of 1/1.2 um
  The first lower-middle-node mirror unit had a 1/1.2 um bottom. It met the
  headroom target, but the offset sigma of the 40 mismatch samples rose from
  0.96 to 2.42 mV (``signoff sim signoff/buffer.toml mismatch --schematic
  --corner slow_cold``), because the bottom's small area sets the unit's
  matching. A 2/2.8 um bottom gives the same middle node with 5.6 um2 and reads
  1.05 mV on the schematic (1.07 mV extracted, ``signoff run``).

Supply drop on thin rails
  Each rail was one 2.5 um Metal3 track with its port at the end away from the
  output stage. On a resistance extraction MP8's source sat 6.9 to 9.2 mV below
  MP1's, and the worst phase margin read 51.2 deg against 54.6 deg on the
  capacitance-only netlist that sign-off uses. The straps and the ports at the
  output stage's end (see Floorplan, Supply rails and wiring resistance) bring
  the drop to 0.023 mV.

Floating centre dummy
  Row 2 of the rppd array has 48 active units in 51 slots; the spare centre unit
  was first drawn with both ends open. Its floating body node made the extracted
  netlist's operating point singular, and every bench stopped at op. The dummy's
  ends now go to VSS on Metal3, as the end dummies do.

Model without the first-stage pole or the bias line
  A first model held only the elements that the architecture names: the tanh
  transconductor straight into N1, the second-order section, the Rc zero and
  the output resistance with co. On the tt figures it read 80.8 deg of margin
  against the transistors' 66.5 deg, and a unity-gain frequency 6.2 % high at
  tt and 8.3 % at fast_hot (``fit.loop_gain`` on the ``model sim`` figures).
  The input pair's transconductance lags 13 deg at the unity-gain frequency,
  and the OUT admittance carries 0.28 mS more there than ro gives: the PMOS
  load's gate-drain capacitance into the shared bias line VBP returns current
  to OUT, so the OUT admittance reads 115 pF at 1 kHz and falls above 500 kHz
  to a conductance of 1 / 2.9 kOhm. The first-stage pole fin and the series
  rb, cb at OUT bring the error to 0.6 % and the margin to 67.6 deg at tt.

Run time on the extracted netlist
  Magic writes every finger as its own device (823 of them), and ngspice's
  default sparse solver took 15.6 s for a 3 us stability run. KLU
  (``.option klu`` in every bench but the loop deck, see below) and
  ``layout/fingers.py``, which merges
  fingers that share all four nodes, size and model into one multi-finger device
  (823 fingers into 46 devices), bring it to 0.95 s. The raw Magic netlist runs
  about nine times slower than the merged one; buffer_core's ugb row runs on the
  raw one.

Operating point read with a bench parameter
  The core current in the AC benches is the drop across RB over its nominal
  value. A .param is not visible in the control section, so the benches pass
  rb_ohm with .csparam. The nominal value ignores the 10 % resistor corners, which
  the 1.5x window of the dead-bias check absorbs.

Injector trace lost after reset
  In the mismatch deck every alterparam needs a reset, and a reset drops the save
  list, so the injector current came out as one constant value. The deck now gives
  its save line again after each reset.

VBPO discharged through Rq into the bias core
  With VBPO fed from VBP through Rq, a wake from VBPO at VDD pushed 3 to 4 uA
  through Rq into VBP, more than the core's own current: the core hovered at
  0.2 to 0.3 uA for about 5 us and OUT rose to VDD while N1 and N2 were held
  (tt, schematic). VBPO now has its own diode.

Release on an MP8 copy alone
  N1 and N2 held until a 1/175 copy of MP8 beat a 20 to 40 nA sink: the sense's
  node charged so slowly that MP8 carried 3 to 10 % of its current at the trip,
  and with the output NMOS held off that charged 100 pF by tens of mV. pd_glitch
  read 35 to 44 mV on the held start and 89 to 144 mV on the cold start at the
  three corners (schematic). MP8 is now released only after the loop holds OUT
  on MP8A.

N1 preset at the mirror diode's level
  A switch from N1 to the first-stage diode while held put N1 80 mV under its
  working level. Released while the sink's gate still lagged, stage 2 turned
  the output NMOS on and OUT fell by 36 mV at tt and 73 mV at fast_hot
  (schematic). HOLD now waits for the sink's gate.

N1 climbing from 0 V
  Released from VSS, N1 needed about 0.3 us to reach stage 2's threshold, and
  MP8A's current over that time overshot OUT by 27 to 47 mV on the cold start
  (schematic). The follower holds N1 near that threshold while OUT charges.
  Its first reference, the mirror diode's level, sat at stage 2's threshold at
  fast_hot: the loop settled 41 mV under INP and EN never set. The reference is
  now a copy of MN3.

The latch's set state in simulation
  At HOLD's 1 ns edge the simulator landed the REL/RB latch in its set state
  with EN low, releasing VBPO early. The charge on the bare nodes was under
  ngspice's charge tolerance (with chgtol 1e-16 the latch held). 70 fF MOS
  capacitors on REL and RB keep it in its reset state.

Power-down leakage through the stage-2 mirror and the sink's gate
  With D3 left to MP3's diode, MP4 mirrored MN3's leakage eightfold into the N2
  clamp: 0.94 uA at fast_hot (operating point with PD high). D3 is clamped to
  VDD. Left to its diode, the sink's 10 pF gate took 20 us to discharge and its
  sense copy drew 47 nA at tt at the end of the held power-down; VBS is clamped.

MP8A on an unlimited injector
  With the injector limited by a 0.15/1 um device, the core peaked at 2.4 times
  its current at a wake from full VDD, VBP dipped, and MP8A on VBP charged OUT
  by up to 118 mV while N1 and N2 were held (held start, tt, schematic). A
  0.15/4 um limiter keeps the peak at 1.5 times, and MP8A's gate stays at VDD
  until HOLD falls, then follows VBP through a weak pass.

The follower's current into N1
  While the follower holds N1's floor it also pushes N1 up near its working
  level, and the loop holds OUT under INP to pull it back: with MPG at half the
  core current the held start dipped 20.1 mV under its level at the wake at
  fast_hot, -20 C, 1.32 V (schematic). MPG at a quarter of the core current,
  with FR's copy of MN3 scaled to match, left 14.6 mV at worst.

Operating point through the latch
  On the unmerged extracted netlist at tt, 85 C, 1.0 V the loop deck's
  operating point took about 7 minutes of gmin stepping through the
  power-down's latch and senses (one run of the core run). Nodesets on those
  nodes in every operating-point deck start Newton from the operating state;
  the merged netlist's loop run there went from about 50 s to 13 s with the same
  printed figures.

Bias start slowed by the sink on VBN
  With N2 held at 0 V the sink MN6 sat in its linear region on VBN with its
  10 pF, and N2's rise when the loop took hold kicked the core by 13 %: the
  bias start read 18.4 us at slow_cold, -20 C, 1.0 V (schematic; 10.2 us
  before the modes, extracted). The sink's gate is now VBS, on a diode of its
  own: 9.1 us.

Clamps on two thresholds
  The VBN, start-up-sense and VBS clamps and MPU's gate sat on the PD pin
  (an NMOS threshold, 0.35 to 0.4 V), HOLD, REL and the other clamps on the
  inverter (about 0.6 V). On a slow rising edge the bias and the stage-2 sink
  collapsed while N2 and MP8 were free: with 10 us edges OUT fell 61 to 93 mV
  (schematic, the wake deck with its edge as a parameter, before the trigger).
  PD now enters through a Schmitt trigger, and every clamp, MPU's gate and
  CU's pull-up take its buffered output: 17.9 mV at worst with 10 us edges
  (schematic).

Latch set with the core off by a parked PD
  With PD parked at 0.45 V, CU's pull-up (gate PDB) was off while VBS was still
  clamped, CU floated low, EN read high on the clamped VBN, HOLD fell and the
  latch set with the core off: OUT fell from 0.30 to 0.017 V in 20 us at
  fast_hot, and the inverter drew 21 to 70 uA with PD at VDD/2 (schematic,
  make parked before the trigger). Now 0.45 V and VDD/2 approached from low
  both sit under the trigger's rising threshold: the buffer stays on, with
  OUT within 0.56 mV of 0.3 V (its offset) and the supply current at VDD/2
  within 0.9 uA of that at 0.45 V (make parked).

Wake re-armed by a load event
  1 nF at 0 V switched onto OUT through 100 Ohm pulled N2 to 0 V; through
  MN6's gate-drain capacitance VBS fell about 45 mV, CU rose, HOLD pulsed and
  reset the release latch, and VBPO was clamped: OUT recovered on MP8A's 8 uA
  alone, still at 0.24 V 28 us later at tt. HOLD is now released by a ready
  state that CU sets and only PD resets: VBS still falls 46 mV and CU still
  rises to 0.78 V at tt (make logic), but the ready state, HOLD and REL do not
  move, and OUT is back within 0.1 % in 2.85 us at worst (schematic).

Power-on overshoot with PD tied low
  With PD tied low the ready state sets as soon as the bias sense reads the
  core up, at VDD of about 0.4 to 0.5 V, so the supply ramp skips the held
  order that the old latch's reset by CU gave: OUT peaked at 0.355 V in a
  schematic power-on run at fast_hot, -20 C, 1.0 V with 50 pF (0.324 V before
  the ready state), and make logic reads 0.348, 0.348 and 0.301 V at the three corners
  with 100 pF.
  A weak pull-up on CU (0.15/20 um on PDI), a 70 fF PMOS capacitor on CU and a
  skew of the latch to start reset helped only the cold cases and raised the
  held start's pd_glitch from 16.3 to 17.66 mV, so they were taken out. The
  start-up row (bias within 5 %) reads 7.56 us at worst on the extracted cell against 9.09 us before
  (sign-off runs).
  The ordered power-on is the cold start: PD held high while VDD ramps.

Wake deck stopped by an unrounded edge
  With the edge time as a parameter, each edge's end was a sum (65u + 10n)
  that landed a hair off the instant that the deck had used before, and an
  extracted run at tt, 85 C, 1.32 V stopped with its timestep too small. The
  ends are rounded to 1 ps.

Entry window on a slow edge
  The entry step was read within 1 us of PD starting to rise. With 10 us edges
  the trigger trips about 6.5 us into the edge, after that window, and a
  window to 1 us after PD's full level took in the power-down's drift at
  fast_hot as if it were the step. The window now ends 1 us after the supply
  current first falls under a tenth of its level before the edge.

Follower floor with no room for its mismatch
  At 0.5/1 um, MRF's threshold sigma is 5.5 mV. The senses scan at 4 sigma
  (make senses at tt) read 19.93 mV with the floor 22 mV low (tt, 27 C,
  1.32 V): the finding's case (floor high, EN early) passed with 18.4 mV, but
  the other direction had no room. 0.66/2 um and 1/3 um (W/L 0.33) cut the
  sigma but acted as a lower floor: at 1/3 um the nominal glitch rose to
  18.1 mV and the floor 9 mV (4 sigma) low read 19.4 mV. 1/4 um (W/L 0.25)
  gives the nominal glitch of 0.5/1 um back (within 0.4 mV at tt) with 1.9 mV
  of sigma. An operating point of the diodes alone at a quarter of the core
  current (ngspice, tt, 27 C) puts FR at 0.3021 V for 1/4 um, 0.2995 V for
  0.5/1 um and 0.2909 V for 1/3 um.

MP8A's gate set loosely
  In operation MP8A's gate VBPA followed VBP only through the weak 0.15/4 um
  pass, whose gate-source voltage is VBP's own (0.55 V at slow_cold, near its
  threshold), against MAC's leakage: VBPA sat 0.8 mV above VBP at fast_hot,
  and the model bench's two operating points placed it 32 uV apart at
  slow_cold, so the source holding OUT carried 5.8 nA against the bench's
  1 nA (sign-off run of 2026-12-25 at commit c400960, model_ugb and model_pm
  without a value at slow_cold and fast_hot). An NMOS of 1/0.13 um on WK now
  joins VBPA to VBP once MP8 conducts (VBPA 11.1, 5.7 and 598 uV above VBP at tt, slow_cold and fast_hot, make
logic; at fast_hot the NMOS's gate-source voltage is only 0.33 V); with it, and with the model decks on
  the Sparse solver at reltol 1e-4 and vntol 1e-7, the held sources carry
  0.30, 0.19 and 0.12 nA at tt, slow_cold and fast_hot. With KLU at those
  tolerances, or at reltol 1e-5 and vntol 1e-8, the closed loop's operating
  point at slow_cold failed Newton and fell back to a transient, which the
  bench refuses.

Nodes between two off devices
  With the PD trigger and the ready state in place, runs on KLU began to stop
  with their timestep too small at the logic's edges (the planted fault
  pullup_gate_on_vss's wake at tt 9 ns after PD's rising edge, the start-up
  deck at tt, 85 C, 1.32 V during the ramp, mismatch sample 15, two points of
  the senses scan; ngspice named node inp each time), and the extracted loop
  deck's operating point failed Newton and every stepping method but the
  transient one at several conditions: 1 to 4 minutes a run, and a sign-off
  run of 70 minutes on a loaded machine (sign-off runs of 2026-12-25 at
  commits c400960 and e215e10). On the schematic the same operating point
  converged at once only from nodesets on N1, N2 and D3 at their exact
  values. Nodes such as the trigger's middle node ta, left between two off
  devices in operation, are held only by leakage; 1 TOhm from every node to
  ground (``.option rshunt=1e12`` in every deck with the buffer) made the
  failing start-up run and a failing senses point run, and brought the
  extracted loop operating point at fast_hot, -20 C, 1.0 V from 69 to 260 s
  down to 5 s, with OUT within 0.1 uV. It draws 1 pA a volt a node.
