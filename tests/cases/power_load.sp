power_load.sp  resistive supply load with 1.5 and 2 mA branches for measure.power
vdd    vdd 0 dc 1.2
rload  vdd 0 240
vsense vdd d1 dc 0
rm1    d1 0 800
vsens2 vdd d2 dc 0
rm2    d2 0 600

* reference pin at 0.73 V on 50 uA
iref   vdd iref dc 50u
rref   iref 0 14.6k

.control
set num_threads=1
tran 0.1n 100n
let ivdd = -i(vdd)
let id1 = i(vsense)
let id2 = i(vsens2)
let viref = v(iref)
write power.raw vdd ivdd id1 id2 viref

* the source current with its SPICE sign, which measure.power must refuse
let ivdd = i(vdd)
write power_spice_sign.raw vdd ivdd id1 id2 viref
.endc
.end
