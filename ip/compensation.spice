* Compensation: Cc from N1, Rc in rppd units toward OUT, two NMOS trim switches
*
* Hand calculation (tt, 27 C)
*   UGB = gm1 / (2 pi Cc) = 52 uS / (2 pi 2.3 pF) = 3.6 MHz at tt; rppd and cap_cmim
*   at their slow ends take 1.21 of it, and 2.4 MHz is left at ss, 1.0 V
*   Rc = (3 + 2 !TRIM1 + !TRIM0) units of 378 Ohm: 2.27, 1.89, 1.51, 1.13 kOhm for codes 0 to 3
*   nominal code 2 (TRIM1 high), Rc = 1.51 kOhm puts the zero at 46 MHz, just above the inner pole pair
*   Cc sits on N1 and the switched string on OUT, so the switch capacitance loads OUT, not N1
*   switch Ron at ss, -20 C, 1.0 V with OUT at 0.3 V is under 10 % of one unit

.subckt compensation VDD VSS N1 OUT TRIM1 TRIM0

* CC
xcc N1 nc cap_cmim w=39u l=39u                  ; 2.3 pF at 1.5 fF/um2, 2.4 MHz at ss, 1.0 V, 85 C

* RC STRING
xr1 nc f1 VSS rppd w=1u l=1.2u                   ; fixed part, 3 units
xr2 f1 f2 VSS rppd w=1u l=1.2u
xr3 f2 nb VSS rppd w=1u l=1.2u
xr4 nb t1 VSS rppd w=1u l=1.2u                   ; TRIM1 part, 2 units
xr5 t1 na VSS rppd w=1u l=1.2u
xr6 na OUT VSS rppd w=1u l=1.2u                  ; TRIM0 part, 1 unit

* TRIM SWITCHES
xs1 nb TRIM1 na VSS sg13_lv_nmos w=200u l=1u ng=50 ; NMOS only: the string sits near 0.3 V where a PMOS never conducts
xs0 na TRIM0 OUT VSS sg13_lv_nmos w=200u l=1u ng=50

.ends compensation
