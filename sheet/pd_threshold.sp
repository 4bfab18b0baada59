Thresholds of the PD input: PD ramps slowly up to VDD and back with the buffer holding 0.3 V
.param vdd=1.2 cload=100p trim=2
* 1 TOhm from every node to ground (1 pA a volt): a node that both of its
* devices leave off, as the PD trigger's middle node in operation, left the
* matrix near singular, so that operating points fell back to minutes of
* stepping on the extracted cell and transient runs stopped with their
* timestep too small at the logic's edges
.option rshunt=1e12
* KLU, as in the sign-off transient benches: the same waveform many times faster
* on the extracted netlist
.option klu
.csparam half={vdd/2}

* SUPPLY AND REFERENCE
vsup vdd 0 pwl(0 0 10u {vdd})
vref ref 0 0.3
rin ref inp 1k

* TRIM PINS
etrim1 trim1_drive 0 vdd 0 {floor(trim/2)}
etrim0 trim0_drive 0 vdd 0 {trim-2*floor(trim/2)}
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* POWER-DOWN PIN
* Low until the buffer has settled at 40 us, up to VDD by 140 us, back to 0 V
* by 240 us, through 1 kOhm: 12 mV/us at 1.2 V
vpd pd_drive 0 pwl(0 0 40u 0 140u {vdd} 240u 0)
rpd pd_drive pd 1k

xdut vdd 0 inp out out trim1 trim0 pd buffer
cload out 0 {cload}

.control
set num_threads=1
save v(pd) v(xdut.pdi) i(vsup)
tran 20n 240u
* PDI, the trigger's buffered output, against the pin
meas tran rising_v find v(pd) when v(xdut.pdi)=$&half rise=1
meas tran falling_v find v(pd) when v(xdut.pdi)=$&half fall=1
let hysteresis_mv = (rising_v - falling_v)*1000
print hysteresis_mv
* The trigger's own current with PD part-way, the buffer powered down
let supply_ua = -i(vsup)*1e6
meas tran parked_ua max supply_ua from=160u to=200u
.endc
.end
