Thorn-wren input compression, low gain
*-------------------------------------------------------------------------------
* p1db.sp  2.45 GHz amplitude staircase, -30 to +6 dBm
*-------------------------------------------------------------------------------
* Steps of 5 dB to -5 dBm, then of 1 dB. Each step holds 48 periods (19.59 ns),
* and the gate bias, which follows the rectified signal over about 20 ns, still
* drifts at its end, so the figure depends on the rate at which the drive rises
* near the 1 dB point. Shorter steps, or a time step above 6 ps, moved the
* figure by 0.1 to 0.3 dB.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

.param cload = 150f
.param iref_dc = 50u

.param f0 = 2.45e9
.param tstep = {48/f0}
.param pstart = -30
.param pknee = -10
* EMF of 0 dBm available from 100 ohm
.param emf0 = 0.894427

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* floating 100 ohm source, stepped amplitude
Bemf  emfp emfn v = emf0 * pow(10, min(pstart + 5 * floor(time / tstep), pknee + floor(time / tstep)) / 20) * sin(2 * pi * f0 * time)
Rsp   emfp sp 50 noisy=0
Rsn   emfn inn 50 noisy=0
Vip   sp inp 0

* mode pin low through 1 kohm
Vhg   hgsrc 0 0
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_lna
Xload outp outn 0 mixer_load c={cload}

.options method=gear reltol=1e-4 klu
.control
* M1's current leaves its source through Ls (its mean) and the source
* (the signal), so both are probed outside the drawn core.
save v(emfp) v(emfn) v(inp) v(inn) v(outp) v(outn) i(vip) @r.xdut.xls.r1[i]
tran 6p 333.06n 0 6p
let emf = v(emfp) - v(emfn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let isig = i(vip)
let ibias = @r.xdut.xls.r1[i] - i(vip)
write p1db.raw emf vin vout ibias isig
.endc
.end
