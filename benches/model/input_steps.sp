Thorn-wren model block: input stage compression
*-------------------------------------------------------------------------------
* input_steps.sp  input stage under a 2.45 GHz staircase, -30 to +6 dBm
*-------------------------------------------------------------------------------
* The input block of input.sp with its outputs held at vdd. Steps of 6 dB to
* -12 dBm, then of 2 dB, each of 48 periods as in the p1db testbench.
.include header.spice
.include cells.spice
.include blocks.spice

.param f0 = 2.45e9
.param tstep = {48/f0}
.param pstart = -30
.param pknee = -16
* EMF of 0 dBm available from 100 ohm
.param emf0 = 0.894427

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 50u

* floating 100 ohm source, stepped amplitude
Bemf  emfp emfn v = emf0 * pow(10, min(pstart + 6 * floor(time / tstep), pknee + 2 * floor(time / tstep)) / 20) * sin(2 * pi * f0 * time)
Rsp   emfp sp 50 noisy=0
Rsn   emfn sn 50 noisy=0
Vip   sp inp 0
Vin   sn inn 0

* outputs held at vdd
Vop   outp vdd 0
Von   outn vdd 0

* mode and enable pins high through their source resistance
Rhg   vdd hg 1k
Ren   vdd en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_input

.options method=gear reltol=1e-4 klu
.control
save v(emfp) v(emfn) v(inp) v(inn) i(vip) i(vin) i(vop) i(von)
tran 6p 235.1n 0 6p
let emf = v(emfp) - v(emfn)
let vin = v(inp) - v(inn)
let iin = i(vip) - i(vin)
let iout = -(i(vop) - i(von))
write input_steps.raw emf vin iin iout
.endc
.end
