rc_network.sp  RC low-pass raw files for the reader tests
vin in 0 dc 0 ac 1 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1

ac dec 10 1k 10meg
let gain = v(out)
let iin = -i(vin)
set filetype=binary
write ac_binary.raw v(in) v(out) gain iin
set filetype=ascii
write ac_ascii.raw v(in) v(out) gain iin

tran 2n 5u 0 2n
set filetype=binary
write tran_binary.raw v(in) v(out)
set filetype=ascii
write tran_ascii.raw v(in) v(out)

* one file holding both analyses
set filetype=binary
set appendwrite
setplot ac1
write two_plots.raw v(out) gain
setplot tran1
write two_plots.raw v(out)
.endc
.end
