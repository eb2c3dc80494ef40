Thorn-wren model bench: the Verilog-A model, low-gain compression
*-------------------------------------------------------------------------------
* model_p1db.sp  the p1db testbench's staircase on the model
*-------------------------------------------------------------------------------
* The source, its staircase and the run are the p1db testbench's, line for
* line; the model bench checks that they still are.
.include model_params.spice
.include load.spice

.param cload = 150f

.param f0 = 2.45e9
.param tstep = {48/f0}
.param pstart = -30
.param pknee = -10
* EMF of 0 dBm available from 100 ohm
.param emf0 = 0.894427

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 50u

* floating 100 ohm source, stepped amplitude
Bemf  emfp emfn v = emf0 * pow(10, min(pstart + 5 * floor(time / tstep), pknee + floor(time / tstep)) / 20) * sin(2 * pi * f0 * time)
Rsp   emfp inp 50 noisy=0
Rsn   emfn inn 50 noisy=0

* mode pin low, enable pin high
Vhg   hgsrc 0 0
Rhg   hgsrc hg 1k
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Ndut  inp inn outp outn hg en iref vdd 0 tw_lna_model
Xload outp outn 0 mixer_load c={cload}

.options method=gear reltol=1e-4 klu
.control
tran 6p 333.06n 0 6p
let emf = v(emfp) - v(emfn)
let vout = v(outp) - v(outn)
write model_p1db.raw emf vout
.endc
.end
