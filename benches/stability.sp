Small step of the buffer in unity gain
.param vdd=1.2 cload=100p trim=2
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

* SUPPLY AND REFERENCE
* 10 mV up at 25 us and back at 35 us, after the power-up has settled
vsup vdd 0 pwl(0 0 10u {vdd})
vref ref 0 pwl(0 0.3 25u 0.3 25.01u 0.31 35u 0.31 35.01u 0.3)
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ref)
tran 5n 45u
let vout = v(out)
let vref = v(ref)
wrdata stability.txt vout vref
.endc
.end
