off_blocker_divider.sp  leakage, reference and a 1/20 divider for measure.off_blocker
vdd vdd 0 dc 1.2
vref vref 0 dc 1.2
rleak vdd 0 1.2meg

* reference as in the off bench, into a pin held 0.6 V below vdd
biref vref iref i = 50u * tanh(max(v(vdd) - v(iref), 0) / 50m)
vpin iref 0 dc 0.6

* floating 0 dBm source into 1 kohm, output across its lower 50 ohm
vemf emf inn dc 0 sin(0 0.894427 2.45e9)
rsrc inp emf 100
rtop inp outp 950
rbot outp inn 50
rgnd inn 0 1meg
vshort outn inn 0

.control
set num_threads=1
tran 5p 120n 0 5p
let ivdd = -i(vdd)
let iref = -i(vref)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
write off_blocker.raw ivdd iref vin vout
.endc
.end
