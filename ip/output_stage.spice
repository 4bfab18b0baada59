* Third stage: NMOS common source with a PMOS current-source load
*
* Hand calculation (tt, 27 C)
*   345 uA from the PMOS load (175 x the bias unit), 43 uA a composite unit
*   gm3 near 5.3 mS; composite gds/Id near 0.2 /V and PMOS 0.05 /V give about 86 uS at OUT
*   A3 = gm3 / (gds7 + gds8) near 62 (36 dB)
*   eight units against the one unit of the N2 diode hold A2 near 1.9

.subckt output_stage VDD VSS N2 VBPA VBN VBPO OUT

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
xmp8 OUT VBPO VDD VDD sg13_lv_pmos w=1368u l=1u ng=342 ; with MP8A 175 x its diode, 350 uA
xmp8a OUT VBPA VDD VDD sg13_lv_pmos w=32u l=1u ng=8  ; slice on VBP (through VBPA), up with the core: OUT's only source, 8 uA, while VBPO is held at the wake

* GATE LINE
* MP8's gate line has its own diode, a copy of the core's MP1 and MN2, so that
* neither OUT's steps (through MP8's gate-drain capacitance) nor VBPO's charge
* at the wake reach the bias core. Rq is well above the diode's 1/gm (17 kOhm);
* Cq holds MP8's gate-source voltage against OUT's kick and supply ripple, and
* with Rq sets VBPO's time constant at the wake
xmpd VBPD VBPD VDD VDD sg13_lv_pmos w=8u l=1u ng=2 ; copy of the core's MP1, two 4 um fingers
xmnd VBPD VBN VSS VSS sg13_lv_nmos w=4u l=8u ng=2 ; copy of the core's MN2
xrq VBPD VBPO VSS rhigh w=0.5u l=33u              ; about 100 kOhm, 150 kOhm at wcs and -20 C
xcq VBPO VDD cap_cmim w=66u l=66u                 ; 6.5 pF, bottom plate on VDD, MP8's source

.ends output_stage
