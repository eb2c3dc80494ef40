Thorn-wren function, low gain to high gain through the mode pin
*-------------------------------------------------------------------------------
* tran.sp  -40 dBm tone, mode pin stepped 0 to 1 at 40 ns
*-------------------------------------------------------------------------------
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

.param cload = 150f
.param iref_dc = 50u

.param f0 = 2.45e9
* EMF of -40 dBm available from 100 ohm, sqrt(8 * 100 ohm * 100 nW)
.param emf = 8.944m

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* floating 100 ohm source
Vemf  emfp emfn dc 0 sin(0 {emf} {f0})
Rsp   emfp inp 50 noisy=0
Rsn   emfn inn 50 noisy=0

* mode pin, 200 ps edge through 1 kohm
Vhg   hgsrc 0 pulse(0 {vdd} 40n 200p 200p 1 2)
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_lna
Xload outp outn 0 mixer_load c={cload}

.options method=gear reltol=1e-4
.control
save v(emfp) v(emfn) v(inp) v(inn) v(outp) v(outn) v(hg)
tran 10p 80n 0 10p
let emf = v(emfp) - v(emfn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let hg = v(hg)
let vcm = (v(outp) + v(outn)) / 2
write tran.raw emf vin vout hg vcm
.endc
.end
