Thorn-wren model block: input stage with its outputs at AC ground
*-------------------------------------------------------------------------------
* input.sp  Y11, Y21, Y22, input noise and input-side compression
*-------------------------------------------------------------------------------
* tw_core with Ls, tw_biasgen and tw_casbias, cut from the top level. The
* outputs sit on zero-volt sources to vdd, so the tank is absent and the
* output currents are the short-circuit currents that the model drives.
.include header.spice
.include cells.spice
.include blocks.spice

.param f0 = 2.45e9
.param tstep = {48/f0}
.param pstart = -30
.param pstep = 4
* EMF of 0 dBm available from 100 ohm
.param emf0 = 0.894427

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 50u

* floating 100 ohm source: small-signal part and stepped tone in series
Vemf  emfp mid dc 0 ac 1
Bemf  mid emfn v = emf0 * pow(10, (pstart + pstep * floor(time / tstep)) / 20) * sin(2 * pi * f0 * time)
Rsp   emfp sp 50 noisy=0
Rsn   emfn sn 50 noisy=0
Vip   sp inp 0
Vin   sn inn 0

* outputs held at vdd, driven only for Y22
Vop   outp vdd dc 0 ac 0
Von   outn vdd dc 0 ac 0

* short-circuit output current as a voltage, for the noise run
Hop   iop 0 Vop 1
Hon   ion 0 Von 1

* mode and enable pins high through their source resistance
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_input

.options method=gear reltol=1e-4
.control
op
write input_op.raw i(vop) i(von) v(xdut.vcas)

* input drive
ac lin 46 2.0G 2.9G
let vin = v(inp) - v(inn)
let iin = i(vip) - i(vin)
let iout = -(i(vop) - i(von))
write input_y1.raw vin iin iout

* output drive, source still attached
alter @vemf[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = -0.5
ac lin 46 2.0G 2.9G
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let iout = -(i(vop) - i(von))
write input_y2.raw vin vout iout
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @vemf[acmag] = 1

* short-circuit output noise with the source attached
noise v(iop, ion) vemf lin 3 2.40G 2.50G
setplot previous
write input_noise.raw onoise_spectrum

* amplitude steps, -30 to -6 dBm
save v(emfp) v(emfn) v(inp) v(inn) i(vip) i(vin) i(vop) i(von)
tran 6p 137.15n 0 6p
let emf = v(emfp) - v(emfn)
let vin = v(inp) - v(inn)
let iin = i(vip) - i(vin)
let iout = -(i(vop) - i(von))
write input_steps.raw emf vin iin iout
.endc
.end
