* Third stage: NMOS common source with a PMOS current-source load
*
* Hand calculation (tt, 27 C)
*   350 uA from the PMOS load (175 x the bias unit), gm3 = 350 uA x 14 /V = 5 mS
*   MN7 is 11 x the N2 diode, so N2 matches the current of MP8 with the first stage balanced
*   A3 = gm3 / (gds7 + gds8) = 5 mS / 230 uS = 22 (27 dB); the NMOS at 0.3 V drain sets it

.subckt output_stage VDD VSS N2 VBP OUT

xmn7 OUT N2 VSS VSS sg13_lv_nmos w=176u l=1u ng=44  ; 11 x the N2 diode
xmp8 OUT VBP VDD VDD sg13_lv_pmos w=1400u l=1u ng=350 ; 175 x the bias unit, 350 uA

.ends output_stage
