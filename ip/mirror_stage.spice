* Second stage: NMOS input at N1, PMOS current mirror, NMOS diode load at N2
*
* Hand calculation (tt, 27 C)
*   MN3 runs at the density of the first-stage mirror (about 1 uA a finger, 9.5 uA),
*   so N1 sits at the mirror's VGS and the first stage stays balanced
*   PMOS mirror 1:8 gives 76 uA into N2: 32 uA in the diode MN5, 44 uA in the sink MN6
*   A2 = 8 gm3 / gm5 = 8 x 200 uS / 510 uS = 3 (10 dB)
*   R2 = 1 / gm5 = 2 kOhm keeps the N2 pole near 50 MHz, which damps the inner pole pair

.subckt mirror_stage VDD VSS N1 N2 VBN

* INPUT
xmn3 d3 N1 VSS VSS sg13_lv_nmos w=40u l=8u ng=10  ; same density as the first-stage mirror

* PMOS MIRROR
xmp3 d3 d3 VDD VDD sg13_lv_pmos w=8u l=1u ng=2    ; diode, 9.5 uA
xmp4 N2 d3 VDD VDD sg13_lv_pmos w=64u l=1u ng=16  ; 8 x, 76 uA into N2

* N2 LOAD
xmn5 N2 N2 VSS VSS sg13_lv_nmos w=16u l=1u ng=4   ; diode, 1/9.5 of the output device
xmn6 N2 VBN VSS VSS sg13_lv_nmos w=92u l=8u ng=23 ; sink, 23 x the bias diode for 44 uA

.ends mirror_stage
