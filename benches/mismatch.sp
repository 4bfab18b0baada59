One mismatch sample of the buffer: start-up, offset, small steps, loop gain and a wake
.param vdd=1.2 cload=100p trim=2 rb_ohm=52.9k
* 1 TOhm from every node to ground (1 pA a volt): a node that both of its
* devices leave off, as the PD trigger's middle node in operation, left the
* matrix near singular, so that operating points fell back to minutes of
* stepping on the extracted cell and transient runs stopped with their
* timestep too small at the logic's edges
.option rshunt=1e12
* The supply ramp, the small step and the power-down are set per transient below
.param flat=0 step=0.01 pd_rise=1 pd_fall=2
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

* SUPPLY AND REFERENCE
* The DC values serve the operating point and the loop gain, the PWL ramps the transients.
* 10 mV up at 25 us and back at 35 us, after the power-up has settled
vsup vdd 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
vref ref 0 dc 0.3 pwl(0 0.3 25u 0.3 25.01u {0.3+step} 35u {0.3+step} 35.01u 0.3)
rin ref inp 1k

* TRIM PINS
etrim1 trim1_drive 0 vdd 0 {floor(trim/2)}
etrim0 trim0_drive 0 vdd 0 {trim-2*floor(trim/2)}
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* POWER-DOWN PIN
* Low until the last transient: PD is at VDD while high, through 1 kOhm with
* 10 ns edges
vpdl pd_logic 0 dc 0 pwl(0 0 {pd_rise} 0 {pd_rise+10n} 1 {pd_fall} 1 {pd_fall+10n} 0)
bpd pd_drive 0 v=v(vdd)*v(pd_logic)
rpd pd_drive pd 1k

* LOOP BREAK
* At zero volts the injection source closes the loop in the transients.
xdut vdd 0 inp inn out trim1 trim0 pd buffer
vinject inn out dc 0 ac 1
cload out 0 {cload}

* INJECTOR REPLICA
* The extracted netlist numbers its devices, so the injector's current is read
* from a copy of it (same size as xmi in the bias) held at the injector's own
* gate and drain voltages; it loads no node of the buffer. The copy draws its
* own mismatch, not that of the injector.
egate_rep gate_rep 0 xdut.xbias.su 0 1
edrain_rep drain_rep 0 xdut.vbp 0 1
vinj_rep drain_rep drain_rep_s 0
xmi_rep drain_rep_s gate_rep 0 0 sg13_lv_nmos w=0.3u l=0.13u

* POWER-DOWN LOGIC IN OPERATION
* A starting guess for the operating point: the latch set, the senses high,
* the clamps open. Without it, gmin stepping through the latch took 7 minutes
* on the unmerged extracted netlist at tt, 85 C, 1.0 V.
.nodeset v(xdut.xpd.rel)=1.2 v(xdut.xpd.rb)=0 v(xdut.xpd.en)=1.2 v(xdut.xpd.hold)=0 v(xdut.xpd.holdb)=1.2
.nodeset v(xdut.xpd.wk)=1.2 v(xdut.xpd.cu)=0 v(xdut.xpd.sub)=1.2 v(xdut.xpd.g)=0
.nodeset v(xdut.xpd.st)=1.2 v(xdut.xpd.rdy)=1.2 v(xdut.xpd.rdyb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A reset drops the save list, so it is given again after each one.
save v(vdd) v(ref) v(out) v(inn) v(xdut.xbias.ns) i(vinj_rep)

* OPERATING POINT AND LOOP AT 100 PF
op
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let offset_mv = (v(out)-v(ref))*1000
wrdata mm_op.txt core_ua offset_mv
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
wrdata mm_loop100.txt loopgain

* 50 PF: LOOP, START-UP AND SMALL STEP
alterparam cload=50p
reset
save v(vdd) v(ref) v(out) v(inn) v(xdut.xbias.ns) i(vinj_rep)
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
wrdata mm_loop50.txt loopgain
tran 5n 45u
let vdd_v = v(vdd)
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let inj_ua = i(vinj_rep)*1e6
wrdata mm_startup.txt vdd_v core_ua inj_ua
let vout = v(out)
let vref = v(ref)
wrdata mm_step50.txt vout vref

* 150 PF: LOOP AND SMALL STEP
alterparam cload=150p
reset
save v(vdd) v(ref) v(out) v(inn) v(xdut.xbias.ns) i(vinj_rep)
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
wrdata mm_loop150.txt loopgain
tran 5n 45u
let vout = v(out)
let vref = v(ref)
wrdata mm_step150.txt vout vref

* 100 PF: HELD POWER-DOWN AND WAKE
* From the operating point, with the supply and the reference still: PD rises
* at 2 us and falls at 22 us, and the wake has 25 us
alterparam cload=100p
alterparam flat=1
alterparam step=0
alterparam pd_rise=2u
alterparam pd_fall=22u
reset
save v(vdd) v(pd_logic) v(out) v(xdut.xbias.ns) i(vsup)
tran 5n 47u
let vdd_v = v(vdd)
let out_v = v(out)
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let supply_ua = -i(vsup)*1e6
wrdata mm_wake.txt vdd_v pd_logic out_v core_ua supply_ua
.endc
.end
