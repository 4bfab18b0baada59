Local loop of the buffer: Cc path broken between OUT and the Rc string
.param vdd=1.2 cload=50p trim=2

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vref ref 0 0.3
rin ref inp 1k

* TRIM PINS
etrim1 trim1_drive 0 vdd 0 {floor(trim/2)}
etrim0 trim0_drive 0 vdd 0 {trim-2*floor(trim/2)}
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

.include $ROOT/ip/buffer.spice

* BLOCKS
* The buffer's blocks, wired as in the IP cell, except that the compensation
* network sees OUT through the injection source. Cc carries no DC current, so
* the operating point is that of the closed buffer. PD is held low.
xbias vdd 0 vbp vbn pdi pdb bias
xin vdd 0 inp out vbp n1 input_stage
xmid vdd 0 n1 n2 vbp d3 vbs mirror_stage
xout vdd 0 n2 vbpa vbn vbpo out output_stage
xcomp vdd 0 n1 outc trim1 trim0 compensation
xpd vdd 0 0 pdi pdb vbp vbn vbs d3 vbpa vbpo n1 n2 power_down
vinject outc out dc 0 ac 1
cload out 0 {cload}

* POWER-DOWN LOGIC IN OPERATION
* A starting guess for the operating point, as in the loop deck
.nodeset v(xpd.rel)=1.2 v(xpd.rb)=0 v(xpd.en)=1.2 v(xpd.hold)=0 v(xpd.holdb)=1.2
.nodeset v(xpd.wk)=1.2 v(xpd.cu)=0 v(xpd.sub)=1.2 v(xpd.g)=0
.nodeset v(xpd.st)=1.2 v(xpd.rdy)=1.2 v(xpd.rdyb)=0

.control
set num_threads=1
op
ac dec 40 10k 1g
let local = -v(out)/v(outc)
let phase_deg = 180/pi*cph(local)
meas ac local_ugb_hz when vdb(local)=0 fall=last
meas ac local_phase find phase_deg when vdb(local)=0 fall=last
let local_pm_deg = 180 + local_phase - 360*floor((local_phase+180)/360)
print local_pm_deg
.endc
.end
