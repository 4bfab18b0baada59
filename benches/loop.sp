Loop gain of the buffer in the unity-gain connection
.param vdd=1.2 cload=100p trim=2 rb_ohm=52.9k vin=0.3
* 1 TOhm from every node to ground (1 pA a volt): a node that both of its
* devices leave off, as the PD trigger's middle node in operation, left the
* matrix near singular, so that operating points fell back to minutes of
* stepping on the extracted cell and transient runs stopped with their
* timestep too small at the logic's edges
.option rshunt=1e12
* No KLU here: on the extracted netlist it moved the sixth digit of gain_db,
* ugb_mhz or offset_mv in 21 of the 48 runs against the default solver
.csparam rb_ohm=rb_ohm

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vref ref 0 {vin}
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

* LOOP BREAK
* The injection source sits between OUT and INN, which is a gate, so the DC
* path stays closed and T = -v(out)/v(inn).
xdut vdd 0 inp inn out trim1 trim0 pd buffer
vinject inn out dc 0 ac 1
cload out 0 {cload}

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

* OPERATING POINT
op
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let offset_mv = (v(out)-v(ref))*1000
wrdata op.txt core_ua offset_mv

* LOOP GAIN
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
wrdata loop_ac.txt loopgain
.endc
.end
