Thorn-wren off current, enable low, reference left running
*-------------------------------------------------------------------------------
* off.sp  supply and reference current with the enable pin low
*-------------------------------------------------------------------------------
* The reference is 50 uA that collapses as iref nears vdd, as in the start-up
* bench, so a pin that rises to vdd draws nothing from it. It runs from its own
* supply at vdd, so that the amplifier's supply current and the reference's
* current are read apart.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

.param cload = 150f

* supplies
Vdd   vdd  0 {vdd}
Vref  vref 0 {vdd}

* reference with 50 mV of compliance below vdd
Biref vref iref i = 50u * tanh(max(v(vdd) - v(iref), 0) / 50m)

* floating 100 ohm source, idle
Vsrc  inp src 0
Rsrc  src inn 100 noisy=0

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
* The figure comes from the transient's last part, because a failed operating
* point would continue silently as a transient one.
save time v(vdd) i(vdd) i(vref)
tran 1n 2u
let ivdd = -i(vdd)
let iref = -i(vref)
write off.raw v(vdd) ivdd iref
.endc
.end
