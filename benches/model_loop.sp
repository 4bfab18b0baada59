Loop gain and closed-loop response of the buffer's Verilog-A model in the unity-gain connection
.param vdd=1.2 cload=100p trim=2

* The circuit of the loop bench (benches/loop.sp) with the model in place of
* the IP; the model bench includes the fitted model card, which defines buffer_fit.

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vref ref 0 dc 0.3 ac 0
rin ref inp 1k

* TRIM PINS
etrim1 trim1_drive 0 vdd 0 {floor(trim/2)}
etrim0 trim0_drive 0 vdd 0 {trim-2*floor(trim/2)}
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* LOOP BREAK
ndut vdd 0 inp inn out trim1 trim0 buffer_fit
vinject inn out dc 0 ac 1
cload out 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let offset_mv = (v(out)-v(ref))*1000
let supply_ua = -i(vsup)*1e6
wrdata model_loop_op.txt offset_mv supply_ua

* LOOP GAIN
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
wrdata model_loop_ac.txt loopgain

* CLOSED LOOP, REFERENCE TO OUT
alter @vinject[acmag]=0
alter @vref[acmag]=1
ac dec 40 1 1g
let closedloop = v(out)/v(ref)
wrdata model_closed_ac.txt closedloop
.endc
.end
