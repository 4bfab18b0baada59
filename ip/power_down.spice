* Power-down and ordered wake-up: PD inverter, hold of N1 and N2 while the
* bias starts, a floor under N1, the engage sense and its latch, the MP8 sense,
* and the clamps of VBPO, D3, N1 and N2 (the bias block clamps its own nodes)
*
* Hand calculation
*   Entry: MP8 and the output NMOS must turn off within a few ns of each other,
*   since 350 uA into 100 pF is 3.5 mV/ns. VBPO carries MP8's gate (about 10 pF)
*   and the 6.5 pF Cq, N2 about 3 pF; each must move about 0.1 V to cut its
*   device's current tenfold: 1.6 mA for VBPO and 0.3 mA for N2 in 1 ns.
*   Wake, in order:
*   1. HOLD keeps N1 and N2 at VSS and MP8A off until VBS, slowed by the sink's
*      10 pF gate, has caught up with VBP (CU falls).
*   2. MP8A, the 2.3 % slice of the load on VBP, then sources 8 uA into OUT and
*      the loop holds OUT with it. A held start settles at once; a cold start
*      charges 100 pF to 0.3 V in about 4 us. Meanwhile a follower keeps N1 at
*      or above FR, where stage 2 is about 50 mV from making the output NMOS
*      conduct; from 0 V, N1 needs 0.3 us to climb, and MP8A's current over
*      that time overshoots OUT.
*   3. When stage 2 carries half the current at which the output NMOS conducts,
*      the loop holds OUT; EN sets the latch, which releases VBPO, and MP8
*      comes up through Rq (1.6 us) with the loop following it.
*   4. When MP8 carries a quarter of its current, WK turns the follower off.
*   Releasing VBPO before the loop holds OUT lets MP8 charge OUT while N1 sits
*   at 0 V: OUT overshot by 90 to 140 mV on the cold start (schematic runs).

.subckt power_down VDD VSS PD PDI PDB VBP VBN VBS D3 VBPA VBPO N1 N2

* PD TRIGGER
* Only these six devices see the pin, so the whole block switches at one
* threshold. Long outer devices limit the current that a PD line parked
* between the thresholds draws; the feedback pair sets the hysteresis.
xmta ta PD VSS VSS sg13_lv_nmos w=0.3u l=8u       ; limits a parked PD's current to about 1.5 uA at fast_hot
xmtb st PD ta VSS sg13_lv_nmos w=0.3u l=1u
xmtc VDD st ta VSS sg13_lv_nmos w=0.3u l=3u       ; feedback: rising threshold near 0.65 VDD
xmtd td PD VDD VDD sg13_lv_pmos w=0.6u l=8u
xmte st PD td VDD sg13_lv_pmos w=0.6u l=1u
xmtf VSS st td VDD sg13_lv_pmos w=0.3u l=3u       ; feedback: falling threshold near 0.32 VDD

* PD BUFFERS
xmbn PDI st VSS VSS sg13_lv_nmos w=1u l=0.13u     ; buffered PD: the bias clamps, MPU's gate, the VBS clamp and the ready reset
xmbp PDI st VDD VDD sg13_lv_pmos w=2u l=0.13u
xmni PDB PDI VSS VSS sg13_lv_nmos w=1u l=0.13u    ; drives the VBP clamp gate and the release gate
xmpi PDB PDI VDD VDD sg13_lv_pmos w=2u l=0.13u

* BIAS SENSE
* CU stays high until VBS, the stage-2 sink's gate with its 10 pF, carries two
* thirds of its current against VBP
xmpx cu VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2   ; copy of the core's MP1
xmnx cu VBS VSS VSS sg13_lv_nmos w=6u l=8u ng=3   ; 1.5 x the sink's diode: pulls CU low once VBS is at two thirds of its current
xmcu cu PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; high in power-down, so each wake starts held

* READY: RDY = NOR(PDI, RDYB), RDYB = NOR(NOT CU, RDY); set once the bias
* sense says the core is up, reset only by PD. A load event that kicks VBS and
* raises CU in operation cannot re-arm the wake.
xmsn sub cu VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmsp sub cu VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmy1 y1 PDI VDD VDD sg13_lv_pmos w=1u l=0.13u
xmy2 rdy rdyb y1 VDD sg13_lv_pmos w=1u l=0.13u
xmy3 rdy PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmy4 rdy rdyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmz1 z1 sub VDD VDD sg13_lv_pmos w=1u l=0.13u
xmz2 rdyb rdy z1 VDD sg13_lv_pmos w=1u l=0.13u
xmz3 rdyb sub VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmz4 rdyb rdy VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* HOLD = NAND(PDB, RDY): high in power-down and until the bias has settled
xmha HOLD PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
xmhb HOLD rdy VDD VDD sg13_lv_pmos w=1u l=0.13u
xmhc HOLD PDB hs VSS sg13_lv_nmos w=1u l=0.13u
xmhd hs rdy VSS VSS sg13_lv_nmos w=1u l=0.13u

