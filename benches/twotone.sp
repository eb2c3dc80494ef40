Thorn-wren two-tone intermodulation, high gain
*-------------------------------------------------------------------------------
* twotone.sp  third-order products of the transistors, outside CI
*-------------------------------------------------------------------------------
* Tones at 2.44 and 2.46 GHz, so a 50 ns window holds whole periods of both and
* of both products. Seven steps of 3 dB, each settling 20 ns first, because the
* gate bias follows the rectified signal through Rb and Cc over about 15 ns.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

.param cload = 150f
.param iref_dc = 50u

.param f1 = 2.44e9
.param f2 = 2.46e9
.param tstep = 70n
.param pstart = -36
.param pstep = 3
* EMF of one tone at 0 dBm available from 100 ohm
.param emf0 = 0.894427

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* floating 100 ohm source, two equal tones
Bemf  emfp emfn v = emf0 * pow(10, (pstart + pstep * floor(time / tstep)) / 20) * (cos(2 * pi * f1 * time) + cos(2 * pi * f2 * time))
Rsp   emfp inp 50 noisy=0
Rsn   emfn inn 50 noisy=0

* mode pin high
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_lna
Xload outp outn 0 mixer_load c={cload}

.options method=gear reltol=1e-5
.control
save v(emfp) v(emfn) v(outp) v(outn)
tran 4p 490n 0 4p
let emf = v(emfp) - v(emfn)
let vout = v(outp) - v(outn)
write twotone.raw emf vout
.endc
.end
