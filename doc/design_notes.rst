Design notes: low-voltage three-stage buffer
=============================================

The buffer is three plain gain stages with one Miller capacitor Cc and a nulling
resistor Rc from OUT back to the first-stage output N1, biased by a constant-gm
PMOS beta multiplier. Every figure below is from the schematic with estimated
wire loads, unless a line says it is a hand calculation. Runs named "op, tt" are
an operating-point deck at tt, 1.2 V, 27 C outside CI. Runs named "signoff run"
are the whole ``signoff run signoff/buffer.toml`` of 2026-12-24.

Hand calculations
-----------------

Bias
  The core current is n UT ln(K) / RB with K = 8 and the K device's well on its
  own source. With n = 1.3 that is 70 mV across RB, but MP2 runs nearer moderate
  inversion than MP1 and the simulated drop is 91 mV. RB is 140 rppd units of
  378 Ohm (53 kOhm), so 1.7 uA flows in RB and 1.9 uA in the PMOS diode MP1. The
  start-up sense device MS copies the NMOS diode (about 2 uA) against a pull-up of
  0.15/20 um, which carries well under a third of that at every corner, so the
  injector is released by a current comparison.

Input stage
  A 4 uA tail (two bias units) gives 2 uA a side. In weak inversion
  gm1 = Id / (n UT) = 2 uA / (1.3 x 25.8 mV) = 60 uS. The pair is W/L = 40
  (80/2 um, 160 um2 a side) for a low inversion coefficient and offset. The NMOS
  mirror is 8/8 um so that N1 sits at its VGS (0.28 V at tt), inside the N1
  window of 0.15 to 0.45 V.

Mirror stage
  MN3 (12/2 um) senses N1 and carries about 9 uA at the N1 level that balances the
  first stage. A 1:8 PMOS mirror (0.5 um channels) gives 72 uA into N2, split
  between the diode MN5 (32 uA) and the sink MN6 (40 uA). A2 = 8 gm3 / gm5, about
  2.4. The diode keeps R2 near 2 kOhm, which damps the inner pole pair.

Output stage
  MP8 is 175 bias units (350 uA), and MN7 is 11 times the N2 diode so that N2 sits
  where the first stage is balanced. gm7 = 350 uA x 14 /V = 5 mS.

Compensation
  UGB = gm1 / (2 pi Cc). Cc is 39 x 39 um of cap_cmim (2.3 pF), which gives
  3.6 MHz by hand at tt. rppd and cap_cmim at their slow ends take a factor of
  1.21 off it, which leaves 2.4 MHz at ss, 1.0 V, the target before extraction.
  Rc is 3 to 6 units of 378 Ohm (1.13 to 2.27 kOhm over the trim codes). At the
  nominal code 2 (TRIM1 high) Rc = 1.51 kOhm and the zero sits at 46 MHz, just
  above the inner pole pair. The NMOS trim switches (200/1 um) read 30 Ohm at
  ss, -20 C, 1.0 V (op run), 8 % of one unit.

Budget against simulation at tt
-------------------------------

Simulated values are from the op, tt run unless the source column says otherwise.

==================================  ===================  ==================  =====================
Quantity                            Budget               Simulated           Source
==================================  ===================  ==================  =====================
Bias core                           2 x 2 uA             1.9 / 1.7 uA        op, tt
Tail current                        4 uA                 3.86 uA             op, tt
gm1                                 60 uS                52 uS               op, tt
A1                                  50 dB or more        36.5 dB             op, tt (gm / gds)
A2                                  about 6 dB           7.1 dB              op, tt (gm / gds)
A3                                  36 dB or more        26.8 dB             op, tt (gm / gds)
DC gain                             92 dB                70.4 dB             loop gain, tt
Stage-2 current                     about 40 uA          72 uA               op, tt
Output stage current                300 uA               345 uA              op, tt
gm7                                 4 mS                 5.0 mS              op, tt
Supply current                      under 360 uA         433 uA              op, tt
Power at 1.2 V                      430 uW               519 uW              signoff run, power
Cc                                  about 3 pF           2.3 pF              drawn size
Rc at the nominal code              1 to 2 kOhm          1.51 kOhm           drawn size
Rc zero                             at the inner pair    46 MHz              hand
First-stage mirror pole             not budgeted         near 5 MHz          hand, 29 uS / 0.9 pF
Stage-2 mirror pole                 near 100 MHz         near 75 MHz         hand, 120 uS / 0.25 pF
N2 pole                             not budgeted         near 60 MHz         hand, 460 uS / 1.2 pF
UGB at 100 pF                       3.0 to 3.3 MHz       3.18 MHz            loop gain, tt
Phase margin at 100 pF              50 deg or more       64.5 deg            loop gain, tt
Inner pair damping at 50 pF         0.4 or more          about 0.34          local loop, see below
Offset sigma                        under 2 mV           0.46 mV             signoff run, mismatch
==================================  ===================  ==================  =====================

The stage-2 current and the output current are above budget because the first
cut missed ugb at slow_cold and pm at fast_hot (see Design failures). The power
is still 181 uW under the 700 uW limit.

The damping of the inner pair is estimated from the local loop. We broke the
loop between OUT and the Rc string with an AC source (outside CI) and read the
phase margin of its downward 0 dB crossing. At 50 pF it is 34 deg at tt (25 MHz),
38 deg at ss, -20 C, 1.0 V, and 34 deg at ff, 85 C, 1.32 V, so the damping is
about 0.34 against the 0.4 of the budget. The rows stable, stable_crossed and pm
pass at every corner, and the worst small-step overshoot at 50 pF is 6.4 % (fast_hot, trim code 3). Output
and N2 diode channels of 0.5 um lift the local margin to 46 deg but cost 3.5 dB
of DC gain, which is already short, so we kept 1 um. The damping budget stays an
open item.

