p1db_tanh.sp  tanh stage under a stepped 2.45 GHz tone for measure.p1db
.param f0=2.45e9 tstep=16.326530612e-9 p0=-30 dp=0.5 swing=1 slope=6

* available power p0 + k dp dBm from a 100 ohm source in step k
bemf emf 0 v = sqrt(0.8 * pow(10, (p0 + dp * floor(time / tstep)) / 10)) * sin(2 * pi * f0 * time)
rs emf vin 100
rl vin 0 100
bout vout 0 v = swing * tanh(slope * v(vin) / swing)

.control
set num_threads=1
tran 1p 865.3n 0 6p
* bias and signal current stand-ins, 1.5 mA and 10 mS of the input
let ibias = 1.5m + 30m * v(vin)
let isig = 10m * v(vin)
write p1db.raw emf vin vout ibias isig
.endc
.end
