One mismatch sample of the buffer: start-up, offset, small steps and loop gain
.param vdd=1.2 cload=100p trim=2 rb_ohm=52.9k
.csparam rb_ohm=rb_ohm

* SUPPLY AND REFERENCE
* The DC values serve the operating point and the loop gain, the PWL ramps the transients.
* 10 mV up at 25 us and back at 35 us, after the power-up has settled
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref ref 0 dc 0.3 pwl(0 0.3 25u 0.3 25.01u 0.31 35u 0.31 35.01u 0.3)
rin ref inp 1k

* TRIM PINS
etrim1 trim1_drive 0 vdd 0 {floor(trim/2)}
etrim0 trim0_drive 0 vdd 0 {trim-2*floor(trim/2)}
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* LOOP BREAK
* At zero volts the injection source closes the loop in the transients.
xdut vdd 0 inp inn out trim1 trim0 buffer
vinject inn out dc 0 ac 1
cload out 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A reset drops the save list, so it is given again after each one.
save v(vdd) v(ref) v(out) v(inn) v(xdut.xbias.ns) @n.xdut.xbias.xmi.nsg13_lv_nmos[ids]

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
save v(vdd) v(ref) v(out) v(inn) v(xdut.xbias.ns) @n.xdut.xbias.xmi.nsg13_lv_nmos[ids]
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
wrdata mm_loop50.txt loopgain
tran 5n 45u
let vdd_v = v(vdd)
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let inj_ua = @n.xdut.xbias.xmi.nsg13_lv_nmos[ids]*1e6
wrdata mm_startup.txt vdd_v core_ua inj_ua
let vout = v(out)
let vref = v(ref)
wrdata mm_step50.txt vout vref

* 150 PF: LOOP AND SMALL STEP
alterparam cload=150p
reset
save v(vdd) v(ref) v(out) v(inn) v(xdut.xbias.ns) @n.xdut.xbias.xmi.nsg13_lv_nmos[ids]
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
wrdata mm_loop150.txt loopgain
tran 5n 45u
let vout = v(out)
let vref = v(ref)
wrdata mm_step150.txt vout vref
.endc
.end
