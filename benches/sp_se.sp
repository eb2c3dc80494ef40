Thorn-wren single-ended input, S-parameters and stability in both ranges
*-------------------------------------------------------------------------------
* sp_se.sp  S11 from 50 ohm and Rollett K, 0.1 to 10 GHz
*-------------------------------------------------------------------------------
* Port 1 is rfin, single-ended. Port 2 reaches outp and outn through an ideal
* balun of 1:sqrt(2) in voltage, so both ports are 50 ohm in ngspice while the
* outputs see 100 ohm differential, and the files carry one reference.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include cells/tw_balun.sp
.include cells/tw_lna_se.sp
.include benches/mixer_load.sp
.include benches/pad.sp

.param cload = 150f
.param iref_dc = 50u
.param ratio = 1.41421356

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* port 1, 50 ohm, into the pad
Vp1   rfin 0 dc 0 ac 1 portnum 1 z0 50
Xpad  rfin vdd 0 rf_pad

* port 2, 100 ohm differential, from outp and outn
Vp2   p2 0 dc 0 ac 0 portnum 2 z0 50
E2p   b2p c2 p2 0 {ratio/2}
E2n   c2 b2n p2 0 {ratio/2}
Vs2p  b2p outp 0
Vs2n  b2n outn 0
F2    p2 0 Vs2p {ratio}
Rc2   c2 0 1G noisy=0

* mode pin through its source resistance
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  rfin outp outn hg en iref vdd 0 tw_lna_se
Xload outp outn 0 mixer_load c={cload}

.control
* wrs2p takes its reference impedance from Rbase
let Rbase = 50
sp lin 991 0.1G 10G
let Rbase = 50
wrs2p hg.s2p
alter vhg dc=0
sp lin 991 0.1G 10G
let Rbase = 50
wrs2p lg.s2p
.endc
.end
