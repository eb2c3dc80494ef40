Thorn-wren noise figure, high gain
*-------------------------------------------------------------------------------
* noise.sp  noise figure at 2.45 GHz, high gain
*-------------------------------------------------------------------------------
* The source halves are noiseless, so all of inoise is the amplifier's and the
* noise figure refers to a 290 K source at any circuit temperature.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include benches/mixer_load.sp

.param cload = 150f
.param iref_dc = 50u

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* floating 100 ohm source
Vemf  emfp emfn dc 0 ac 1
Rsp   emfp inp 50 noisy=0
Rsn   emfn inn 50 noisy=0

* mode pin high
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_lna
Xload outp outn 0 mixer_load c={cload}

.control
noise v(outp,outn) vemf lin 21 2.35G 2.55G
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
