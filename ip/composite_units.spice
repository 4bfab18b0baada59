* Composite NMOS units: a narrow bottom device under a wide top device on one
* gate. The bottom works near the linear region and the top shields its drain,
* so the unit has a fraction of one device's gds/Id with no bias line and no
* more headroom. Every composite device is built of whole units, repeated as
* drawn, because LVS merges MOS devices only in parallel.

* FIRST-STAGE MIRROR UNIT
* 1 uA a unit: gds/Id 0.071, 0.070 and 0.072 /V at tt, ff 85 C and ss -20 C at
* N1, knee 0.17 to 0.24 V (make scan). At ff, 85 C the top device keeps 66 mV
* over its saturation voltage on the N1 side. On the diode side its drain is its
* gate, so it sits about 10 mV under it whatever the bottom, and only a top in
* moderate inversion lifts that, at 4 dB of A1. A 1/1.2 um bottom gives the same
* middle node but 2.4 mV of offset sigma against 1.05 mV (40 samples, slow_cold).
.subckt composite_mirror_unit D G S
xbottom mid G S S sg13_lv_nmos w=2u l=2.8u     ; narrow, near the linear region; W/L for a low middle node, area for offset
xtop D G mid S sg13_lv_nmos w=16u l=1.5u ng=4  ; wide, four 4 um fingers, shields the bottom drain
.ends composite_mirror_unit

* OUTPUT AND N2 DIODE UNIT
* 43 uA a unit: gds/Id about 0.2 /V at a 0.3 V drain against 0.61 /V for the
* first cut's plain 176/1 um output device, and 0.45 /V at a 0.2 V drain at
* ff, 85 C. The top device keeps 55 mV over its saturation voltage at a 0.3 V
* drain at ff, 85 C (make scan).
.subckt composite_output_unit D G S
xbottom mid G S S sg13_lv_nmos w=16u l=0.5u ng=4 ; bottom, 4 um fingers, short for a low middle node
xtop D G mid S sg13_lv_nmos w=80u l=0.5u ng=20 ; top, 5 x the bottom width
.ends composite_output_unit
