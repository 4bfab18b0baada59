RC low-pass for the tests of model/spice.py: 1 kOhm and 1 nF, corner at 159.15 kHz
.param rval=1k
vin in 0 dc 1 ac 1
r1 in out {rval}
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_v = v(out)
wrdata rc_op.txt out_v
ac dec 10 1k 10meg
let gain = v(out)/v(in)
wrdata rc_ac.txt gain
.endc
.end
