Thermal noise of the rppd resistor against an ideal resistor of the same value
* One Rc unit of the compensation string (rppd 1 x 1.2 um). Its noise density
* is compared with that of an ideal resistor set to the value the operating
* point reads, at the corner's own temperature: a ratio of 1 means the kit's
* model makes full thermal noise, 0 that it makes none.

* RPPD UNDER TEST
.param vdd=1.2
* The open-circuit noise at out is the resistor's own; the second instance
* carries the current that gives its value, at a tenth of the supply.
vin in 0 dc 0 ac 1
xr in out 0 rppd w=1u l=1.2u
ropen out 0 1e12 noisy=0
vdc dc 0 {vdd/10}
xrdc dc dcm 0 rppd w=1u l=1.2u
vm dcm 0 0

* IDEAL RESISTOR, SET AFTER THE OPERATING POINT
vin2 in2 0 dc 0 ac 1
rideal in2 out2 1k
ropen2 out2 0 1e12 noisy=0

.control
set num_threads=1
op
let rppd_ohm = v(dc)/i(vm)
set r_ohm = "$&rppd_ohm"
alter rideal = $r_ohm
* Open-circuit noise density of each, in V/sqrt(Hz): plots noise1 and noise3
noise v(out) vin dec 1 10 1k
noise v(out2) vin2 dec 1 10 1k
let rppd_noise_ratio = noise1.onoise_spectrum[0]/noise3.onoise_spectrum[0]
echo "rppd_ohm = $r_ohm"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
