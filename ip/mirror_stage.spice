* Second stage: NMOS input at N1, PMOS current mirror, NMOS diode load at N2
*
* Hand calculation (tt, 27 C)
*   MN3 sets N1 at its VGS for about 16 uA: 0.33 V at ff, 85 C and 0.42 V at ss, -20 C
*   PMOS mirror 1:8 gives 130 uA into N2: 43 uA in the composite diode MN5, 88 uA in the sink MN6
*   A2 = 8 gm3 / gm5 = 8 x 170 uS / 0.71 mS = 1.9 (5.6 dB)
*   R2 = 1 / gm5 = 1.4 kOhm keeps the N2 pole near 55 MHz (2 pF at N2, model fit)
*   mirror pole gm(MP3) / C(d3) = 200 uS / 0.25 pF, above 100 MHz

.subckt mirror_stage VDD VSS N1 N2 VBP d3 vbs

* INPUT
xmn3 d3 N1 VSS VSS sg13_lv_nmos w=4u l=1u         ; short: N1 at 0.33 V or more at ff, 85 C, 0.1 V above the mirror knee and 0.24 V under the pair source at a 0.2 V input

* PMOS MIRROR
xmp3 d3 d3 VDD VDD sg13_lv_pmos w=8u l=0.35u ng=2 ; diode; short channel keeps the mirror pole far above the inner pair
xmp4 N2 d3 VDD VDD sg13_lv_pmos w=64u l=0.35u ng=16 ; 8 x into N2

* N2 LOAD
xmn5 N2 N2 VSS composite_output_unit              ; diode, one unit against eight at the output
* SINK BIAS
* The sink's 10 pF gate hangs on a diode of its own, a copy of the core's MP1
* and MN1, not on VBN: on VBN it held the bias start at slow_cold to 16 us, and
* N2's rise when the loop takes hold after a wake kicked the core by 13 %
xmpk vbs VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2  ; copy of the core's MP1
xmnk vbs vbs VSS VSS sg13_lv_nmos w=4u l=8u ng=2  ; copy of the bias diode MN1
xmn6 N2 vbs VSS VSS sg13_lv_nmos w=184u l=8u ng=46 ; sink, 46 x its diode for 88 uA, so MN3 runs at 16 uA

.ends mirror_stage
