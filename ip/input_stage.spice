* First stage: weak-inversion PMOS pair, PMOS tail, NMOS mirror load
*
* Hand calculation (tt, 27 C)
*   tail 4 uA (2 x the core current), 2 uA a side
*   gm1 = Id / (n UT) = 2 uA / (1.3 x 25.8 mV) = 60 uS at W/L = 40
*   composite mirror load at 0.07 /V and pair at 0.05 /V: gds at N1 near 0.24 uS, A1 near 48 dB
*   INN is on the diode side of the mirror, so INN to N1 is non-inverting

.subckt input_stage VDD VSS INP INN VBP N1

* TAIL
xmt tail VBP VDD VDD sg13_lv_pmos w=16u l=1u ng=4  ; 2 x the bias unit for 4 uA

* PAIR
* A 4 um channel halves the pair's gds at ff, 85 C, but its drain capacitance
* costs 12 deg of margin at 150 pF, so the pair stays at 2 um.
* Wells on VDD, not on the tail: the body effect lifts the source, so with the
* input at 0.2 V at ff, 85 C the N1-side device keeps 105 mV over its saturation
* voltage at 1.32 V and 54 mV at 1.0 V while N1 sits at MN3's gate. At 0.4 V, ss,
* -20 C, 1.0 V the tail is left 78 mV over its own (scans/stages.sp at vin = 0.2
* and 0.4).
xmpa da INN tail VDD sg13_lv_pmos w=80u l=2u ng=20 ; W/L 40 keeps the inversion coefficient low, 160 um2 for offset
xmpb N1 INP tail VDD sg13_lv_pmos w=80u l=2u ng=20

* MIRROR LOAD
* Two composite units a side, placed common-centroid
xmna1 da da VSS composite_mirror_unit
xmna2 da da VSS composite_mirror_unit
xmnb1 N1 da VSS composite_mirror_unit
xmnb2 N1 da VSS composite_mirror_unit

.ends input_stage
