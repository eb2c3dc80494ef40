*-------------------------------------------------------------------------------
* tw_mode.sp  enable and gain-range decode
*-------------------------------------------------------------------------------
* swb is hg and en, buffered, so RF kicked onto the switch gate returns to the
* local supply rather than the pin's wiring. When off, swb is low and the bank
* switch closes, which damps the idle tank.

.subckt tw_mode hg en swb pd vdd vss

* power-down, high when en is low
* Drives only the reference switch and its pull-down in tw_biasgen.
XMp0 pd en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn0 pd en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* range gate, NAND of hg and en
* Stacked NMOS twice the inverter's width, so the low edge is as fast.
XMpa hgb hg  vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMpb hgb en  vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMna hgb hg  nand vss sg13_lv_nmos w=1u l=0.13u ng=1
XMnb nand en vss  vss sg13_lv_nmos w=1u l=0.13u ng=1

* switch-gate driver
* Drives about 75 fF of switch gate with an edge under 100 ps
XMp2 swb hgb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMn2 swb hgb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* wire loads before layout
* 10 fF on each node for the block's own wiring, its pins included; the
* routes between blocks are the top level's
Cw_pd   pd   vss 10f
Cw_hgb  hgb  vss 10f
Cw_nand nand vss 10f
Cw_swb  swb  vss 10f

.ends tw_mode
