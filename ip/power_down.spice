* Power-down and ordered wake-up: PD inverter, wake sense, release gate and the
* clamps of VBPO, N1 and N2 (the bias block clamps its own nodes)
*
* Hand calculation
*   Entry: MP8 and the output NMOS must turn off within a few ns of each other,
*   since 350 uA into 100 pF is 3.5 mV/ns. VBPO carries MP8's gate (about 10 pF)
*   and the 6.5 pF bypass, N2 about 3 pF, and each must move about 0.1 V to cut
*   its device's current tenfold: 1.6 mA for VBPO and 0.3 mA for N2 in 1 ns.
*   Wake: VBPO falls from VDD through Rq with a time constant of 1.6 us at tt
*   and 2.5 us at slow_cold. N1 and N2 stay clamped, with OUT high impedance,
*   until the sense copy of MP8 (1/350 of it, 1 uA when on) beats a sink of
*   about 0.25 uA on VBN, that is until MP8 carries about a quarter of its
*   current; from then on the loop holds OUT while MP8's current rises.
*   HOLD = NAND(PDB, WK): high in power-down whatever WK, and after the wake
*   until the sense trips. WK is clamped low in power-down, so every wake
*   starts from a tripped-off sense.

.subckt power_down VDD VSS PD PDB VBN VBPO N1 N2 DA

* PD INVERTER
xmni PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u     ; drives the clamp gates of VBP and VBPO (0.1 pF) in well under 1 ns
xmpi PDB PD VDD VDD sg13_lv_pmos w=2u l=0.13u

* WAKE SENSE
xmps wk VBPO VDD VDD sg13_lv_pmos w=8u l=1u ng=2  ; copy of MP8, 1/175 of it, 2 uA when MP8 carries 350 uA
xmns wk VBN VSS VSS sg13_lv_nmos w=0.15u l=28u    ; 1/90 of the bias diode's W/L, about 20 nA: trips at 1 % of MP8's current
xmwk wk PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; sense off in power-down, so each wake starts held

* RELEASE GATE, HOLD = NAND(PDB, WK)
xmha HOLD PDB VDD VDD sg13_lv_pmos w=1u l=0.13u   ; holds in power-down
xmhb HOLD wk VDD VDD sg13_lv_pmos w=1u l=0.13u    ; holds until the sense trips
xmhc HOLD PDB hs VSS sg13_lv_nmos w=1u l=0.13u
xmhd hs wk VSS VSS sg13_lv_nmos w=1u l=0.13u

* CLAMPS
xmcq VBPO PDB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; MP8 off: VBPO with about 16 pF moved 0.1 V in about 1 ns
xmc1 N1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u      ; MN3 off; N1 and Cc need no speed
xmda N1 HOLD DA VSS sg13_lv_nmos w=1u l=0.13u     ; until the sense trips, N1 sits at the mirror diode's level, 80 mV under its own, so it starts near its working level with the output NMOS off
xmc2 N2 HOLD VSS VSS sg13_lv_nmos w=2u l=0.13u    ; output NMOS off within a ns of MP8, and sinks MP4's 130 uA meanwhile

.ends power_down
