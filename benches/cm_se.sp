Thorn-wren single-ended input, common-mode kick with the balun attached
*-------------------------------------------------------------------------------
* cm_se.sp  common-mode stability with the lattice terminating the inputs
*-------------------------------------------------------------------------------
* As the differential bench, but the amplifier's inputs are reached inside
* tw_lna_se by their hierarchical names, because that level is never drawn,
* and the lattice with its pad and 50 ohm source terminates them.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include cells/tw_balun.sp
.include cells/tw_lna_se.sp
.include benches/mixer_load.sp
.include benches/pad.sp

.param cload = 150f
.param iref_dc = 50u

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* 50 ohm source, idle, into the pad
Rs    rfin 0 50 noisy=0
Xpad  rfin vdd 0 rf_pad

* common-mode kick, 50 ps edge at 5 ns
Vkick kick 0 pulse(0 0.5 5n 50p 50p 1 2)
Ckp   kick xdut.inp 20f
Ckn   kick xdut.inn 20f

* common-mode AC drive, 1 A into each input
Iacp  0 ap dc 0 ac 1
Iacn  0 an dc 0 ac 1
Vap   ap xdut.inp 0
Van   an xdut.inn 0

* mode pin through its source resistance
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  rfin outp outn hg en iref vdd 0 tw_lna_se
Xload outp outn 0 mixer_load c={cload}

.options method=gear reltol=1e-4
.control
save v(kick) v(xdut.inp) v(xdut.inn) v(outp) v(outn) v(hg) v(vdd) i(vap) i(van)

* high gain
tran 2p 12n 0 2p
let inp = v(xdut.inp)
let inn = v(xdut.inn)
write kick.raw v(kick) inp inn v(outp) v(outn) v(hg) v(vdd)

alter ckp 1e-21
alter ckn 1e-21
ac dec 200 0.1G 10G
let inp = v(xdut.inp)
let inn = v(xdut.inn)
let iinp = i(vap)
let iinn = i(van)
write zin.raw inp inn iinp iinn

* low gain, same run
* After an ac analysis, ngspice starts a transient of coupled inductors from
* a wrong initial solution (inputs near 8 V), so the circuit is reset first,
* which also puts the kick capacitors back.
set appendwrite
reset
alter vhg dc=0
tran 2p 12n 0 2p
let inp = v(xdut.inp)
let inn = v(xdut.inn)
write kick.raw v(kick) inp inn v(outp) v(outn) v(hg) v(vdd)

alter ckp 1e-21
alter ckn 1e-21
ac dec 200 0.1G 10G
let inp = v(xdut.inp)
let inn = v(xdut.inn)
let iinp = i(vap)
let iinn = i(van)
write zin.raw inp inn iinp iinn
.endc
.end
