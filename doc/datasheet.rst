Low-voltage three-stage buffer on IHP SG13G2
=============================================

The buffer holds the 0.3 V electrode-bias and ADC common-mode node of a wearable
ECG and bioimpedance front end while it drives 50 to 150 pF of on-chip
decoupling and sampling capacitance. It runs from a rail of 1.0 to 1.32 V on
sg13_lv MOS. Three plain gain stages give the gain that a cascode can no longer
give at 1.0 V, and one Miller capacitor Cc with a nulling resistor Rc, from the
output back to the first-stage output, compensates them. A constant-gm bias sets
every transconductance by 1/RB, with RB and Rc in the same rppd units, so the
bandwidth and the Rc zero track each other over process and temperature.

Every figure here names its run and says whether it comes from the extracted
layout, the schematic or the model. "Sign-off run" is ``signoff run
signoff/buffer.toml`` of 2026-12-25 on the cell with its power-down: every row
on Magic's extracted netlist of the drawn cell (wiring capacitance only, MOS
fingers merged), at commit 7138101, with its five planted faults; every row met,
the compensation fault's model_pm entry without a figure (signoff/pending). "Core run" is ``signoff run
signoff/buffer_core.toml`` of 2026-12-25: DRC, LVS, extraction and the drawn
cell's ugb row on Magic's netlist as it comes. "Model run" is ``signoff sim
signoff/buffer.toml model`` at tt, slow_cold and fast_hot of 2026-12-26 at
commit 3a16b52, on the sign-off run's merged netlist (no circuit, layout or
bench changed after commit 7138101); its model_ugb and model_pm read as the
sign-off run's to the digits given here. ``make datasheet`` of 2026-12-25 ran
on the cell with its power-down but before its PD trigger and ready state
(the curves and figures committed at 5a97c28), and was not run again as a
whole. The README gives the time and outcome of the last clean-clone CI run,
which runs both configurations.

Pins
----

============  ==========  =================================================
Pin           Direction   Function
============  ==========  =================================================
VDD           supply      1.0 to 1.32 V
VSS           supply      ground and substrate
INP           input       reference input, 0.2 to 0.4 V (0.3 V nominal)
INN           input       feedback input, tied to OUT by the user
OUT           output      buffered node, 50 to 150 pF to VSS
TRIM1, TRIM0  input       static Rc trim, tied to VDD or VSS; a pin on
                          VDD draws the gate current of its 200/1 um trim
                          switch from the supply, which no supply current
                          or power in this datasheet includes
PD            input       power-down: high (VDD) every current off and OUT
                          high impedance; low (VSS) operation; a Schmitt
                          trigger input (thresholds under Power-down)
============  ==========  =================================================

Operating conditions
--------------------

- Supply 1.0 to 1.32 V, temperature -20 to 85 C, at the tt, ss and ff MOS
  corners with their resistor and capacitor corners (slow_cold: ss, wcs,
  1.0 V, -20 C; fast_hot: ff, bcs, 1.32 V, 85 C; each row also runs the supply
  and temperature ends that the specification names).
- Unity-gain connection (INN to OUT), load 50 to 150 pF, input driven through
  1 kOhm with 10 ns edges.
- The cell is 709.9 x 70.5 um (50074 um2, core run). VDD and VSS are labelled on
  their straps (TopMetal2 and TopMetal1) at the output stage's end, where the
  current enters.
- Input level 0.2 to 0.4 V: the loop gain stays at 73.8 dB or more over that
  range (project row gain_range, sign-off run).
- PD is a Schmitt trigger input, driven through 1 kOhm with 10 ns edges in
  the benches (10 us edges in rows pd_glitch_slow and wake_slow); every row of
  the specification runs with PD low.

Trim
----

Rc is 3 to 6 rppd units of 378 Ohm. The nominal code is 2 (TRIM1 high, TRIM0
low), Rc = 1.51 kOhm of rppd. Every code is stable over the load range (row
stable). In the cell the Cc branch reads 2.02 kOhm at code 2 and tt (model
run): the trim switch that is on hangs its channel capacitance on the string
one unit from OUT.

