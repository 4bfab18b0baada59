Blocks of the buffer for the model: port admittances and stage-1 transfer at the operating point
.param vdd=1.2 trim=2 n1_v=0.37 n2_v=0.4 out_v=0.3 inp_v=0.3
.csparam out_v=out_v
* Sparse, not KLU, at tighter tolerances than the default: the held ports'
* sources must carry under 1 nA, and 1 nA is 0.2 to 0.3 uV on the output
* devices' gates. At the default reltol and vntol the two decks' operating
* points differed by that much (5.8 nA at slow_cold, 1.02 nA at fast_hot), and
* with KLU at tighter tolerances Newton failed at slow_cold.
.option reltol=1e-4 vntol=1e-7

* SUPPLY AND TRIM PINS
vsup vdd 0 {vdd}
etrim1 trim1_drive 0 vdd 0 {floor(trim/2)}
etrim0 trim0_drive 0 vdd 0 {trim-2*floor(trim/2)}
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* POWER-DOWN PIN
* Low: the class-A buffer is on
vpd pd_drive 0 0
rpd pd_drive pd 1k

* PORTS HELD AT THE OPERATING POINT OF THE UNITY-GAIN CONNECTION
* INN, N1, N2 and OUT are each held by a source at the voltage that the
* model_op deck found there, so the IP sits at that operating point with every
* gain node short-circuited for AC. An AC volt on one port at a time gives one
* column of the port admittance matrix: y(j,k) = -i(vj) / v(k).
xdut vdd 0 inp inn out trim1 trim0 pd buffer
vinp inp 0 dc {inp_v}
vinn inn 0 dc {out_v} ac 0
vn1 xdut.n1 0 dc {n1_v} ac 0
vn2 xdut.n2 0 dc {n2_v} ac 0
vout out 0 dc {out_v} ac 0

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

* HELD OPERATING POINT: the holding sources carry no current if it is the
* closed loop's
op
let inn_a = i(vinn)
let n1_a = i(vn1)
let n2_a = i(vn2)
let out_a = i(vout)
wrdata model_held.txt inn_a n1_a n2_a out_a

* ONE COLUMN A PORT
alter @vinn[acmag]=1
ac dec 20 10 1g
let y_inn = -i(vinn)
let y_n1 = -i(vn1)
let y_n2 = -i(vn2)
let y_out = -i(vout)
wrdata model_y_inn.txt y_inn y_n1 y_n2 y_out
alter @vinn[acmag]=0
alter @vn1[acmag]=1
ac dec 20 10 1g
let y_inn = -i(vinn)
let y_n1 = -i(vn1)
let y_n2 = -i(vn2)
let y_out = -i(vout)
wrdata model_y_n1.txt y_inn y_n1 y_n2 y_out
alter @vn1[acmag]=0
alter @vn2[acmag]=1
ac dec 20 10 1g
let y_inn = -i(vinn)
let y_n1 = -i(vn1)
let y_n2 = -i(vn2)
let y_out = -i(vout)
wrdata model_y_n2.txt y_inn y_n1 y_n2 y_out
alter @vn2[acmag]=0
alter @vout[acmag]=1
ac dec 20 10 1g
let y_inn = -i(vinn)
let y_n1 = -i(vn1)
let y_n2 = -i(vn2)
let y_out = -i(vout)
wrdata model_y_out.txt y_inn y_n1 y_n2 y_out

* STAGE-1 TRANSFER: the current that the IP drives out of N1 as INN moves
* 0.3 V either side of its operating point, wide enough to steer the whole
* tail current
let inn_low = out_v - 0.3
let inn_high = out_v + 0.3
dc vinn $&inn_low $&inn_high 2.5m
let i_n1 = i(vn1)
wrdata model_stage1.txt i_n1
.endc
.end
