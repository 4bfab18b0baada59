Large step of the Verilog-A model in unity gain, for its slew test: 0.3 to 0.8 V at 1 us
.param vdd=1.2 cload=100p trim=2
vsup vdd 0 {vdd}
vref ref 0 pwl(0 0.3 1u 0.3 1.001u 0.8)
rin ref inp 1k
etrim1 trim1_drive 0 vdd 0 {floor(trim/2)}
etrim0 trim0_drive 0 vdd 0 {trim-2*floor(trim/2)}
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
ndut vdd 0 inp out out trim1 trim0 buffer_fit
cload out 0 {cload}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3u
let vout = v(out)
wrdata model_step.txt vout
.endc
.end