=====  =======  =======  ==========
Code   TRIM1    TRIM0    Rc (kOhm)
=====  =======  =======  ==========
0      low      low      2.27
1      low      high     1.89
2      high     low      1.51
3      high     high     1.13
=====  =======  =======  ==========

Specification table
-------------------

Worst value of each row at each corner over the conditions that the row runs
there, extracted (rows model_ugb and model_pm: the model fitted to the
extracted cell), from the sign-off run.

=============================================  ===============  ========  ==========  ========
Row                                            Limit            tt        slow_cold   fast_hot
=============================================  ===============  ========  ==========  ========
gain, open-loop DC (dB)                        at least 80      84.6      84.8        84.3
ugb, 100 pF, 1.0 V (MHz)                       at least 2       3.19      2.61        3.92
pm, 50 to 150 pF (deg)                         at least 50      61.4      65.1        56.9
stable, 10 mV step, every code (% overshoot)   at most 25       6.41      2.15        13.0
startup_off (% of the core current)            at most 1        0.0047    0.00037     0.029
settle, 200 mV step to 0.1 % (us)              at most 3        0.32      0.40        0.28
startup, bias within 5 % (us)                  at most 20       7.43      7.56        7.35
yield, 40 mismatch samples (share)             at least 0.95    not run   1.0         not run
offset, 40 samples (mV sigma)                  at most 4        not run   1.25        not run
power at 1.2 V, 27 C (uW)                      at most 700      621       not run     not run
function_typical (mV)                          at most 2        0.40      not run     not run
function (mV)                                  at most 2        0.62      0.64        0.63
model_ugb, model against cell (%)              at most 15       0.83      1.00        0.57
psrr at 10 kHz (dB, stretch)                   at least 40      75.7      75.2        73.5
stable_crossed (% overshoot, project row)      at most 25       6.15      2.96        10.8
model_pm, fitted model (deg, project row)      at least 50      69.6      73.5        64.3
gain_range, input 0.2 and 0.4 V (dB, project)  at least 60      74.8      75.4        73.9
wake, cold and held starts (us, project)       at most 20       11.03     14.10       8.72
pd_glitch (mV, project)                        at most 20       17.00     16.73       12.23
pd_glitch_slow, 10 us PD edges (mV, project)   at most 20       17.64     16.74       13.20
wake_slow, 10 us PD edges (us, project)        at most 20       13.06     16.21       10.65
pd_current, 1.32 V, 85 C (uA, project)         at most 1        0.144     0.053       0.454
pd_current_typical, 1.2 V, 27 C (uA, project)  at most 0.05     0.016     not run     not run
wake_yield, 40 samples (share, project)        at least 0.95    not run   1.0         not run
recover, drive event (us, project)             at most 5        2.49      2.93        2.11
=============================================  ===============  ========  ==========  ========

"Not run" marks a row that the specification runs at one corner only. The
conditions of each row (supply, temperature, load, trim code) are those of the
specification; the worst condition of each is in the sign-off run's table.
pd_current and pd_current_typical are the current of the VDD pin alone: the
benches drive TRIM1 and TRIM0 from sources that draw nothing from VDD. A TRIM
pin tied to VDD (TRIM1 at the nominal code 2) adds the gate current of its
200/1 um trim switch, in power-down as in operation; that current is not
included, and no run of the project measured it.

The drawn cell (core run): DRC clean in the kit's KLayout decks
(front end, back end and the extra rules; density and antenna rules not run),
LVS match, and ugb on Magic's unmerged extracted netlist of 3.16, 2.59 and
3.89 MHz at tt, slow_cold and fast_hot (1.0 V, limit 2 MHz). Our own rule
script (``make rules``) reads 6.38 um as the largest distance from N+ to a
substrate tie (LU.b, at most 20 um) and no wide-metal spacing violation.
On a resistance extraction (``make rc``, outside CI, 2026-12-25) the supply
moves by at most 0.019 mV on VDD and 0.130 mV on VSS between the bias block and
the output stage, and the worst phase margin reads 57.03 deg against 56.90 deg
without wiring resistance.

Power
-----

