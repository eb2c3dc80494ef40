Thorn-wren bias generator, icas copy current
*-------------------------------------------------------------------------------
* biasgen.sp  icas current from a 50 uA reference, vcas held near vdd
*-------------------------------------------------------------------------------
.include cells/tw_biasgen.sp

.param iref_dc = 50u

* supply, reference and enable
Vdd   vdd 0 {vdd}
Iref  vdd iref {iref_dc}
Vpd   pd 0 0

* vcas and the icas node held where tw_casbias holds them in use
Vcas  vcas 0 {vdd - 0.03}
Vicas icas 0 {vdd - 0.08}

Xbias iref gp gn icas vcas pd vdd 0 tw_biasgen

.control
op
let icas_ua = -i(vicas) * 1e6
echo "icas_ua = $&icas_ua"
.endc
.end
