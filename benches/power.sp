Thorn-wren supply power, high gain, no input
*-------------------------------------------------------------------------------
* power.sp  supply power and bias current, high gain
*-------------------------------------------------------------------------------
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

* supply and reference
Vdd  vdd 0 {vdd}
Iref vdd iref 50u

* source, 100 ohm differential, floating, noiseless and idle
Rsrc inp inn 100 noisy=0

* mode pin high through its source resistance
Vhg  hgsrc 0 {vdd}
Rhg  hgsrc hg 1k

Xdut  inp inn outp outn hg iref vdd 0 tw_lna
Xload outp outn 0 mixer_load

.options method=gear reltol=1e-4
.control
save time v(vdd) i(vdd) @n.xdut.xcore.xpair.xm1.nsg13_lv_nmos[ids]
tran 50p 100n
let ivdd = -i(vdd)
let id1 = @n.xdut.xcore.xpair.xm1.nsg13_lv_nmos[ids]
write power.raw v(vdd) ivdd id1
.endc
.end