Junction areas
--------------

The netlists give no ad, as, pd or ps: the kit's sg13_lv subcircuits work them
out from w and ng. An operating point at tt, 1.2 V (ngspice op on the psrr bench,
run outside CI) read for the output device MN7 (176/1 um, 44 fingers): ad
33.4 um2, as 34.6 um2, drain junction capacitance 35 fF, 345 uA at a drain of
0.300 V; for MP8 (1400/1 um, 350 fingers) ad 266 um2 and 207 fF at 0.90 V.
The drain junctions of the output stage therefore add about 0.25 pF to OUT,
against the 100 pF load.

Loop results
------------

From the signoff run, schematic, nominal trim code.

=====================  ==============  ==============  ==============
Figure                 tt              slow_cold       fast_hot
=====================  ==============  ==============  ==============
gain_db, worst         68.8            68.9            68.3
ugb_mhz at 1.0 V       2.92            2.43            3.54
pm_deg, worst          57.9            61.6            53.7
=====================  ==============  ==============  ==============

Crossings of passives against transistors
-----------------------------------------

``make crossings`` runs the whole sign-off configuration (every row of the
specification, the project row stable_crossed and the planted start-up fault)
at the three corners of the specification and at two crossed corners: ff_wcs_hot (ff MOS, wcs resistors and capacitors, 1.32 V, 85 C) and
ss_bcs_cold (ss MOS, bcs passives, 1.0 V, -20 C). Rows with supply and
temperature ends cross them at these corners too. Run of 2026-12-24,
schematic, verdict OPEN (gain and model_ugb open, as in the main run; the
planted fault caught). Worst
values at the two crossed corners:

=====================  ==============  ==============  =========
Row                    ff_wcs_hot      ss_bcs_cold     Limit
=====================  ==============  ==============  =========
gain (dB)              68.0            69.0            80, missed
ugb (MHz)              2.57            3.36            2
pm (deg)               61.4            53.9            50
stable (%)             8.7             12.6            25
stable_crossed (%)     6.9             14.0            25
startup_off (%)        0.032           0.00029         1
startup (us)           11.2            9.95            20
settle (us)            0.47            0.37            3
function (mV)          0.46            0.31            2
psrr (dB, stretch)     64.7            63.5            40
=====================  ==============  ==============  =========

Every row but gain is met at the crossed corners. The gain is lowest at
ff_wcs_hot, 85 C, 1.32 V: 68.0 dB, 0.3 dB below the worst of the three
corners of the specification. Mismatch and power are not run at the crossed
corners, because the specification states them at one corner only.

Gain
----

The gain row (80 dB) is missed by 11.7 dB at worst. A1 and A3 both fall short
of their budgets because the sg13_lv NMOS has a low intrinsic gain at the drain
voltages this circuit allows: the first-stage mirror sits at 0.28 V, only about
0.1 V above its saturation voltage, and the output NMOS sits at the 0.3 V output.
The NMOS mirror contributes 0.68 of the 0.78 uS at N1, and MN7 contributes
211 of the 227 uS at OUT. We recorded three attempts with the loop deck at
tt, ss and ff (outside CI, all other sizes as in the design):

==========================================  ===============  ===========================
Attempt                                     Gain, tt 1.2 V   Cost
==========================================  ===============  ===========================
Design                                      70.4 dB          none
1. First-stage mirror 16/16 um              71.9 dB          ugb 1.85 MHz at ss, 85 C
2. Input pair 160/4 um                      70.8 dB          pm 42 deg at ff, 150 pF
3. MN7 and MN5 at 2 um channels             72.0 dB          pm 50.3 deg at ff, 150 pF
All three together                          73.9 dB          ugb 1.83 MHz, pm 40 deg
==========================================  ===============  ===========================

The best figure at any condition was 75.0 dB (all three, ss, -20 C, 1.0 V), still
5 dB short, and it broke two rows that pass. Cascodes do not fit at 1.0 V, and
the topology is the one the specification sets, so the row stays unmet with the
design's figure in signoff/pending.

Design failures
---------------

Wide single-finger devices nearly off
  A 1200 um PMOS drawn as one finger carried a small fraction of the current of
  the same width in 300 fingers. The sg13_lv models scale current density with
  finger width. Every matched device now uses 4 um fingers, and ratios are set by
  the finger count.

UGB at slow_cold and margin at fast_hot
  The first cut gave 1.87 MHz at ss, 85 C, 1.0 V and 46.8 deg at ff, 85 C,
  1.32 V, 150 pF. The stage-2 input MN3 (40/8 um) put 1.85 pF on N1 next to a
  3 pF Cc, and the 1:8 PMOS mirror with 1 um channels had its pole near 25 MHz.
  MN3 became 12/2 um (0.12 pF), the PMOS mirror got 0.5 um channels, Cc went from
  3.0 to 2.3 pF and the output current from 300 to 350 uA. The same conditions
  now read 2.43 MHz and 53.7 deg.

Gain short of 80 dB
  See Gain above. Still open.

Operating point read with a bench parameter
  The core current in the AC benches is the drop across RB over its nominal
  value. A .param is not visible in the control section, so the benches pass
  rb_ohm with .csparam. The nominal value ignores the 10 % resistor corners, which
  the 1.5x window of the dead-bias check absorbs.

Injector trace lost after reset
  In the mismatch deck every alterparam needs a reset, and a reset drops the save
  list, so the injector current came out as one constant value. The deck now gives
  its save line again after each reset.