* STAGE-2 CLAMPS
xmcd D3 PDB VDD VDD sg13_lv_pmos w=1u l=0.13u     ; MP3 and MP4 off: else MN3's leakage, mirrored eightfold into the N2 clamp, is 0.57 uA at fast_hot
xmcb VBS PDI VSS VSS sg13_lv_nmos w=1u l=0.13u    ; sink's gate off at once: left to its diode, its 10 pF took 20 us to leave 35 nA in the bias sense

* N1 AND N2 CLAMPS
xmc1 N1 HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u    ; MN3 off; N1 and Cc need no speed
xmc2 N2 HOLD VSS VSS sg13_lv_nmos w=2u l=0.13u    ; output NMOS off within a ns of MP8, and sinks MP4's 130 uA meanwhile

* MP8A GATE: VBP once released, VDD while held
xmhi holdb HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmhj holdb HOLD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmap VBPA HOLD VBP VDD sg13_lv_pmos w=0.15u l=4u  ; weak pass: MP8A's 0.3 pF gate follows VBP over about 0.5 us, while N1 climbs to its floor
xmac VBPA holdb VDD VDD sg13_lv_pmos w=1u l=0.13u ; MP8A off while the bias starts
xmaw VBPA wk VBP VSS sg13_lv_nmos w=1u l=0.13u    ; joins MP8A's gate to VBP once MP8 conducts, where the weak pass is near its threshold (VBP 0.55 V at slow_cold) and set VBPA loosely against MAC's leakage

* N1 FLOOR
* Until MP8 carries a quarter of its current, a follower keeps N1 from falling
* under the level at which MN3 carries a third of the current that makes the
* output NMOS conduct, so that when OUT reaches INP stage 2 is about 50 mV from
* conducting instead of 0.35 V
xmpg g1 VBP VDD VDD sg13_lv_pmos w=2u l=1u        ; a quarter of the core current; more offsets OUT while the follower is on
xmgs G wk g1 VDD sg13_lv_pmos w=1u l=0.13u        ; off once MP8 conducts
xmng G G fr VSS sg13_lv_nmos w=2u l=1u            ; level shift, a copy of the follower
xmrf fr fr VSS VSS sg13_lv_nmos w=1u l=4u         ; long, for its 1.9 mV threshold sigma (5.5 mV at 0.5/1 um, an eighth of MN3): FR, MN3's gate at twice the core current, 2.6 mV above where 0.5/1 um set it
xmnk VDD G N1 VSS sg13_lv_nmos w=2u l=1u          ; follower: sources up to the first stage's 4 uA at 50 mV under FR
xmgz G wk VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; follower off once MP8 conducts
xmgh G HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; and while the bias starts

* ENGAGE SENSE
xmpe en D3 VDD VDD sg13_lv_pmos w=1u l=0.35u      ; 1/8 of stage 2's PMOS diode, 2 uA at its 16 uA
xmne en VBN VSS VSS sg13_lv_nmos w=1u l=5.5u      ; 0.36 of the bias diode's W/L: trips at 2.9 x the core current in MN3, half of the 5.75 x at which the output NMOS conducts
xmen en HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; sense off while held

* LATCH: REL = NOR(HOLD, RB), RB = NOR(EN, REL); set by EN, reset by HOLD
xmr1 r1 HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u
xmr2 REL RB r1 VDD sg13_lv_pmos w=1u l=0.13u
xmr3 REL HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u   ; drives the VBPO clamp gate (30 fF)
xmr4 REL RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb1 b1 en VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb2 RB REL b1 VDD sg13_lv_pmos w=1u l=0.13u
xmb3 RB en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb4 RB REL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmkr VDD REL VDD VDD sg13_lv_pmos w=3u l=3u        ; 70 fF: REL and RB hold their reset state through HOLD's 1 ns edge
xmkb VSS RB VSS VSS sg13_lv_nmos w=3u l=3u

* MP8 SENSE
xmps wk VBPO VDD VDD sg13_lv_pmos w=4u l=1u       ; copy of MP8, 4 against its 1368 um: 1 uA at 350 uA
xmns wk VBN VSS VSS sg13_lv_nmos w=0.5u l=7u      ; a seventh of the bias diode's W/L, 0.25 uA: trips at a quarter of MP8's current
xmwk wk HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; off while held

* VBPO CLAMP
xmcq VBPO REL VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; MP8 off until the latch releases: about 16 pF moved 0.1 V in about 1 ns

.ends power_down
