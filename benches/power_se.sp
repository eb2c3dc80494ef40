Thorn-wren single-ended input, supply power and bias currents
*-------------------------------------------------------------------------------
* power_se.sp  supply power, ID1 and ID2, high gain, no input
*-------------------------------------------------------------------------------
* The lattice's inductors sit behind DC blocks, so each input pair device's
* current leaves through its half of Ls alone, where it is probed.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include cells/tw_balun.sp
.include cells/tw_lna_se.sp
.include benches/mixer_load.sp
.include benches/pad.sp

.param cload = 150f
.param iref_dc = 50u

* supply and reference
Vdd  vdd 0 {vdd}
Iref vdd iref {iref_dc}

* 50 ohm source, idle, into the pad
Rs   rfin 0 50 noisy=0
Xpad rfin vdd 0 rf_pad

* mode pin high through its source resistance
Vhg  hgsrc 0 {vdd}
Rhg  hgsrc hg 1k

* enable pin high through its source resistance
Ven  ensrc 0 {vdd}
Ren  ensrc en 1k

Xdut  rfin outp outn hg en iref vdd 0 tw_lna_se
Xload outp outn 0 mixer_load c={cload}

.options method=gear reltol=1e-4
.control
save time v(vdd) v(iref) i(vdd) @r.xdut.xlna.xls.r1[i] @r.xdut.xlna.xls.r2[i]
tran 50p 100n
let ivdd = -i(vdd)
let viref = v(iref)
let id1 = @r.xdut.xlna.xls.r1[i]
let id2 = @r.xdut.xlna.xls.r2[i]
write power.raw v(vdd) ivdd id1 id2 viref
.endc
.end
