Thorn-wren wake-up, enable stepped with a tone at the input
*-------------------------------------------------------------------------------
* wake.sp  -40 dBm tone, enable stepped 0 to 1 beside an always-on amplifier
*-------------------------------------------------------------------------------
* The always-on amplifier gives the settled gain, so a bias that never starts
* reads as the whole run. Each amplifier has its own source, reference and
* load, and the reference currents collapse as iref nears vdd, as in the
* start-up bench, so the one that is off draws nothing from its own.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

.param cload = 150f

.param f0 = 2.45e9
* EMF of -40 dBm available from 100 ohm, sqrt(8 * 100 ohm * 100 nW)
.param emf = 8.944m

* supply
Vdd      vdd 0 {vdd}

* mode pins high through their source resistance
Vhg      hgsrc 0 {vdd}
Rhg      hgsrc hg 1k
Rhg_on   hgsrc on_hg 1k

* enable, 100 ps edge through 1 kohm, 10 ns into the off state
Ven      ensrc 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Ren      ensrc en 1k

* always-on enable
Ven_on   on_ensrc 0 {vdd}
Ren_on   on_ensrc on_en 1k

* amplifier under test
Biref    vdd iref i = 50u * tanh(max(v(vdd) - v(iref), 0) / 50m)
Vemf     emfp emfn dc 0 sin(0 {emf} {f0})
Rsp      emfp inp 50 noisy=0
Rsn      emfn inn 50 noisy=0
Xdut     inp inn outp outn hg en iref vdd 0 tw_lna
Xload    outp outn 0 mixer_load c={cload}

* always-on amplifier
Biref_on vdd on_iref i = 50u * tanh(max(v(vdd) - v(on_iref), 0) / 50m)
Vemf_on  on_emfp on_emfn dc 0 sin(0 {emf} {f0})
Rsp_on   on_emfp on_inp 50 noisy=0
Rsn_on   on_emfn on_inn 50 noisy=0
Xon      on_inp on_inn on_outp on_outn on_hg on_en on_iref vdd 0 tw_lna
Xload_on on_outp on_outn 0 mixer_load c={cload}

.options method=gear reltol=1e-4
.control
* 20 ps steps damp both tanks alike, so the gain difference, and with it the
* wake-up, reads within one period of a 10 ps run in two thirds of the time.
* The run ends 1100 ns after the edge, past the row's limit, so that a bias
* that never starts fails.
save v(en) v(emfp) v(emfn) v(outp) v(outn) v(on_emfp) v(on_emfn) v(on_outp) v(on_outn)
tran 20p 1110n
let emf = v(emfp) - v(emfn)
let vout = v(outp) - v(outn)
let on_emf = v(on_emfp) - v(on_emfn)
let on_vout = v(on_outp) - v(on_outn)
write wake.raw v(en) emf vout on_emf on_vout
.endc
.end
