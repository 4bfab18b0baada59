Bias start-up of the buffer on a 10 us supply ramp
.param vdd=1.2 cload=100p trim=2 rb_ohm=52.9k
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

xdut vdd 0 inp out out trim1 trim0 buffer
cload out 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.xbias.ns) @n.xdut.xbias.xmi.nsg13_lv_nmos[ids]
tran 20n 40u
let vdd_v = v(vdd)
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let inj_ua = @n.xdut.xbias.xmi.nsg13_lv_nmos[ids]*1e6
wrdata startup.txt vdd_v core_ua inj_ua
.endc
.end
