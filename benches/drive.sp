Large load event on the buffer: 1 nF at 0 V connected to OUT through 100 Ohm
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
* The IP's current is the small difference of two large ones just after the
* switch closes (0.4 mA against 1.4 mA out of the load capacitor at tt). At the
* default tolerances the 2 to 3 ns steps there put errors of 10 % and more in
* it; these tighter ones brought its peak within 1 % of runs held to 0.05 ns
* steps (slow_cold and fast_hot), for 1.5 times the run time.
.option reltol=1e-4 trtol=1
.csparam rb_ohm=rb_ohm
.csparam cload=cload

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

* LOAD EVENT
* The switch closes at 40 us with OUT settled, over a 10 ns edge of its
* control, and stays closed; the record runs 20 us beyond it. The switch is the
* 100 Ohm: its conductance rises with its control from 1 pS to 10 mS, so that
* the branch closes over the whole edge, not in one step. Open, it leaks
* 0.3 pA from OUT. The 1 GOhm bleed is the 1 nF node's DC path and holds it at
* 0 V until the switch closes (1 s time constant); closed, it draws 0.3 nA
* beside the output's hundreds of uA.
vconnect connect 0 pwl(0 0 40u 0 40.01u 1)
vbranch out branch 0
bswitch branch bulk i=v(branch,bulk)*(1e-12+v(connect)/100)
cbulk bulk 0 1n
rbleed bulk 0 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(connect) v(xdut.xbias.ns) i(vsup) i(vbranch)
tran 5n 60u
let out_v = v(out)
let connect_v = v(connect)
let branch_ma = i(vbranch)*1e3
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let supply_ua = -i(vsup)*1e6
let cload_f = cload+0*out_v
wrdata drive.txt connect_v out_v branch_ma core_ua supply_ua cload_f
.endc
.end
