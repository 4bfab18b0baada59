Power-down and wake-up of the buffer: a cold start and a held start in one transient
.param vdd=1.2 cload=100p trim=2 rb_ohm=52.9k edge=10n
* 1 TOhm from every node to ground (1 pA a volt): a node that both of its
* devices leave off, as the PD trigger's middle node in operation, left the
* matrix near singular, so that operating points fell back to minutes of
* stepping on the extracted cell and transient runs stopped with their
* timestep too small at the logic's edges
.option rshunt=1e12
* KLU: on the extracted netlist (1800 wiring capacitors) Sparse spends most of
* each run factorising; KLU gives the same waveform 16 times faster (0.95 s
* against 15.6 s for 3 us of the stability deck at tt)
.option klu
* A tighter truncation error (trtol 1, as in the drive bench): at the default
* a mismatch sample at slow_cold stopped with its timestep too small 2 us into
* the supply ramp, and runs of the start-up, wake and senses decks did the
* same at the logic's edges
.option trtol=1
.csparam rb_ohm=rb_ohm
.csparam finish=finish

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
* PD is at VDD while high, through 1 kOhm, and each edge takes {edge}. With
* 10 ns edges: cold start, high from the start while VDD ramps, OUT from 0 V,
* falling at 20 us; held start, rising at 45 us with OUT settled at 0.3 V,
* falling at 65 us; the record ends at 90 us. Each wake has 25 us, so that a
* 20 us wake still has its final value in the window. An edge longer than
* 10 ns adds its excess to the held power-down, which stays 20 us at its full
* level, and twice its excess to each wake, which keeps at least 25 us after
* its falling edge ends.
.param extra={edge-10n}
.param cold_fall=20u held_rise={45u+2*extra} held_fall={65u+3*extra} finish={90u+5*extra}
* Each edge's end is rounded to 1 ps: computed as a sum, 65u + 10n landed a
* hair off the literal 65.01u, and an extracted run at tt, 85 C, 1.32 V then
* stopped with its timestep too small
.param cold_end={floor((cold_fall+edge)/1p+0.5)*1p} held_top={floor((held_rise+edge)/1p+0.5)*1p}
+ held_end={floor((held_fall+edge)/1p+0.5)*1p}
vpdl pd_logic 0 pwl(0 1 {cold_fall} 1 {cold_end} 0 {held_rise} 0 {held_top} 1
+ {held_fall} 1 {held_end} 0)
bpd pd_drive 0 v=v(vdd)*v(pd_logic)
rpd pd_drive pd 1k

xdut vdd 0 inp out out trim1 trim0 pd buffer
cload out 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd_logic) v(out) v(xdut.xbias.ns) i(vsup)
tran 5n $&finish
let vdd_v = v(vdd)
let out_v = v(out)
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let supply_ua = -i(vsup)*1e6
wrdata wake.txt vdd_v pd_logic out_v core_ua supply_ua
.endc
.end
