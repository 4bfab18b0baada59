Input-referred noise of the buffer in unity gain
.param vdd=1.2 cload=100p trim=2 rb_ohm=52.9k
* 1 TOhm from every node to ground (1 pA a volt): a node that both of its
* devices leave off, as the PD trigger's middle node in operation, left the
* matrix near singular, so that operating points fell back to minutes of
* stepping on the extracted cell and transient runs stopped with their
* timestep too small at the logic's edges
.option rshunt=1e12
* No .option klu: ngspice's KLU solver breaks .noise, so this deck keeps the
* default sparse solver, as the other AC decks do.
.csparam rb_ohm=rb_ohm

* SUPPLY AND REFERENCE
* The fixture's resistors are noiseless (noisy=0), so every noise source left
* is in the buffer; the reference carries the AC unit that refers the noise in.
vsup vdd 0 {vdd}
vref ref 0 dc 0.3 ac 1
rin ref inp 1k noisy=0

* TRIM PINS
etrim1 trim1_drive 0 vdd 0 {floor(trim/2)}
etrim0 trim0_drive 0 vdd 0 {trim-2*floor(trim/2)}
rtrim1 trim1_drive trim1 1k noisy=0
rtrim0 trim0_drive trim0 1k noisy=0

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

* NOISE AT OUT, REFERRED TO THE REFERENCE INPUT
* 20 points a decade from 0.01 Hz to 1 MHz; noise1 holds the densities in V/sqrt(Hz)
noise v(out) vref dec 20 0.01 1meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
