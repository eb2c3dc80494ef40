Thorn-wren model bench: the Verilog-A model in small signal
*-------------------------------------------------------------------------------
* model_ac.sp  gain, input match and noise of the model
*-------------------------------------------------------------------------------
.include model_params.spice
.include load.spice

.param cload = 150f

* supply
Vdd   vdd 0 {vdd}

* floating 100 ohm source, noiseless halves
Vemf  emfp emfn dc 0 ac 1
Rsp   emfp sp 50 noisy=0
Rsn   emfn sn 50 noisy=0
Vip   sp inp 0
Vin   sn inn 0

* mode pin through its source resistance
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

Ndut  inp inn outp outn hg vdd 0 tw_lna_model
Xload outp outn 0 mixer_load c={cload}

.control
ac lin 301 1G 4G
let vin = v(inp) - v(inn)
let iin = i(vip) - i(vin)
let vout = v(outp) - v(outn)
write model_hg.raw vin iin vout

noise v(outp, outn) vemf lin 3 2.40G 2.50G
setplot previous
write model_noise.raw inoise_spectrum

alter vhg dc=0
ac lin 301 1G 4G
let vin = v(inp) - v(inn)
let iin = i(vip) - i(vin)
let vout = v(outp) - v(outn)
write model_lg.raw vin iin vout
.endc
.end
