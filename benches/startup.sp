Thorn-wren bias start-up from a supply ramp
*-------------------------------------------------------------------------------
* startup.sp  vdd ramped from 0 V, reference current limited to vdd
*-------------------------------------------------------------------------------
* Every node starts at 0 V (uic). The reference is 50 uA that collapses as iref
* nears vdd, as a real mirror output would, so it cannot lift iref above the
* supply to kick the bias loop out of a dead state.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

.param cload = 150f
.param iref_dc = 50u

* supply ramp, 0 to vdd in 2 us
Vdd   vdd 0 pwl(0 0 2u {vdd})

* reference with 50 mV of compliance below vdd
Biref vdd iref i = iref_dc * tanh(max(v(vdd) - v(iref), 0) / 50m)

* floating 100 ohm source, idle
Vsrc  inp src 0
Rsrc  src inn 100 noisy=0

* mode pin tied high through 1 kohm
Rhg   vdd hg 1k

* enable tied high through 1 kohm
Ren   vdd en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_lna
Xload outp outn 0 mixer_load c={cload}

.options method=gear reltol=1e-4
.control
* M1's current leaves its source through Ls and the idle source, both
* outside the drawn core, so the probe survives extraction.
save v(vdd) i(vsrc) @r.xdut.xls.r1[i]
tran 1n 3u 0 2n uic
let id1 = @r.xdut.xls.r1[i] + i(vsrc)
write startup.raw v(vdd) id1
.endc
.end