The supply power of bias and amplifier at 100 pF while the cell holds 0.3 V,
from the hold bench runs of rows function and power in the sign-off run
(extracted; ``power_uw`` in each run's log). The specification limits it at
1.2 V, tt, 27 C only (700 uW).

==========  =============  =============  =============  =============  =============
Corner      1.2 V, 27 C    1.0 V, -20 C   1.0 V, 85 C    1.32 V, -20 C  1.32 V, 85 C
==========  =============  =============  =============  =============  =============
tt          621 uW         410 uW         573 uW         613 uW         825 uW
slow_cold   not run        363 uW         515 uW         547 uW         745 uW
fast_hot    not run        466 uW         635 uW         691 uW         910 uW
==========  =============  =============  =============  =============  =============

The power-down's three copies of the bias diode and its senses add about
18 uW at 1.2 V, tt, 27 C (598 uW before them). The power grows with temperature because the constant-gm core current does
(1.36 uA at slow_cold, -20 C, 1.72 uA at tt, 27 C and 2.13 uA at fast_hot,
85 C, each at its own supply, ``make datasheet`` of 2026-12-25), and with the
supply because every branch runs from VDD.

Power-down and wake-up
----------------------

PD high turns every current off at a gate and leaves OUT high impedance, held
only by its load; PD low wakes the buffer. The wake has a fixed order: the
bias starts while N1 and N2 are held, then a 2.3 % slice of the output PMOS
(8 uA) lets the loop take OUT from where it was, and only then does the rest
of the output PMOS come up through Rq, with the loop following it. The
project rows run the wake deck (``benches/wake.sp``) at every corner with both
supply and temperature ends, 100 pF and code 2: a cold start (PD high while
VDD ramps in 10 us, OUT from 0 V, PD falling at 20 us) and a held start (PD
high for 20 us with OUT settled at 0.3 V). Figures from the sign-off run
(extracted), the worst of the four conditions at each corner:

===============================================  =========  ==========  ==========  ==========
Figure                                           Limit      tt          slow_cold   fast_hot
===============================================  =========  ==========  ==========  ==========
Wake from a cold start (us)                      20         11.03       14.10       8.72
Wake from a held start (us)                      20         6.40        7.98        4.98
pd_glitch, entry step and wake excursion (mV)    20         17.00       16.73       12.23
VDD pin current, PD high, 1.32 V, 85 C (uA)      1          0.144       0.053       0.454
VDD pin current, PD high, 1.2 V, 27 C (uA)       0.05       0.016       not run     not run
===============================================  =========  ==========  ==========  ==========

A wake ends when OUT is within 0.1 % of its final value for good and the bias
core within 5 % of its final current. pd_glitch is the larger of OUT's step
within 1 us of PD rising and how far OUT goes outside the interval between its
level at the wake and its final value. The currents in power-down are the VDD
pin's alone, without a TRIM pin's gate current (see the specification table).

In power-down OUT drifts, because only the load holds it against the off
output devices' leakage: a long power-down ends at VSS, and its wake is the
cold start. Drift rate over the last 10 us of the held power-down (sign-off
run, extracted, mV/us; a positive rate moves OUT up):

==========  =============  =============  =============  =============  =============
Corner      1.2 V, 27 C    1.0 V, -20 C   1.0 V, 85 C    1.32 V, -20 C  1.32 V, 85 C
==========  =============  =============  =============  =============  =============
tt          0.059          0.024          -1.21          0.237          -0.707
slow_cold   not run        0.002          -0.230         0.058          -0.090
fast_hot    not run        0.086          -4.05          0.834          -2.10
==========  =============  =============  =============  =============  =============

The 40 mismatch samples at slow_cold, 1.0 V, -20 C (row wake_yield, sign-off
run) each add a 20 us power-down from their operating point: all 40 wake, in
7.68 to 8.42 us, with glitches of 8.98 to 12.25 mV.

PD input. Only a Schmitt trigger sees the pin, and its buffered outputs drive
every clamp, so the whole buffer switches at one threshold within
nanoseconds, whatever PD's edge time. Thresholds where the trigger's buffered
output crosses VDD/2 on a slow ramp of PD (12 mV/us at 1.2 V; datasheet bench
``pd_threshold``, ``signoff sim sheet/buffer.toml pd_threshold`` of 2026-12-25,
extracted, each corner at its own temperature):

==========  ======  ================  ================  ==========  ==============
Corner      VDD     Rising (V)        Falling (V)       Hysteresis  Parked (uA)
==========  ======  ================  ================  ==========  ==============
tt          1.0 V   0.643 (0.64 VDD)  0.314 (0.31 VDD)  329 mV      0.26
tt          1.32 V  0.860 (0.65 VDD)  0.433 (0.33 VDD)  427 mV      0.75
slow_cold   1.0 V   0.663 (0.66 VDD)  0.304 (0.30 VDD)  358 mV      0.16
slow_cold   1.32 V  0.884 (0.67 VDD)  0.421 (0.32 VDD)  463 mV      0.61
fast_hot    1.0 V   0.620 (0.62 VDD)  0.330 (0.33 VDD)  290 mV      0.77
fast_hot    1.32 V  0.832 (0.63 VDD)  0.454 (0.34 VDD)  378 mV      1.32
==========  ======  ================  ================  ==========  ==============

Drive PD above 0.7 VDD for power-down and under 0.3 VDD for operation.
"Parked" is the largest current of the VDD pin alone while PD falls from 0.8
to 0.4 VDD with the buffer powered down: a PD line left between the thresholds
draws only the trigger's limited current.
A line parked between the thresholds after operation leaves the buffer on
(``make parked``, schematic: PD at 0.45 V and at VDD/2 for 20 us, OUT within
0.56 mV of 0.3 V, its offset).

With 10 us PD edges (project rows pd_glitch_slow and wake_slow, sign-off run,
extracted, the worst of the four conditions at each corner; the wake is timed
from PD's crossing of half its swing):

===============================================  =========  ==========  ==========  ==========
Figure                                           Limit      tt          slow_cold   fast_hot
===============================================  =========  ==========  ==========  ==========
Wake from a cold start, 10 us edges (us)         20         13.06       16.21       10.65
Wake from a held start, 10 us edges (us)         20         8.42        10.09       7.22
pd_glitch_slow (mV)                              20         17.64       16.74       13.20
===============================================  =========  ==========  ==========  ==========

Large load event
----------------

A 1 nF capacitor at 0 V connected to OUT (settled at 0.3 V with 100 pF)
through 100 Ohm and left there (``benches/drive.sp``, project row recover,
sign-off run, extracted; every corner with both supply and temperature ends,
PD low). Recovery runs from the connection to OUT within 0.1 % of its final
value for good; the peak output current is the 100 Ohm branch's current plus
100 pF times OUT's slope; the drive ratio is that peak over the quiescent
supply current. Worst of the four conditions at each corner, ranges over them:

===============================================  =========  ==========  ==========  ==========
Figure                                           Limit      tt          slow_cold   fast_hot
===============================================  =========  ==========  ==========  ==========
recover (us)                                     5          2.49        2.93        2.11
Peak output current (mA)                         printed    0.336 to    0.298 to    0.380 to
                                                            0.465       0.425       0.508
Quiescent supply current (uA)                    printed    410 to 625  363 to 564  466 to 690
drive, peak over quiescent current               printed    0.745 to    0.754 to    0.736 to
                                                            0.820       0.819       0.817
===============================================  =========  ==========  ==========  ==========

In class A the output PMOS sources at most about its quiescent current, so
the drive ratio stays under 1; the class-AB mode, not built, is to raise it.

Typical curves
--------------

Drawn by ``doc/plots.py`` from the runs of ``make datasheet`` of 2026-12-25,
on the cell before its PD trigger and ready state (see the start of this
datasheet), but for the layout: ``signoff sim sheet/buffer.toml``, extracted
netlist, 100 pF, code 2, each corner at its own supply and temperature: tt
1.2 V, 27 C; slow_cold 1.0 V, -20 C; fast_hot 1.32 V, 85 C. Each plot's foot
names its run.

Loop gain and phase in the unity-gain connection: 88.8, 91.6 and 85.2 dB of DC
gain, unity-gain frequency 3.44, 2.61 and 4.25 MHz and phase margin 68.8, 72.8
and 63.3 deg at tt, slow_cold and fast_hot, one 0 dB crossing each.

.. image:: loop_gain.png

The 200 mV step (both edges): settling to 0.1 % in 0.28, 0.39 and 0.26 us,
overshoot 1.4, 0.2 and 3.9 %, and at most 0.051, 0.076 and 0.045 mV from the
final value from 1 us after the edge.

.. image:: step.png

Start-up from a 10 us supply ramp: the bias core current is within 5 % of its
final value at 7.5, 9.1 and 6.2 us from the start of the ramp, and the
start-up injector then carries 0.00035, 0.0000006 and 0.029 % of the core
current.

.. image:: startup.png

Supply rejection against frequency: 75.7, 75.3 and 73.6 dB at 10 kHz.

.. image:: psrr.png

Input offset before trim of 40 mismatch samples at slow_cold, 1.0 V, -20 C,
the samples of rows yield and offset (``signoff sim sheet/buffer.toml
mismatch`` in that ``make datasheet`` run, on the cell before its PD trigger):
mean 0.46 mV, sigma 0.92 mV. On the current cell the sign-off run reads a
sigma of 1.25 mV (row offset); the histogram was not drawn from it. The mean is
the first-stage mirror's systematic offset: its two sides sit at different
drain voltages.

.. image:: offset_histogram.png

Wake-up from a cold start (PD high while VDD ramps, OUT from 0 V) and from a
held start (20 us of power-down after OUT settled at 0.3 V): 8.4, 13.6 and
5.8 us and 5.2, 7.8 and 3.9 us, with glitches of 14.7, 12.8 and 4.4 mV
(``signoff sim sheet/buffer.toml wake_curve``, each corner at its own supply
and temperature; the rows' worst conditions are in the section Power-down and
wake-up).

.. image:: wake.png

The layout, 709.9 x 70.5 um (``make picture`` of 2026-12-26 at commit 3a16b52,
the GDS that ``layout/buffer.tcl`` draws, the sign-off run's cell):

.. image:: buffer_layout.png

Noise
-----

Input-referred noise of the buffer in unity gain at 100 pF and the nominal
code, an estimate from ngspice's .noise on the extracted netlist at each
corner's own supply and temperature (``make datasheet`` of 2026-12-25,
``sheet/noise.sp``; the fixture's resistors are noiseless, so all of it is the
buffer's). Flicker noise sets the spectrum at low frequency: the density falls
tenfold from 1 Hz to 100 Hz, as 1/f noise power does, and flattens towards
10 kHz. Which devices contribute how much was not broken down.

===========================================  ========  ==========  ==========
Figure                                       tt        slow_cold   fast_hot
===========================================  ========  ==========  ==========
Integrated, ECG band 0.05 to 150 Hz (uVrms)  12.4      12.1        12.7
Integrated, 0.05 Hz to 100 kHz (uVrms)       19.5      19.2        19.9
Density at 1 Hz (nV/sqrt(Hz))                4373      4268        4477
Density at 100 Hz (nV/sqrt(Hz))              438       428         449
Density at 10 kHz (nV/sqrt(Hz))              54.1      53.5        55.4
===========================================  ========  ==========  ==========

The kit's rppd model makes its full thermal noise in .noise: one Rc unit
(1 x 1.2 um, 378 Ohm at tt) against an ideal resistor of the same value reads a
noise ratio of 1.00 at all three corners (``sheet/rppd_noise.sp``, same run), so
the figures above include the thermal noise of RB and of the Rc string.

.. image:: noise.png

Model
-----

``model/buffer.va`` is a Verilog-A macromodel with the cell's pins except PD
(VDD, VSS, INP, INN, OUT, TRIM1, TRIM0); it models operation (PD low) only,
with no power-down or wake. It is compiled by OpenVAF (``make model``): a
tanh transconductor into the dominant node N1 behind a first-stage pole, a
second-order section from N1 to N2 for the inner pole pair, an inverting
output transconductor with its finite output resistance, Cc with the trimmed
Rc string from N1 to OUT, an input offset and the quiescent supply current.
The model bench fits it at each corner from block runs of the extracted cell at
that corner and runs it and the cell in the loop bench's circuit at 100 pF and
code 2 (rows model_ugb and model_pm, model run, each corner at its own supply
and temperature):

===========================  ==========  ==========  ==========
Figure                       tt          slow_cold   fast_hot
===========================  ==========  ==========  ==========
UGB, cell (MHz)              3.444       2.605       4.254
UGB, model (MHz)             3.415       2.579       4.230
Error (%, limit 15)          0.83        1.00        0.57
Phase margin, cell (deg)     68.8        72.8        63.3
Phase margin, model (deg)    69.6        73.5        64.3
Loop gain, model (dB)        88.8        91.6        85.2
Slew, itail / Cc (V/us)      1.68        1.03        2.57
===========================  ==========  ==========  ==========

``make model-sweep`` (2026-12-25, outside CI) runs the fitted model at loads of
10 to 300 pF and every trim code at the three corners, each at its own supply
and temperature. Phase margin (deg):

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

Of the 84 points none failed to run, and 2 fall under 45 deg: 300 pF at
fast_hot, codes 2 and 3 (43.2 deg at code 3). That load is twice the largest of
the specification. The closed-loop bandwidth runs from 2.9 to 7.6 MHz and the
peaking reaches 2.8 dB (fast_hot, 300 pF, code 3). Spot runs of the extracted
cell at fast_hot and 300 pF read 44.3, 42.9 and 41.6 deg at codes 0, 2 and 3,
1.4 to 2.2 deg under the model: the model takes one Rc unit from the nominal
code, where a switch's channel capacitance in mid-string raises the apparent
Rc, so at codes 0, 1 and 3 its Rc is about 30 % high (design notes, Model).

What changed from the published design
--------------------------------------

The design starts from the three-stage amplifier with a single RC
compensation in Op-Amps and OTAs, part 3 (Radivoje Đurić, 2015, course
"Analog Integrated Circuits"), section "Three-stage amplifier with a single
RC compensation". We kept its topology of three simple stages, one RcCc
network and a constant-gm bias in which RB tracks Rc. We changed the following,
each for the 1.0 V rail and the sg13_lv devices.

- Composite NMOS devices. The first-stage mirror and its diode, the N2 diode and
  the output NMOS are each built of units of a narrow long bottom device under a
  wide short top device on one gate. The sg13_lv NMOS holds gds/Id near 0.3 /V at
  any length because of its halo, and a first cut with plain devices read
  68.3 dB of loop gain at worst on the schematic. The composite units give
  84.1 dB (extracted) with no bias line and no cascode headroom. Their bottom
  devices are sized for a low middle node, so that each top device that sets
  the gain keeps 55 mV or more over its saturation voltage at fast_hot.
- A diode-loaded second stage. N2 carries a composite diode (one output unit
  against eight in the output device) beside an 88 uA sink, so A2 stays near
  6 dB and the inner pole pair of N2 and OUT keeps its damping at 50 pF. A
  high-gain second stage would leave that pair ringing inside the Miller loop.
- The input pair's wells on VDD. The published design does not say where the
  pair's bulk goes. With it on the pair's source, as first drawn here, and N1
  held near 0.33 V, the pair leaves saturation with the input at 0.2 V at
  ff, 85 C. The body effect lifts the source by about
  0.13 V, and the loop gain at 0.2 V rose from 51 to 74 dB.
- Cc on N1 and the Rc string on OUT. The trim switches then load OUT, where
  100 pF already sits, instead of adding several pF to the first-stage output.
- NMOS-only trim switches. The Rc string sits near 0.3 V, where a PMOS half of a
  transmission gate never conducts at 1.0 V, so each switch is one 200/1 um
  NMOS (30 Ohm at ss, -20 C, 1.0 V).
- A PMOS beta multiplier with the K device's well on its own source. The core
  current is then n UT ln(K) / RB with the same slope factor n as the PMOS input
  pair, so gm1 tracks 1/RB. An NMOS core with its wells on the substrate would
  give UT ln(K) / RB, a factor 1/n (about 0.77, hand) less current and
  bandwidth.
- The start-up. The published start-up releases on a gate difference of two
  NMOS thresholds, which a weak-inversion core at 1.0 V never reaches. Ours
  senses a copy of the NMOS diode current against a long weak pull-up and sinks
  current from the PMOS gate line until the core carries it, then leaves
  0.03 % of the core current flowing at worst.
