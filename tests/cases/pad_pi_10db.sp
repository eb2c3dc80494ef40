pad_pi_10db.sp  10 dB pi pad for 100 ohm, noiseless source and load
vin src 0 dc 0 ac 1
rs src in 100 noisy=0
rsh1 in 0 192.495
rser in out 142.302
rsh2 out 0 192.495
rl out 0 100 noisy=0
.temp 16.85

.control
set num_threads=1
noise v(out) vin lin 21 2.3e9 2.6e9
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
