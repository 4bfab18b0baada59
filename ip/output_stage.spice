* Third stage: NMOS common source with a PMOS current-source load
*
* Hand calculation (tt, 27 C)
*   345 uA from the PMOS load (175 x the bias unit), 43 uA a composite unit
*   gm3 near 5.3 mS; composite gds/Id near 0.2 /V and PMOS 0.05 /V give about 86 uS at OUT
*   A3 = gm3 / (gds7 + gds8) near 62 (36 dB)
*   eight units against the one unit of the N2 diode hold A2 near 1.9

.subckt output_stage VDD VSS N2 VBP OUT

* OUTPUT NMOS
xmn7a OUT N2 VSS composite_output_unit
xmn7b OUT N2 VSS composite_output_unit
xmn7c OUT N2 VSS composite_output_unit
xmn7d OUT N2 VSS composite_output_unit
xmn7e OUT N2 VSS composite_output_unit
xmn7f OUT N2 VSS composite_output_unit
xmn7g OUT N2 VSS composite_output_unit
xmn7h OUT N2 VSS composite_output_unit

* LOAD
xmp8 OUT VBP VDD VDD sg13_lv_pmos w=1400u l=1u ng=350 ; 175 x the bias unit, 350 uA

.ends output_stage
