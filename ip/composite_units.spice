* Composite NMOS units: a narrow long bottom device under a wide short top
* device on one gate. The bottom works near the linear region and the top
* shields its drain, so the unit has a fraction of one device's gds/Id with no
* bias line and no more headroom. Every composite device is built of whole
* units, repeated as drawn, because LVS merges MOS devices only in parallel.

* FIRST-STAGE MIRROR UNIT
* 1 uA a unit: gds/Id 0.04, 0.06 and 0.04 /V at tt, ff 85 C and ss -20 C at a
* 0.3 V drain, knee 0.22 to 0.25 V, gate 0.31 to 0.43 V (make scan)
.subckt composite_mirror_unit D G S
xbottom mid G S S sg13_lv_nmos w=1u l=4u       ; narrow and long, near the linear region
xtop D G mid S sg13_lv_nmos w=16u l=1u ng=4    ; wide, four 4 um fingers, shields the bottom drain
.ends composite_mirror_unit

* OUTPUT AND N2 DIODE UNIT
* 43 uA a unit: gds/Id about 0.2 /V at a 0.3 V drain against 0.61 /V for the
* first cut's plain 176/1 um output device (make scan)
.subckt composite_output_unit D G S
xbottom mid G S S sg13_lv_nmos w=12u l=1u ng=3 ; bottom, 4 um fingers
xtop D G mid S sg13_lv_nmos w=80u l=0.5u ng=20 ; top, 6.7 x the bottom width
.ends composite_output_unit
