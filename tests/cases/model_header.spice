* Corner header for the tests of the model: no kit, typical supply and temperature
.option seed=1 method=gear
.temp 27
.param vdd=1.2
