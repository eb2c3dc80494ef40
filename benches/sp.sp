Thorn-wren S-parameters and stability in both ranges
*-------------------------------------------------------------------------------
* sp.sp  S11 and Rollett K, 0.1 to 10 GHz
*-------------------------------------------------------------------------------
* ngspice ports are grounded, so each differential port goes through an ideal
* balun here in the testbench. Its centre tap floats on 1 Gohm, so the input
* common mode is left open, as with the floating 100 ohm source elsewhere.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

.param cload = 150f
.param iref_dc = 50u

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* port 1, 100 ohm differential, into inp and inn
Vp1   p1 0 dc 0 ac 1 portnum 1 z0 100
E1p   b1p c1 p1 0 0.5
E1n   c1 b1n p1 0 0.5
Vs1p  b1p inp 0
Vs1n  b1n inn 0
F1    p1 0 Vs1p 1
Rc1   c1 0 1G noisy=0

* port 2, 100 ohm differential, from outp and outn
Vp2   p2 0 dc 0 ac 0 portnum 2 z0 100
E2p   b2p c2 p2 0 0.5
E2n   c2 b2n p2 0 0.5
Vs2p  b2p outp 0
Vs2n  b2n outn 0
F2    p2 0 Vs2p 1
Rc2   c2 0 1G noisy=0

* mode pin through its source resistance
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_lna
Xload outp outn 0 mixer_load c={cload}

.control
* wrs2p takes its reference impedance from Rbase
let Rbase = 100
sp lin 991 0.1G 10G
let Rbase = 100
wrs2p hg.s2p
alter vhg dc=0
sp lin 991 0.1G 10G
let Rbase = 100
wrs2p lg.s2p
.endc
.end
