off_leak.sp  resistive leakage on the supply and the reference for measure.off
vdd vdd 0 dc 1.2
vref vref 0 dc 1.2
rleak vdd 0 1.2meg

* reference as in the off bench, into a pin held 0.6 V below vdd
biref vref iref i = 50u * tanh(max(v(vdd) - v(iref), 0) / 50m)
vpin iref 0 dc 0.6

.control
set num_threads=1
tran 1n 2u
let ivdd = -i(vdd)
let iref = -i(vref)
write off.raw v(vdd) ivdd iref
.endc
.end
