* Third stage: NMOS common source with a PMOS current-source load
*
* Hand calculation (tt, 27 C)
*   300 uA from the PMOS load (150 x the bias unit), gm3 = 300 uA x 15 /V = 4.5 mS
*   MN7 is 9.5 x the N2 diode, so its current is set through the second stage

.subckt output_stage VDD VSS N2 VBP OUT

xmn7 OUT N2 VSS VSS sg13_lv_nmos w=152u l=1u ng=38  ; 9.5 x the N2 diode
xmp8 OUT VBP VDD VDD sg13_lv_pmos w=1200u l=1u ng=300 ; 150 x the bias unit, 300 uA

.ends output_stage
