PD parked part-way: the buffer settled at 0.3 V, PD held 20 us at a level between its ends, then low
.param vdd=1.2 cload=100p trim=2 rb_ohm=52.9k half=0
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
.csparam rb_ohm=rb_ohm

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
* Through 1 kOhm with 10 ns edges: low from the operating point, moved to its
* parked level at 5 us, held there until 25 us, then low again; the record ends
* at 60 us, so that a 20 us wake still ends within it. The parked level is
* 0.45 V, or VDD/2 with half=1.
.param parked={half*vdd/2+(1-half)*0.45}
vpd pd_drive 0 pwl(0 0 5u 0 5.01u {parked} 25u {parked} 25.01u 0)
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

* RECORDED NODES
* The power-down's logic and the lines that it clamps, saved and written by name
set nodes = ( pd xdut.xpd.st xdut.pdi xdut.pdb xdut.xpd.rdy xdut.xpd.hold xdut.xpd.rel xdut.xpd.cu xdut.xpd.en xdut.vbpo xdut.n2 )

* 0.45 V: FIGURES fixed_*
* A reset drops the save list, so it is given again before the second run.
save out vdd xdut.xbias.ns i(vsup) $nodes
tran 5n 60u
let out_v = v(out)
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let supply_ua = -i(vsup)*1e6
let deviation_mv = abs(v(out)-0.3)*1000
let moved_mv = abs(v(out)-v(out)[0])*1000
wrdata parked_fixed.txt out_v core_ua supply_ua $nodes
meas tran fixed_deviation_mv max deviation_mv from=5u to=60u
meas tran fixed_supply_ua avg supply_ua from=15u to=25u
meas tran fixed_moved_mv find moved_mv at=60u
let fixed_back = fixed_moved_mv lt 1
print fixed_back

* VDD/2: FIGURES half_*
alterparam half=1
reset
save out vdd xdut.xbias.ns i(vsup) $nodes
tran 5n 60u
let out_v = v(out)
let core_ua = (v(vdd)-v(xdut.xbias.ns))/rb_ohm*1e6
let supply_ua = -i(vsup)*1e6
let deviation_mv = abs(v(out)-0.3)*1000
let moved_mv = abs(v(out)-v(out)[0])*1000
wrdata parked_half.txt out_v core_ua supply_ua $nodes
meas tran half_deviation_mv max deviation_mv from=5u to=60u
meas tran half_supply_ua avg supply_ua from=15u to=25u
meas tran half_moved_mv find moved_mv at=60u
let half_back = half_moved_mv lt 1
print half_back
.endc
.end
