Thorn-wren off state under a strong input, enable low
*-------------------------------------------------------------------------------
* off_blocker.sp  off current and isolation with a 2.45 GHz tone at the input
*-------------------------------------------------------------------------------
* The reference is 50 uA that collapses as iref nears vdd and runs from its own
* supply, as in the off bench. The tone starts at full level at time zero, and
* the figures come from the last 20 ns, which hold 49 whole periods.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

.param cload = 150f

* tone level available from the source, in dBm
.param pin_dbm = -5
.param f0 = 2.45e9

* supplies
Vdd   vdd  0 {vdd}
Vref  vref 0 {vdd}

* reference with 50 mV of compliance below vdd
Biref vref iref i = 50u * tanh(max(v(vdd) - v(iref), 0) / 50m)

* floating 100 ohm source, EMF sqrt(8 * 100 ohm * P)
Vemf  emf inn dc 0 sin(0 {sqrt(0.8 * pwr(10, pin_dbm / 10))} {f0})
Rsrc  inp emf 100 noisy=0

* mode pin high through its source resistance
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

* enable pin low through its source resistance
Ven   ensrc 0 0
Ren   ensrc en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_lna
Xload outp outn 0 mixer_load c={cload}

.options method=gear reltol=1e-4
.control
save time v(inp) v(inn) v(outp) v(outn) i(vdd) i(vref)
tran 5p 120n 0 5p
let ivdd = -i(vdd)
let iref = -i(vref)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
write off_blocker.raw ivdd iref vin vout
.endc
.end
