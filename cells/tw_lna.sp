*-------------------------------------------------------------------------------
* tw_lna.sp  Thorn-wren 2.4 GHz LNA, top level
*-------------------------------------------------------------------------------
* en high turns the amplifier on, and hg high selects the high-gain range. The
* four inductors are lumped models and sit here only, so every block below can
* be drawn without ideal elements. ldtol scales Ld for the tolerance rows and
* is exactly 1 in use.

.subckt tw_lna inp inn outp outn hg en iref vdd vss ldtol=1

* signal path
Xcore  inp inn gp gn outp outn vcas vss   tw_core
Xtank  outp outn swb vdd vss              tw_tank

* bias and mode
Xbias  iref gp gn icas vcas pd vdd vss    tw_biasgen
Xcasb  icas vcas pd vdd vss               tw_casbias
Xmode  hg en swb pd vdd vss              tw_mode

* inductors, Q of 10
* Ls resonates the source node and Ld the output node at 2.45 GHz, Ld with
* the extracted core's drain capacitance, the wire loads and 150 fF of mixer
* load. Ls is one centre-tapped pair with k of 0.7, so the inputs' common mode
* sees about 2.6 nH while the differential figures are a pair of 14.5 nH's.
XLs    inp  inn  vss  tw_indc l=14.5n k=0.7
XLd_p  vdd  outp  tw_ind l={13.6n*ldtol}
XLd_n  vdd  outn  tw_ind l={13.6n*ldtol}

* routes between blocks
* This level is never drawn, so its wires stay estimates for good: 10 fF a
* route between the blocks, the inductors and the pins.
Cw_inp   inp  vss 10f
Cw_inn   inn  vss 10f
Cw_outp  outp vss 10f
Cw_outn  outn vss 10f
Cw_gp    gp   vss 10f
Cw_gn    gn   vss 10f
Cw_vcas  vcas vss 10f
Cw_icas  icas vss 10f
Cw_swb   swb  vss 10f
Cw_pd    pd   vss 10f

.ends tw_lna
