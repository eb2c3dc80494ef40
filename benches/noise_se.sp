Thorn-wren single-ended input, noise figure from 50 ohm, high gain
*-------------------------------------------------------------------------------
* noise_se.sp  noise figure at 2.45 GHz from a 50 ohm source
*-------------------------------------------------------------------------------
* The source is noiseless, so all of inoise is the pad's, the balun's and the
* amplifier's, and the figure refers to a 290 K source at any temperature.
.include cells/tw_core.sp
.include cells/tw_lna.sp
.include cells/tw_balun.sp
.include cells/tw_lna_se.sp
.include benches/mixer_load.sp
.include benches/pad.sp

.param cload = 150f
.param iref_dc = 50u

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}

* 50 ohm source into the pad
Vemf  emf 0 dc 0 ac 1
Rs    emf rfin 50 noisy=0
Xpad  rfin vdd 0 rf_pad

* mode pin high
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

Xdut  rfin outp outn hg en iref vdd 0 tw_lna_se
Xload outp outn 0 mixer_load c={cload}

.control
noise v(outp,outn) vemf lin 21 2.35G 2.55G
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
