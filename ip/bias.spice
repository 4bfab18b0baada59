* Constant-gm bias: PMOS beta multiplier in weak inversion, NMOS mirror, three-transistor start-up
*
* Hand calculation (tt, 27 C)
*   I = n UT ln(K) / RB, K = 8: n UT ln(K) is 70 mV for n = 1.3, but the simulated
*   drop across RB is 91 mV, because MP1, at eight times MP2's current density,
*   sits nearer moderate inversion (gm/Id 18.9 /V against 29.0 /V, make scan)
*   RB = 140 rppd units of 378 Ohm = 53 kOhm, so 1.7 uA flows in RB and 1.9 uA in MP1
*   MP2's well is tied to its own source, so the core current is n UT ln(K) / RB
*   and gm1 = I / (n UT) tracks ln(K) / RB. The pair's wells sit on VDD, which lowers
*   its n a little and raises gm1 by 0.4 to 1.9 % over the three corners (make scan)
*   Start-up: MS sinks up to a copy of the core current against the pull-up MPU,
*   which carries 0.29 uA at tt and 0.35 uA at ff, 85 C, 1.32 V. The release ratio
*   reads 6.0 at tt, 7.8 at ss, -20 C, 1.0 V and 6.6 at ff, 85 C, 1.32 V (make scan)

.subckt bias VDD VSS VBP VBN PD PDB

* CORE
xmp1 VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2   ; unit, two 4 um fingers; every VBP device uses 4 um fingers
xmp2 VBN VBP ns ns sg13_lv_pmos w=64u l=1u ng=16  ; K = 8, well on its own source
xrb VDD ns VSS rb_string                          ; RB, 140 rppd units
xmn1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=8u ng=2  ; NMOS diode; long, so the two branches match despite unequal VDS; two fingers, sources at both ends
xmn2 VBP VBN VSS VSS sg13_lv_nmos w=4u l=8u ng=2  ; closes the loop on the PMOS diode

* START-UP
xms su VBN VSS VSS sg13_lv_nmos w=4u l=8u ng=2    ; sense, copy of the NMOS diode
xmpu su PD VDD VDD sg13_lv_pmos w=0.15u l=20u     ; long weak pull-up, well under a third of the sense current; gate on PD, off in power-down
xmi VBP su il VSS sg13_lv_nmos w=0.3u l=0.13u     ; short injector, low leakage once released
xmil il VDD VSS VSS sg13_lv_nmos w=0.15u l=4u     ; limits the injector at full VDD: the core peaks at 1.5 x its current at a wake, 2.4 x with l 1 um

* POWER-DOWN CLAMPS
xmcp VBP PDB VDD VDD sg13_lv_pmos w=1u l=0.13u    ; PMOS core, tail and the VBP copies off
xmcn VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u     ; NMOS diode, sink and sense off
xmcs su PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; keeps the injector off against the pull-up's leakage

.ends bias
