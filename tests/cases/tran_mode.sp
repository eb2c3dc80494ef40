tran_mode.sp  gain stage switched from 0 dB to 9.54 dB by the mode pin
.param f0=2.45e9 vdd=1.2
vemf emf 0 dc 0 sin(0 0.2 {f0})
rs emf vin 100
rl vin 0 100
vhg hg 0 pwl(0 0 20n 0 20.1n {vdd})
bout vout 0 v = v(vin) * (1 + 2 * v(hg) / {vdd})
* output common mode kicked by 30 mV while the mode pin moves
bcm vcm 0 v = {vdd} - 30m * v(hg) * ({vdd} - v(hg)) * 4 / ({vdd} * {vdd})

.control
set num_threads=1
tran 1p 40n 0 10p
write tran.raw emf vin vout hg vcm
.endc
.end
