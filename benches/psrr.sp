Supply rejection of the buffer in unity gain
.param vdd=1.2 cload=100p trim=2 rb_ohm=52.9k
* 1 TOhm from every node to ground (1 pA a volt): a node that both of its
* devices leave off, as the PD trigger's middle node in operation, left the
* matrix near singular, so that operating points fell back to minutes of
* stepping on the extracted cell and transient runs stopped with their
* timestep too small at the logic's edges
.option rshunt=1e12
* KLU: on the extracted netlist it gives the default solver's figures to the
* printed digit at the three corners, in 3.7 s against 12.6 s for the three runs
.option klu
.csparam rb_ohm=rb_ohm

* SUPPLY AND REFERENCE
vsup vdd 0 dc {vdd} ac 1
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

* SUPPLY TO OUTPUT
ac dec 20 100 100meg
let rejection_db = -db(v(out))
meas ac psrr_db find rejection_db at=10k
.endc
.end
