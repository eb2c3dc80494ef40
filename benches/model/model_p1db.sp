Thorn-wren model bench: the Verilog-A model, low-gain compression
*-------------------------------------------------------------------------------
* model_p1db.sp  2.45 GHz amplitude staircase, -30 to +2 dBm in 1 dB steps
*-------------------------------------------------------------------------------
.include model_params.spice
.include load.spice

.param cload = 150f

.param f0 = 2.45e9
.param tstep = {24/f0}
.param pstart = -30
* EMF of 0 dBm available from 100 ohm
.param emf0 = 0.894427

* supply
Vdd   vdd 0 {vdd}

* floating 100 ohm source, stepped amplitude
Bemf  emfp emfn v = emf0 * pow(10, (pstart + floor(time / tstep)) / 20) * sin(2 * pi * f0 * time)
Rsp   emfp inp 50 noisy=0
Rsn   emfn inn 50 noisy=0

* mode pin low
Vhg   hgsrc 0 0
Rhg   hgsrc hg 1k

Ndut  inp inn outp outn hg vdd 0 tw_lna_model
Xload outp outn 0 mixer_load c={cload}

.options reltol=1e-5
.control
tran 4p 323.27n 0 4p
let emf = v(emfp) - v(emfn)
let vout = v(outp) - v(outn)
write model_p1db.raw emf vout
.endc
.end
