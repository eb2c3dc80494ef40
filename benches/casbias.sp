Thorn-wren cascode bias, drop of vcas below vdd
*-------------------------------------------------------------------------------
* casbias.sp  vcas drop with the icas current drawn in use
*-------------------------------------------------------------------------------
.include cells/tw_casbias.sp

.param icas_dc = 28u

* supply and the icas copy's sink, 28 uA as tw_biasgen draws it at tt
Vdd   vdd 0 {vdd}
Icas  icas 0 {icas_dc}

* enable high
Vpd   pd 0 0

Xcasb icas vcas pd vdd 0 tw_casbias

.control
op
let drop_mv = (v(vdd) - v(vcas)) * 1e3
echo "drop_mv = $&drop_mv"
.endc
.end
