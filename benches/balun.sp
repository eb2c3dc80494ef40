Thorn-wren input balun, lattice arm capacitance
*-------------------------------------------------------------------------------
* balun.sp  Cb1 and Cb2 as the lattice sees them, with their plate parasitics
*-------------------------------------------------------------------------------
.include cells/tw_balun.sp

* Cb1 driven from inn, its current read in rfin
Vinn   inn  0 dc 0 ac 1
Vrfin  rfin 0 dc 0
Xcb1   rfin 0 inn 0 0 0     tw_balun

* Cb2 driven from inp, its current read in vss
Vinp   inp  0 dc 0 ac 1
Vvss   vss  0 dc 0
Xcb2   0 inp 0 0 0 vss      tw_balun

.control
ac lin 1 2.45g 2.45g
let w = 2 * pi * real(frequency)

* arms between their own terminals, then all that each input carries
let c_cb1_ff = imag(i(vrfin)) / w * 1e15
let c_cb2_ff = imag(i(vvss)) / w * 1e15
let c_inn_ff = imag(-i(vinn)) / w * 1e15
let c_inp_ff = imag(-i(vinp)) / w * 1e15
let arm_mismatch_pct = 200 * abs(c_cb2_ff - c_cb1_ff) / (c_cb1_ff + c_cb2_ff)
echo "c_cb1_ff = $&c_cb1_ff"
echo "c_cb2_ff = $&c_cb2_ff"
echo "c_inn_ff = $&c_inn_ff"
echo "c_inp_ff = $&c_inp_ff"
echo "arm_mismatch_pct = $&arm_mismatch_pct"
.endc
.end
