* First stage: weak-inversion PMOS pair, PMOS tail, NMOS mirror load
*
* Hand calculation (tt, 27 C)
*   tail 4 uA (2 x the core current), 2 uA a side
*   gm1 = Id / (n UT) = 2 uA / (1.3 x 25.8 mV) = 60 uS at W/L = 40
*   A1 = gm1 / (gds_p + gds_n), with the NMOS load dominating gds (L = 8 um)
*   INN is on the diode side of the mirror, so INN to N1 is non-inverting

.subckt input_stage VDD VSS INP INN VBP N1

* TAIL
xmt tail VBP VDD VDD sg13_lv_pmos w=16u l=1u ng=4  ; 2 x the bias unit for 4 uA

* PAIR
xmpa da INN tail tail sg13_lv_pmos w=80u l=2u ng=20 ; W/L 40 keeps the inversion coefficient low, 160 um2 for offset
xmpb N1 INP tail tail sg13_lv_pmos w=80u l=2u ng=20

* MIRROR LOAD
xmna da da VSS VSS sg13_lv_nmos w=8u l=8u ng=2      ; long channel for output resistance; VGS sets the N1 level
xmnb N1 da VSS VSS sg13_lv_nmos w=8u l=8u ng=2

.ends input_stage
