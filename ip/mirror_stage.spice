* Second stage: NMOS input at N1, PMOS current mirror, NMOS diode load at N2
*
* Hand calculation (tt, 27 C)
*   MN3 carries about 9 uA at the N1 level that balances the first stage (0.28 V)
*   MN3 gate area is 24 um2, so it adds about 0.12 pF to N1 against Cc of 2.3 pF
*   PMOS mirror 1:8 gives 72 uA into N2: 32 uA in the diode MN5, 40 uA in the sink MN6
*   A2 = 8 gm3 / gm5 = 8 x 140 uS / 460 uS = 2.4 (7.7 dB)
*   R2 = 1 / gm5 = 2.2 kOhm keeps the N2 pole near 60 MHz (1.2 pF at N2), which damps the inner pole pair
*   mirror pole gm(MP3) / C(d3) = 120 uS / 0.25 pF, near 75 MHz

.subckt mirror_stage VDD VSS N1 N2 VBN

* INPUT
xmn3 d3 N1 VSS VSS sg13_lv_nmos w=12u l=2u ng=3   ; short for a small N1 load, W/L 6 keeps N1 near the mirror's VGS

* PMOS MIRROR
xmp3 d3 d3 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2  ; diode; half-micron channel puts the mirror pole above 60 MHz
xmp4 N2 d3 VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16 ; 8 x into N2

* N2 LOAD
xmn5 N2 N2 VSS VSS sg13_lv_nmos w=16u l=1u ng=4   ; diode, 1/9.5 of the output device
xmn6 N2 VBN VSS VSS sg13_lv_nmos w=92u l=8u ng=23 ; sink, 23 x the bias diode for 44 uA

.ends mirror_stage
