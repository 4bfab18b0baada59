The power-down's logic through one life of the buffer: power-on with PD low, a held power-down, its wake, then the drive event, schematic only
.param vdd=1.2 cload=100p trim=2 rb_ohm=52.9k edge=10n
* 1 TOhm from every node to ground (1 pA a volt): a node that both of its
* devices leave off, as the PD trigger's middle node in operation, left the
* matrix near singular, so that operating points fell back to minutes of
* stepping on the extracted cell and transient runs stopped with their
* timestep too small at the logic's edges
.option rshunt=1e12
.option klu
.csparam rb_ohm=rb_ohm

* SUPPLY AND REFERENCE
* VDD ramps in 10 us with PD tied low: no ordered start, the ready state may
* set while the bias starts
vsup vdd 0 pwl(0 0 10u {vdd})
vref ref 0 0.3
rin ref inp 1k

* TRIM PINS
etrim1 trim1_drive 0 vdd 0 {floor(trim/2)}
etrim0 trim0_drive 0 vdd 0 {trim-2*floor(trim/2)}
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* POWER-DOWN PIN
* Through 1 kOhm, each edge {edge}: rising from 40 us with OUT settled, 20 us at
* its full level, then falling; the wake has 40 us before the load event
.param p_top={floor((40u+edge)/1p+0.5)*1p} p_fall={floor((60u+edge)/1p+0.5)*1p}
+ p_low={floor((60u+2*edge)/1p+0.5)*1p} t_event={floor((100u+2*edge)/1p+0.5)*1p}
+ t_end={floor((120u+2*edge)/1p+0.5)*1p} t_oper={floor((99u+2*edge)/1p+0.5)*1p}
+ t_held={floor((59u+edge)/1p+0.5)*1p} t_after={floor((101u+2*edge)/1p+0.5)*1p}
.csparam p_top=p_top
.csparam p_fall=p_fall
.csparam p_low=p_low
.csparam t_event=t_event
.csparam t_end=t_end
.csparam t_oper=t_oper
.csparam t_held=t_held
.csparam t_after=t_after
.csparam half={vdd/2}
vpdl pd_logic 0 pwl(0 0 40u 0 {p_top} 1 {p_fall} 1 {p_low} 0)
bpd pd_drive 0 v=v(vdd)*v(pd_logic)
rpd pd_drive pd 1k

xdut vdd 0 inp out out trim1 trim0 pd buffer
cload out 0 {cload}

* LOAD EVENT
* As in the drive bench: 1 nF at 0 V onto OUT through 100 Ohm, closed over
* 10 ns and left closed
vconnect connect 0 pwl(0 0 {t_event} 0 {t_event+10n} 1)
bswitch out bulk i=v(out,bulk)*(1e-12+v(connect)/100)
cbulk bulk 0 1n
rbleed bulk 0 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set nodes = ( pd xdut.xpd.st xdut.pdi xdut.xpd.cu xdut.xpd.rdy xdut.xpd.hold xdut.xpd.en xdut.xpd.rel xdut.xpd.wk xdut.vbs xdut.vbpa xdut.vbp xdut.vbpo xdut.n1 xdut.n2 )
save out vdd $nodes
tran 5n $&t_end
let out_v = v(out)
wrdata logic.txt out_v $nodes

* POWER-ON WITH PD LOW: OUT's peak, and the logic at 39 us (V)
meas tran on_out_peak_v max v(out) from=0 to=39u
meas tran on_rdy_v find v(xdut.xpd.rdy) at=39u
meas tran on_hold_v find v(xdut.xpd.hold) at=39u
meas tran on_rel_v find v(xdut.xpd.rel) at=39u

* HELD POWER-DOWN: the logic 1 us before PD starts to fall (V)
meas tran held_rdy_v find v(xdut.xpd.rdy) at=$&t_held
meas tran held_hold_v find v(xdut.xpd.hold) at=$&t_held
meas tran held_rel_v find v(xdut.xpd.rel) at=$&t_held
meas tran held_vbpo_v find v(xdut.vbpo) at=$&t_held
meas tran held_n2_v find v(xdut.n2) at=$&t_held

* WAKE: each event from PD's buffered input falling through VDD/2 (us)
meas tran wake_pdi_t when v(xdut.pdi)=$&half fall=1 td=$&p_fall
meas tran wake_rdy_t when v(xdut.xpd.rdy)=$&half rise=1 td=$&p_fall
meas tran wake_hold_t when v(xdut.xpd.hold)=$&half fall=1 td=$&p_fall
meas tran wake_rel_t when v(xdut.xpd.rel)=$&half rise=1 td=$&p_fall
meas tran wake_wk_t when v(xdut.xpd.wk)=$&half rise=1 td=$&p_fall
let rdy_after_us = (wake_rdy_t - wake_pdi_t)*1e6
let hold_after_us = (wake_hold_t - wake_pdi_t)*1e6
let rel_after_us = (wake_rel_t - wake_pdi_t)*1e6
let wk_after_us = (wake_wk_t - wake_pdi_t)*1e6
print rdy_after_us hold_after_us rel_after_us wk_after_us

* AWAKE: the logic 1 us before the load event (V)
meas tran oper_rdy_v find v(xdut.xpd.rdy) at=$&t_oper
meas tran oper_hold_v find v(xdut.xpd.hold) at=$&t_oper
meas tran oper_rel_v find v(xdut.xpd.rel) at=$&t_oper
meas tran oper_vbs_v find v(xdut.vbs) at=$&t_oper
meas tran oper_vbpa_v find v(xdut.vbpa) at=$&t_oper
meas tran oper_vbp_v find v(xdut.vbp) at=$&t_oper
let vbpa_above_uv = (oper_vbpa_v - oper_vbp_v)*1e6
print vbpa_above_uv

* LOAD EVENT: how far VBS falls and CU rises, and the extremes of the ready
* state, HOLD and REL over the 20 us after it (V); OUT at the end
meas tran event_vbs_min_v min v(xdut.vbs) from=$&t_event to=$&t_end
meas tran event_cu_max_v max v(xdut.xpd.cu) from=$&t_event to=$&t_end
meas tran event_rdy_min_v min v(xdut.xpd.rdy) from=$&t_event to=$&t_end
meas tran event_hold_max_v max v(xdut.xpd.hold) from=$&t_event to=$&t_end
meas tran event_rel_min_v min v(xdut.xpd.rel) from=$&t_event to=$&t_end
meas tran event_vbpo_max_v max v(xdut.vbpo) from=$&t_after to=$&t_end
meas tran end_out_v find v(out) at=$&t_end
let vbs_kick_mv = (oper_vbs_v - event_vbs_min_v)*1000
print vbs_kick_mv
.endc
.end
