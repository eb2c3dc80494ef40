Thorn-wren model bench: transistor amplifier at the model's corner
*-------------------------------------------------------------------------------
* amplifier.sp  gain, input match and noise of the transistors
*-------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include blocks.spice

.param cload = 150f

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 50u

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

Xdut  inp inn outp outn hg en iref vdd 0 tw_lna
Xload outp outn 0 mixer_load c={cload}

.control
ac lin 301 1G 4G
let vin = v(inp) - v(inn)
let iin = i(vip) - i(vin)
let vout = v(outp) - v(outn)
write amplifier_hg.raw vin iin vout

noise v(outp, outn) vemf lin 3 2.40G 2.50G
setplot previous
write amplifier_noise.raw inoise_spectrum

alter vhg dc=0
ac lin 301 1G 4G
let vin = v(inp) - v(inn)
let iin = i(vip) - i(vin)
let vout = v(outp) - v(outn)
write amplifier_lg.raw vin iin vout
.endc
.end
