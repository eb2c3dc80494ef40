Thorn-wren supply power, high gain, no input
*-------------------------------------------------------------------------------
* power.sp  supply power and bias current, high gain
*-------------------------------------------------------------------------------
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

.param cload = 150f
.param iref_dc = 50u

* supply and reference
Vdd  vdd 0 {vdd}
Iref vdd iref {iref_dc}

* source, 100 ohm differential, floating, noiseless and idle
Vsrc inp src 0
Rsrc src inn 100 noisy=0

* mode pin high through its source resistance
Vhg  hgsrc 0 {vdd}
Rhg  hgsrc hg 1k

* enable pin high through its source resistance
Ven  ensrc 0 {vdd}
Ren  ensrc en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_lna
Xload outp outn 0 mixer_load c={cload}

.options method=gear reltol=1e-4
.control
* M1's current leaves its source through Ls and the idle source, both
* outside the drawn core, so the probe survives extraction.
save time v(vdd) v(iref) i(vdd) i(vsrc) @r.xdut.xls.r1[i]
tran 50p 100n
let ivdd = -i(vdd)
let id1 = @r.xdut.xls.r1[i] + i(vsrc)
let viref = v(iref)
write power.raw v(vdd) ivdd id1 viref
.endc
.end
