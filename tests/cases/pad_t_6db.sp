pad_t_6db.sp  6 dB T pad for 100 ohm, noiseless source and load
vin src 0 dc 0 ac 1
rs src in 100 noisy=0
rser1 in mid 33.228
rsh mid 0 133.862
rser2 mid out 33.228
rl out 0 100 noisy=0
.temp 16.85

.control
set num_threads=1
noise v(out) vin lin 21 2.3e9 2.6e9
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
