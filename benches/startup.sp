Bias start-up of the buffer on a 10 us supply ramp
.param vdd=1.2 cload=100p trim=2 rb_ohm=52.9k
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
* Low: the class-A buffer is on
vpd pd_drive 0 0
rpd pd_drive pd 1k

xdut vdd 0 inp out out trim1 trim0 pd buffer
cload out 0 {cload}

* INJECTOR REPLICA
* The extracted netlist numbers its devices, so the injector's current is read
* from a copy of it (same size as xmi in the bias) held at the injector's own
* gate and drain voltages; it loads no node of the buffer.
egate_rep gate_rep 0 xdut.xbias.su 0 1
edrain_rep drain_rep 0 xdut.vbp 0 1
vinj_rep drain_rep drain_rep_s 0
xmi_rep drain_rep_s gate_rep 0 0 sg13_lv_nmos w=0.3u l=0.13u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.xbias.ns) i(vinj_rep)
tran 20n 40u
let vdd_v = v(vdd)
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let inj_ua = i(vinj_rep)*1e6
wrdata startup.txt vdd_v core_ua inj_ua
.endc
.end
