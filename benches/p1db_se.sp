Thorn-wren single-ended input, compression, low gain
*-------------------------------------------------------------------------------
* p1db_se.sp  2.45 GHz amplitude staircase from 50 ohm, -20 dBm up
*-------------------------------------------------------------------------------
* The differential bench's step length and settling. Steps of 5 dB from
* -20 dBm, then of 1 dB from -5 to +6 dBm, because the balun's loss puts the
* 1 dB point about 1 dB above the differential input's. rfin carries the pad
* cell less its secondary protection's antenna diodes (benches/pad.sp).
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include cells/tw_balun.sp
.include cells/tw_lna_se.sp
.include benches/mixer_load.sp
.include benches/pad.sp

.param cload = 150f
.param iref_dc = 50u

.param f0 = 2.45e9
.param tstep = {48/f0}
.param pstart = -20
.param pknee = -8
* EMF of 0 dBm available from 50 ohm
.param emf0 = 0.632456

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* 50 ohm source, stepped amplitude, into the pad
Bemf  emf 0 v = emf0 * pow(10, min(pstart + 5 * floor(time / tstep), pknee + floor(time / tstep)) / 20) * sin(2 * pi * f0 * time)
Rs    emf rfin 50 noisy=0
Xpad  rfin vdd 0 rf_pad_tran

* mode pin low through 1 kohm
Vhg   hgsrc 0 0
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  rfin outp outn hg en iref vdd 0 tw_lna_se
Xload outp outn 0 mixer_load c={cload}

.options method=gear reltol=1e-4 klu
.control
* M1's bias leaves through its half of Ls alone, because the lattice holds no
* DC path. The signal current leaves mostly through the lattice, so the
* peak figure printed beside P1dB reads only the part in Ls.
save v(emf) v(outp) v(outn) @r.xdut.xlna.xls.r1[i]
tran 6p 293.9n 0 6p
let emf = v(emf)
let vout = v(outp) - v(outn)
let ibias = @r.xdut.xlna.xls.r1[i]
let isig = @r.xdut.xlna.xls.r1[i]
write p1db.raw emf vout ibias isig
.endc
.end
