Thorn-wren model bench: the Verilog-A model with two tones
*-------------------------------------------------------------------------------
* model_twotone.sp  third-order products, high gain
*-------------------------------------------------------------------------------
* Tones at 2.44 and 2.46 GHz, so a 50 ns window holds whole periods of both and
* of both products. Eight steps of 3 dB, each settling 10 ns first.
.include model_params.spice
.include load.spice

.param cload = 150f

.param f1 = 2.44e9
.param f2 = 2.46e9
.param tstep = 60n
.param pstart = -40
.param pstep = 3
* EMF of one tone at 0 dBm available from 100 ohm
.param emf0 = 0.894427

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 50u

* floating 100 ohm source, two equal tones
Bemf  emfp emfn v = emf0 * pow(10, (pstart + pstep * floor(time / tstep)) / 20) * (cos(2 * pi * f1 * time) + cos(2 * pi * f2 * time))
Rsp   emfp inp 50 noisy=0
Rsn   emfn inn 50 noisy=0

* mode and enable pins high
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Ndut  inp inn outp outn hg en iref vdd 0 tw_lna_model
Xload outp outn 0 mixer_load c={cload}

.options reltol=1e-5
.control
tran 2p 480n 0 2p
let emf = v(emfp) - v(emfn)
let vout = v(outp) - v(outn)
write model_twotone.raw emf vout
.endc
.end
