*-------------------------------------------------------------------------------
* tw_lna.sp  Thorn-wren 2.4 GHz LNA, top level
*-------------------------------------------------------------------------------
* hg high selects the high-gain range. The four inductors are lumped models and
* sit here only, so every block below can be drawn without ideal elements.

.subckt tw_lna inp inn outp outn hg iref vdd vss

* signal path
Xcore  inp inn gp gn outp outn vcas vss   tw_core
Xtank  outp outn swb vdd vss              tw_tank

* bias and mode
Xbias  iref gp gn icas vcas vdd vss       tw_biasgen
Xcasb  icas vcas vdd vss                  tw_casbias
Xmode  hg swb vdd vss                     tw_mode

* inductors, Q of 10
* Ls resonates the source node and Ld the output node at 2.45 GHz, Ld with
* the extracted core's drain capacitance and 150 fF of mixer load
XLs_p  inp  vss   tw_ind l=14.5n
XLs_n  inn  vss   tw_ind l=14.5n
XLd_p  vdd  outp  tw_ind l=15.1n
XLd_n  vdd  outn  tw_ind l=15.1n

.ends tw_lna
