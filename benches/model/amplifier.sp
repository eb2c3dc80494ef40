Thorn-wren model bench: amplifier in small signal
*-------------------------------------------------------------------------------
* amplifier.sp  gain, input match and noise, transistors or model
*-------------------------------------------------------------------------------
* Written for the transistor amplifier; the model bench runs it as it stands
* and with tw_lna's instance turned into the model's. Each raw file it writes
* gains the prefix of the run.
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
ac lin 901 1G 10G
let vin = v(inp) - v(inn)
let iin = i(vip) - i(vin)
let vout = v(outp) - v(outn)
write hg.raw vin iin vout

* noise from 100, 50 and 200 ohm differential
noise v(outp, outn) vemf lin 3 2.40G 2.50G
setplot previous
write noise_r100.raw inoise_spectrum
alter rsp r=25
alter rsn r=25
noise v(outp, outn) vemf lin 3 2.40G 2.50G
setplot previous
write noise_r50.raw inoise_spectrum
alter rsp r=100
alter rsn r=100
noise v(outp, outn) vemf lin 3 2.40G 2.50G
setplot previous
write noise_r200.raw inoise_spectrum
alter rsp r=50
alter rsn r=50

alter vhg dc=0
ac lin 901 1G 10G
let vin = v(inp) - v(inn)
let iin = i(vip) - i(vin)
let vout = v(outp) - v(outn)
write lg.raw vin iin vout
.endc
.end
