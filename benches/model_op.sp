Operating point of the buffer in the unity-gain connection, for the model bench
.param vdd=1.2 trim=2 rb_ohm=52.9k
.csparam rb_ohm=rb_ohm
* Sparse, not KLU, at tighter tolerances than the default: the held ports'
* sources must carry under 1 nA, and 1 nA is 0.2 to 0.3 uV on the output
* devices' gates. At the default reltol and vntol the two decks' operating
* points differed by that much (5.8 nA at slow_cold, 1.02 nA at fast_hot), and
* with KLU at tighter tolerances Newton failed at slow_cold.
.option reltol=1e-4 vntol=1e-7

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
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

* UNITY GAIN, AS IN THE LOOP BENCH
* The load carries no DC current, so it is left out.
xdut vdd 0 inp inn out trim1 trim0 pd buffer
vinject inn out dc 0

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
op
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let offset_mv = (v(out)-v(ref))*1000
let n1_v = v(xdut.n1)
let n2_v = v(xdut.n2)
let out_v = v(out)
let inp_v = v(inp)
let supply_ua = -i(vsup)*1e6
wrdata model_op.txt core_ua offset_mv n1_v n2_v out_v inp_v supply_ua
.endc
.end
