Thorn-wren model block: input stage with its outputs at AC ground
*-------------------------------------------------------------------------------
* input.sp  bias, admittances and noise of the input stage
*-------------------------------------------------------------------------------
* tw_core with Ls, tw_biasgen and tw_casbias, cut from the top level. The
* outputs sit on zero-volt sources to vdd, so the tank is absent and the
* output currents are the short-circuit currents that the model drives.
.include header.spice
.include cells.spice
.include blocks.spice

* supply as a fraction of the corner's, and a reference, scaled by v(scale),
* that collapses as iref nears vdd, so that the supply sweep starts from
* nothing
Vfrac  frac 0 1
Edd    supply 0 frac 0 {vdd}
Vdd    supply vdd 0
Vscale scale 0 1
Biref  vdd iref i = 50u * v(scale) * tanh(max(v(vdd) - v(iref), 0) / 50m)

* floating 100 ohm source
* The series inductors are altered to give the noise runs a reactive source.
Vemf  emfp emfn dc 0 ac 1
Rsp   emfp xp 50 noisy=0
Rsn   emfn xn 50 noisy=0
Lxp   xp sp 1f
Lxn   xn sn 1f
Vip   sp inp 0
Vin   sn inn 0

* outputs held at vdd, driven only for Y22
Vop   outp vdd dc 0 ac 0
Von   outn vdd dc 0 ac 0

* short-circuit output current as a voltage, for the noise run
Hop   iop 0 Vop 1
Hon   ion 0 Von 1

* mode and enable pins tied high through their source resistance, so that
* they follow the supply sweep
Rhg   vdd hg 1k
Ren   vdd en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_input

.options method=gear reltol=1e-4
.control
op
write input_op.raw i(vdd) i(vop) i(von) v(iref)

* bias current against the supply
dc vfrac 0 1 0.02
write input_supply.raw i(vop) i(von)

* input drive
ac lin 46 2.0G 2.9G
let vin = v(inp) - v(inn)
let iin = i(vip) - i(vin)
let iout = -(i(vop) - i(von))
write input_y1.raw vin iin iout

* the same with the reference 20 % low
alter vscale dc=0.8
op
write input_op_low.raw i(vop) i(von)
ac lin 46 2.0G 2.9G
let vin = v(inp) - v(inn)
let iin = i(vip) - i(vin)
let iout = -(i(vop) - i(von))
write input_y1_low.raw vin iin iout
alter vscale dc=1

* the same over the band that the transadmittance's pole is fitted in
ac lin 91 1G 10G
let vin = v(inp) - v(inn)
let iout = -(i(vop) - i(von))
write input_wide.raw vin iout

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

* short-circuit output noise from four sources, a side 50, 25, 100 and
* 50 + j50 ohm at 2.45 GHz
noise v(iop, ion) vemf lin 3 2.40G 2.50G
setplot previous
write input_noise_r50.raw onoise_spectrum
alter rsp r=25
alter rsn r=25
noise v(iop, ion) vemf lin 3 2.40G 2.50G
setplot previous
write input_noise_r25.raw onoise_spectrum
alter rsp r=100
alter rsn r=100
noise v(iop, ion) vemf lin 3 2.40G 2.50G
setplot previous
write input_noise_r100.raw onoise_spectrum
alter rsp r=50
alter rsn r=50
alter lxp = 3.2481n
alter lxn = 3.2481n
noise v(iop, ion) vemf lin 3 2.40G 2.50G
setplot previous
write input_noise_r50x50.raw onoise_spectrum
alter lxp = 1f
alter lxn = 1f
.endc
.end
