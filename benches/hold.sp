Buffer holds the 0.3 V node from power-up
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
* A tighter truncation error (trtol 1, as in the drive bench): at the default
* a mismatch sample at slow_cold stopped with its timestep too small 2 us into
* the supply ramp, and runs of the start-up, wake and senses decks did the
* same at the logic's edges
.option trtol=1

* SUPPLY AND REFERENCE
vsup vdd 0 pwl(0 0 10u {vdd})
vref ref 0 pwl(0 0 10n 0.3)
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
save v(out) v(ref) v(vdd) i(vsup)
tran 20n 70u
let error_mv = abs(v(out)-v(ref))*1000
meas tran error_mv max error_mv from=60u to=70u
let supply_uw = -v(vdd)*i(vsup)*1e6
meas tran power_uw avg supply_uw from=60u to=70u
.endc
.end
