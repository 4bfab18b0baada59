Composite NMOS units at the drain voltages and currents of the buffer
.param vdd=1.2 cload=100p trim=2
* 1 TOhm from every node to ground (1 pA a volt): a node that both of its
* devices leave off, as the PD trigger's middle node in operation, left the
* matrix near singular, so that operating points fell back to minutes of
* stepping on the extracted cell and transient runs stopped with their
* timestep too small at the logic's edges
.option rshunt=1e12
.include $ROOT/ip/buffer.spice

* BUFFER
* Unity gain at 0.3 V, as in the hold bench, for the drain voltages and currents
vsup vdd 0 {vdd}
vref ref 0 0.3
rin ref inp 1k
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

* UNITS UNDER TEST
xmirror dm gm 0 composite_mirror_unit
vdm dm 0 0.3
vgm gm 0 0.4
xoutput do go 0 composite_output_unit
vdo do 0 0.3
vgo go 0 0.4

* POWER-DOWN LOGIC IN OPERATION
* A starting guess for the operating point: the latch set, the senses high,
* the clamps open. Without it, gmin stepping through the latch took 7 minutes
* on the unmerged extracted netlist at tt, 85 C, 1.0 V.
.nodeset v(xdut.xpd.rel)=1.2 v(xdut.xpd.rb)=0 v(xdut.xpd.en)=1.2 v(xdut.xpd.hold)=0 v(xdut.xpd.holdb)=1.2
.nodeset v(xdut.xpd.wk)=1.2 v(xdut.xpd.cu)=0 v(xdut.xpd.sub)=1.2 v(xdut.xpd.g)=0
.nodeset v(xdut.xpd.st)=1.2 v(xdut.xpd.rdy)=1.2 v(xdut.xpd.rdyb)=0

.control
set num_threads=1

* OPERATING POINT OF THE BUFFER
op
let n1 = v(xdut.n1)
let vout = v(out)
let mirror_ua = @n.xdut.xin.xmnb1.xtop.nsg13_lv_nmos[ids]*1e6
let output_ua = @n.xdut.xout.xmn7a.xtop.nsg13_lv_nmos[ids]*1e6
print n1 vout mirror_ua output_ua
set n1_v = $&n1
set out_v = $&vout
set mirror_a = $&mirror_ua
set output_a = $&output_ua

* MIRROR UNIT: GATE AT ITS CURRENT, THEN A DRAIN SWEEP
alter vdm dc = $n1_v
dc vgm 0 1.2 0.5m
let drain_ua = -i(vdm)*1e6
meas dc mirror_gate_v find v(gm) when drain_ua=$mirror_a
alter vgm dc = mirror_gate_v
dc vdm 0.05 0.7 2m
let drain_ua = -i(vdm)*1e6
let gds_per_id = deriv(drain_ua)/drain_ua
meas dc mirror_gds_per_id find gds_per_id at=$n1_v
meas dc mirror_mid_v find v(xmirror.mid) at=$n1_v
meas dc mirror_knee_v when gds_per_id=0.15 fall=last

* OUTPUT UNIT: THE SAME AT OUT, AND AT THE 0.2 V LOW LEVEL OF THE STEP
alter vdo dc = $out_v
dc vgo 0 1.2 0.5m
let drain_ua = -i(vdo)*1e6
meas dc output_gate_v find v(go) when drain_ua=$output_a
alter vgo dc = output_gate_v
dc vdo 0.05 0.7 2m
let drain_ua = -i(vdo)*1e6
let gds_per_id = deriv(drain_ua)/drain_ua
meas dc output_gds_per_id find gds_per_id at=$out_v
meas dc output_gds_per_id_at_200mv find gds_per_id at=0.2
meas dc output_mid_v find v(xoutput.mid) at=$out_v
meas dc output_knee_v when gds_per_id=0.3 fall=last
.endc
.end
