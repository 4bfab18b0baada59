Power-down and wake-up of the buffer: a cold start and a held start in one transient
.param vdd=1.2 cload=100p trim=2 rb_ohm=52.9k
* KLU: on the extracted netlist (1800 wiring capacitors) Sparse spends most of
* each run factorising; KLU gives the same waveform 16 times faster (0.95 s
* against 15.6 s for 3 us of the stability deck at tt)
.option klu
.csparam rb_ohm=rb_ohm

* SUPPLY AND REFERENCE
vsup vdd 0 pwl(0 0 10u {vdd})
vref ref 0 0.3
rin ref inp 1k

* TRIM PINS
etrim1 trim1_drive 0 vdd 0 {floor(trim/2)}
etrim0 trim0_drive 0 vdd 0 {trim-2*floor(trim/2)}
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* POWER-DOWN PIN
* PD is at VDD while high, through 1 kOhm with 10 ns edges. Cold start: high
* from the start while VDD ramps, OUT from 0 V, falling at 20 us. Held start:
* rising at 45 us with OUT settled at 0.3 V, falling at 65 us. Each wake has
* 25 us, so that a 20 us wake still has its final value in the window.
vpdl pd_logic 0 pwl(0 1 20u 1 20.01u 0 45u 0 45.01u 1 65u 1 65.01u 0)
bpd pd_drive 0 v=v(vdd)*v(pd_logic)
rpd pd_drive pd 1k

xdut vdd 0 inp out out trim1 trim0 pd buffer
cload out 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd_logic) v(out) v(xdut.xbias.ns) i(vsup)
tran 5n 90u
let vdd_v = v(vdd)
let out_v = v(out)
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let supply_ua = -i(vsup)*1e6
wrdata wake.txt vdd_v pd_logic out_v core_ua supply_ua
.endc
.end
