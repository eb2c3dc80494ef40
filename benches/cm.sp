Thorn-wren common-mode kick and input impedance in both ranges
*-------------------------------------------------------------------------------
* cm.sp  common-mode stability of the cross-coupled pair
*-------------------------------------------------------------------------------
* Gm,cm = (1-A)gm1, so the inputs' common mode is lightly damped. Both inputs
* are kicked together through equal capacitors from one pulse source, and
* then driven together by equal AC currents. Only ports of tw_lna and bench
* nodes are probed, so the bench runs unchanged on the extracted core.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

.param cload = 150f
.param iref_dc = 50u

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* floating 100 ohm source, noiseless halves, idle
Vemf  emfp emfn dc 0
Rsp   emfp inp 50 noisy=0
Rsn   emfn inn 50 noisy=0

* common-mode kick, 50 ps edge at 5 ns
Vkick kick 0 pulse(0 0.5 5n 50p 50p 1 2)
Ckp   kick inp 20f
Ckn   kick inn 20f

* common-mode AC drive, 1 A into each input
* The figure is the common-mode voltage over the current into one input.
Iacp  0 ap dc 0 ac 1
Iacn  0 an dc 0 ac 1
Vap   ap inp 0
Van   an inn 0

* mode pin through its source resistance
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_lna
Xload outp outn 0 mixer_load c={cload}

.options method=gear reltol=1e-4
.control
save v(kick) v(inp) v(inn) v(outp) v(outn) v(hg) v(vdd) i(vap) i(van)

* high gain
tran 2p 12n 0 2p
write kick.raw v(kick) v(inp) v(inn) v(outp) v(outn) v(hg) v(vdd)

* The kick capacitors are taken out of the AC runs, because they would add
* 20 fF of bench load to each input.
alter ckp 1e-21
alter ckn 1e-21
ac dec 200 0.1G 10G
let iinp = i(vap)
let iinn = i(van)
write zin.raw v(inp) v(inn) iinp iinn

* low gain, same run
* After an ac analysis, ngspice starts a transient of coupled inductors from
* a wrong initial solution (inputs near 8 V), so the circuit is reset first,
* which also puts the kick capacitors back.
set appendwrite
reset
alter vhg dc=0
tran 2p 12n 0 2p
write kick.raw v(kick) v(inp) v(inn) v(outp) v(outn) v(hg) v(vdd)

alter ckp 1e-21
alter ckn 1e-21
ac dec 200 0.1G 10G
let iinp = i(vap)
let iinn = i(van)
write zin.raw v(inp) v(inn) iinp iinn
.endc
.end
