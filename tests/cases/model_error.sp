A deck that ngspice rejects: its diode names a model that does not exist
vin in 0 dc 1
r1 in out 1k
d1 out 0 missing_diode
.control
set num_threads=1
op
.endc
.end
