Thorn-wren model block: input stage squeezed by its output swing
*-------------------------------------------------------------------------------
* input_swing.sp  input stage under the staircase, outputs swung, low gain
*-------------------------------------------------------------------------------
* The input block of input_steps.sp and its staircase to 0 dBm, with each
* output swung as the low-gain tank would swing it in small signal:
* gswing and phswing, the gain from the source's EMF to one output and its
* phase, come from the input block's and the tank's admittances at 2.45 GHz.
* Against input_steps.sp, the current lost at each step is the squeeze of the
* stack of cascode and input device, which sets the model's stack edge.
.include header.spice
.include cells.spice
.include blocks.spice
.include swing_drive.spice

.param cload = 150f

.param f0 = 2.45e9
.param tstep = {48/f0}
.param pstart = -30
.param pknee = -16
* EMF of 0 dBm available from 100 ohm
.param emf0 = 0.894427

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 50u

* floating 100 ohm source, stepped amplitude as in input_steps.sp
Bemf  emfp emfn v = emf0 * pow(10, min(pstart + 6 * floor(time / tstep), pknee + 2 * floor(time / tstep)) / 20) * sin(2 * pi * f0 * time)
Rsp   emfp sp 50 noisy=0
Rsn   emfn sn 50 noisy=0
Vip   sp inp 0
Vin   sn inn 0

* outputs swung about their common mode cm, each by half the EMF times the
* gain to it
Bsp   swp cm v = 0.5 * gswing * emf0 * pow(10, min(pstart + 6 * floor(time / tstep), pknee + 2 * floor(time / tstep)) / 20) * sin(2 * pi * f0 * time + phswing)
Bsn   swn cm v = -0.5 * gswing * emf0 * pow(10, min(pstart + 6 * floor(time / tstep), pknee + 2 * floor(time / tstep)) / 20) * sin(2 * pi * f0 * time + phswing)
Vop   outp swp 0
Von   outn swn 0

* the common mode on the tank, Ld and the mixer load, each side's part
* joined, so that cm carries the sum of the two sides' currents as the
* outputs' common mode does; the low-gain bank, across the outputs, carries
* none of it
Xcm   cm cm hg en vdd 0 tw_load
Xload cm cm 0 mixer_load c={cload}

* mode pin low through 1 kohm, enable pin high through its source resistance
Rhg   0 hg 1k
Ren   vdd en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_input

.options method=gear reltol=1e-4 klu
.control
save v(emfp) v(emfn) v(inp) v(inn) v(outp) v(outn) i(vop) i(von)
tran 6p 176.4n 0 6p
let emf = v(emfp) - v(emfn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let iout = -(i(vop) - i(von))
write input_swing.raw emf vin vout iout
.endc
.end
