Thorn-wren single-ended input, gain and balance in both ranges
*-------------------------------------------------------------------------------
* ac_se.sp  gain, flatness, step and output balance from rfin
*-------------------------------------------------------------------------------
* One amplifier for both ranges, as in the differential bench. The amplifier's
* inputs are read inside tw_lna_se by their hierarchical names, because that
* level is never drawn.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include cells/tw_balun.sp
.include cells/tw_lna_se.sp
.include benches/mixer_load.sp
.include benches/pad.sp

.param cload = 150f
.param iref_dc = 50u

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* 50 ohm source, noiseless, into the pad
Vemf  emf 0 dc 0 ac 1
Rs    emf src 50 noisy=0
Vrf   src rfin 0
Xpad  rfin vdd 0 rf_pad

* mode pin through its source resistance
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  rfin outp outn hg en iref vdd 0 tw_lna_se
Xload outp outn 0 mixer_load c={cload}

.control
ac lin 301 1G 4G
let h_rfin = v(rfin)
let h_inp = v(xdut.inp)
let h_inn = v(xdut.inn)
let h_outp = v(outp)
let h_outn = v(outn)
let h_irfin = i(vrf)
set highplot = $curplot

alter vhg dc=0
ac lin 301 1G 4G
let l_rfin = v(rfin)
let l_inp = v(xdut.inp)
let l_inn = v(xdut.inn)
let l_outp = v(outp)
let l_outn = v(outn)
let l_irfin = i(vrf)
let h_rfin = {$highplot}.h_rfin
let h_inp = {$highplot}.h_inp
let h_inn = {$highplot}.h_inn
let h_outp = {$highplot}.h_outp
let h_outn = {$highplot}.h_outn
let h_irfin = {$highplot}.h_irfin
write ac_se.raw h_rfin h_inp h_inn h_outp h_outn h_irfin l_rfin l_inp l_inn l_outp l_outn l_irfin
.endc
.end
