Thorn-wren drawn core, per-side input resistance
*-------------------------------------------------------------------------------
* core.sp  input resistance of the drawn core at 2.45 GHz
*-------------------------------------------------------------------------------
.include cells/tw_core.sp
.include cells/tw_biasgen.sp
.include cells/tw_casbias.sp
.include cells/tw_ind.sp

.param iref_dc = 50u

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* core with its bias, as in tw_lna
Xcore  sp sn gp gn outp outn vcas 0      tw_core
Xbias  iref gp gn icas vcas 0 vdd 0      tw_biasgen
Xcasb  icas vcas 0 vdd 0                 tw_casbias
XLs_p  sp 0  tw_ind l=14.5n
XLs_n  sn 0  tw_ind l=14.5n

* outputs held at vdd, where the tank holds them, and at AC ground
Vout_p outp 0 {vdd}
Vout_n outn 0 {vdd}

* differential test current into the sources
Itest_p 0 sp dc 0 ac 1
Itest_n 0 sn dc 0 ac 1 180

.control
op
let id1_ma = -i(vout_p) * 1e3
echo "id1_ma = $&id1_ma"

* test currents of 1 A, so the source voltage reads as impedance
ac lin 31 2.3G 2.6G
let zin_p = real(v(sp))
let zin_n = real(-v(sn))
meas ac zin_p_ohm find zin_p at=2.45e9
meas ac zin_n_ohm find zin_n at=2.45e9
echo "zin_ohm = $&zin_p_ohm"
echo "zin_ohm = $&zin_n_ohm"
.endc
.end
