* Second stage: NMOS input at N1, PMOS current mirror, NMOS diode load at N2
*
* Hand calculation (tt, 27 C)
*   MN3 sets N1 at its VGS for about 16 uA: 0.34 V at ff, 85 C and 0.42 V at ss, -20 C
*   PMOS mirror 1:8 gives 130 uA into N2: 43 uA in the composite diode MN5, 88 uA in the sink MN6
*   A2 = 8 gm3 / gm5 = 8 x 170 uS / 0.55 mS = 2.5 (8 dB)
*   R2 = 1 / gm5 = 1.8 kOhm keeps the N2 pole near 45 MHz (3 pF at N2)
*   mirror pole gm(MP3) / C(d3) = 200 uS / 0.25 pF, above 100 MHz

.subckt mirror_stage VDD VSS N1 N2 VBN

* INPUT
xmn3 d3 N1 VSS VSS sg13_lv_nmos w=4u l=1u         ; short: N1 at 0.33 V or more at ff, 85 C, above the mirror knee and 0.12 V under the pair source

* PMOS MIRROR
xmp3 d3 d3 VDD VDD sg13_lv_pmos w=8u l=0.35u ng=2 ; diode; short channel keeps the mirror pole far above the inner pair
xmp4 N2 d3 VDD VDD sg13_lv_pmos w=64u l=0.35u ng=16 ; 8 x into N2

* N2 LOAD
xmn5 N2 N2 VSS composite_output_unit              ; diode, one unit against eight at the output
xmn6 N2 VBN VSS VSS sg13_lv_nmos w=184u l=8u ng=46 ; sink, 46 x the bias diode for 88 uA, so MN3 runs at 16 uA

.ends mirror_stage
