Stage gains of the buffer at the operating point of the unity-gain connection
.param vdd=1.2 cload=100p trim=2 vin=0.3
* 1 TOhm from every node to ground (1 pA a volt): a node that both of its
* devices leave off, as the PD trigger's middle node in operation, left the
* matrix near singular, so that operating points fell back to minutes of
* stepping on the extracted cell and transient runs stopped with their
* timestep too small at the logic's edges
.option rshunt=1e12
.include $ROOT/ip/buffer.spice

* BUFFER WITH THE LOOP BROKEN AT INN, AS IN THE LOOP BENCH
vsup vdd 0 {vdd}
vref ref 0 {vin}
rin ref inp 1k
etrim1 trim1_drive 0 vdd 0 {floor(trim/2)}
etrim0 trim0_drive 0 vdd 0 {trim-2*floor(trim/2)}
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* POWER-DOWN PIN
* Low: the class-A buffer is on
vpd pd_drive 0 0
rpd pd_drive pd 1k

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

* OPERATING POINT: N1, N2 AND THE TRANSCONDUCTANCE OF ONE PAIR DEVICE
op
let n1_v = v(xdut.n1)
let n2_v = v(xdut.n2)
let gm1_us = @n.xdut.xin.xmpb.nsg13_lv_pmos[gm]*1e6
print n1_v n2_v gm1_us

* SATURATION MARGINS, VDS - VDSAT
* The tail, both pair devices and the top device of each composite unit: the
* first-stage mirror on the diode and the N1 side, the N2 diode and one output unit
let tail_margin_v = @n.xdut.xin.xmt.nsg13_lv_pmos[vds] - @n.xdut.xin.xmt.nsg13_lv_pmos[vdss]
let pair_inn_margin_v = @n.xdut.xin.xmpa.nsg13_lv_pmos[vds] - @n.xdut.xin.xmpa.nsg13_lv_pmos[vdss]
let pair_inp_margin_v = @n.xdut.xin.xmpb.nsg13_lv_pmos[vds] - @n.xdut.xin.xmpb.nsg13_lv_pmos[vdss]
let mirror_diode_top_margin_v = @n.xdut.xin.xmna1.xtop.nsg13_lv_nmos[vds] - @n.xdut.xin.xmna1.xtop.nsg13_lv_nmos[vdss]
let mirror_n1_top_margin_v = @n.xdut.xin.xmnb1.xtop.nsg13_lv_nmos[vds] - @n.xdut.xin.xmnb1.xtop.nsg13_lv_nmos[vdss]
let n2_diode_top_margin_v = @n.xdut.xmid.xmn5.xtop.nsg13_lv_nmos[vds] - @n.xdut.xmid.xmn5.xtop.nsg13_lv_nmos[vdss]
let output_top_margin_v = @n.xdut.xout.xmn7a.xtop.nsg13_lv_nmos[vds] - @n.xdut.xout.xmn7a.xtop.nsg13_lv_nmos[vdss]
print tail_margin_v pair_inn_margin_v pair_inp_margin_v
print mirror_diode_top_margin_v mirror_n1_top_margin_v n2_diode_top_margin_v output_top_margin_v

* BIAS CORE AND START-UP
* gm/Id of the unit MP1 and of the K device MP2 shows which sits nearer moderate
* inversion. The sense device copies the NMOS diode MN1, so the release ratio is
* MN1's current over the pull-up's.
let rb_drop_mv = (v(vdd) - v(xdut.xbias.ns))*1000
let mp1_gm_per_id = @n.xdut.xbias.xmp1.nsg13_lv_pmos[gm]/@n.xdut.xbias.xmp1.nsg13_lv_pmos[ids]
let mp2_gm_per_id = @n.xdut.xbias.xmp2.nsg13_lv_pmos[gm]/@n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]
let pullup_ua = @n.xdut.xbias.xmpu.nsg13_lv_pmos[ids]*1e6
let release_ratio = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]*1e6/pullup_ua
print rb_drop_mv mp1_gm_per_id mp2_gm_per_id pullup_ua release_ratio

* STAGE GAINS AT 0.1 HZ, WELL BELOW THE DOMINANT POLE
* A1 from the differential input to N1, A2 from N1 to N2, A3 from N2 to OUT
ac lin 1 0.1 0.1
let a1_db = db(v(xdut.n1)/(v(inp)-v(inn)))
let a2_db = db(v(xdut.n2)/v(xdut.n1))
let a3_db = db(v(out)/v(xdut.n2))
let total_db = a1_db + a2_db + a3_db
print a1_db a2_db a3_db total_db
.endc
.end
