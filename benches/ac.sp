Thorn-wren small-signal gain in both ranges
*-------------------------------------------------------------------------------
* ac.sp  gain, flatness, step, imbalance and budget figures
*-------------------------------------------------------------------------------
* One amplifier for both ranges: the mode source is altered between the two
* analyses, so a mismatch sample compares the ranges of the same devices.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

.param cload = 150f
.param ldtol = 1
.param iref_dc = 50u

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* floating 100 ohm source, noiseless halves
Vemf  emfp emfn dc 0 ac 1
Rsp   emfp sp 50 noisy=0
Rsn   emfn sn 50 noisy=0
Vip   sp inp 0
Vin   sn inn 0

* mode pin through its source resistance
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_lna ldtol={ldtol}
Xload outp outn 0 mixer_load c={cload}

.control
ac lin 301 1G 4G
let h_inp = v(inp)
let h_inn = v(inn)
let h_outp = v(outp)
let h_outn = v(outn)
let h_iinp = i(vip)
let h_iinn = i(vin)
let h_gp = v(xdut.gp)
let h_gn = v(xdut.gn)
set highplot = $curplot

alter vhg dc=0
ac lin 301 1G 4G
let l_inp = v(inp)
let l_inn = v(inn)
let l_outp = v(outp)
let l_outn = v(outn)
let l_iinp = i(vip)
let l_iinn = i(vin)
let l_gp = v(xdut.gp)
let l_gn = v(xdut.gn)
let h_inp = {$highplot}.h_inp
let h_inn = {$highplot}.h_inn
let h_outp = {$highplot}.h_outp
let h_outn = {$highplot}.h_outn
let h_iinp = {$highplot}.h_iinp
let h_iinn = {$highplot}.h_iinn
let h_gp = {$highplot}.h_gp
let h_gn = {$highplot}.h_gn
write ac.raw h_inp h_inn h_outp h_outn h_iinp h_iinn h_gp h_gn l_inp l_inn l_outp l_outn l_iinp l_iinn l_gp l_gn
.endc
.end
