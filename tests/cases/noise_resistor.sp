Thermal noise of one 10 kOhm resistor, the noise record of a known answer
* Generator of tests/cases/noise_resistor.txt, which is committed with it:
* ngspice -b noise_resistor.sp writes noise.txt, renamed to noise_resistor.txt.
* Input-referred density sqrt(4 k T R) = 12.87 nV/sqrt(Hz) at 27 C, flat
vref ref 0 dc 0.3 ac 1
r1 ref out 10k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vref dec 20 0.01 1meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
