power_load.sp  resistive supply load with a 1.5 mA branch for measure.power
vdd vdd 0 dc 1.2
rload vdd 0 240
vsense vdd d1 dc 0
rm1 d1 0 800

.control
set num_threads=1
tran 0.1n 100n
let ivdd = -i(vdd)
let id1 = i(vsense)
write power.raw vdd ivdd id1

* the source current with its SPICE sign, which measure.power must refuse
let ivdd = i(vdd)
write power_spice_sign.raw vdd ivdd id1
.endc
.end
