*-------------------------------------------------------------------------------
* tw_mode.sp  enable and gain-range decode
*-------------------------------------------------------------------------------
* swb is hg and en, buffered, so RF kicked onto the switch gate returns to the
* local supply rather than the pin's wiring. When off, swb is low and the bank
* switch closes, which damps the idle tank.

.subckt tw_mode hg en swb pd vdd vss

* power-down, high when en is low
* Drives the gates of every power-down device in tw_biasgen and tw_casbias.
XMp0 pd en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn0 pd en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* range gate, NAND of hg and en
* Stacked NMOS as wide as the PMOS, so the low edge is as fast. Both are four
* times their first size, so hgb drives the larger driver below at the same
* fan-out.
XMpa hgb hg  vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMpb hgb en  vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMna hgb hg  nand vss sg13_lv_nmos w=4u l=0.13u ng=2
XMnb nand en vss  vss sg13_lv_nmos w=4u l=0.13u ng=2

* switch-gate driver
* Drives about 75 fF of switch gate with an edge under 100 ps. At its first
* size (4u and 2u) the edge was 146 ps at tt and 224 ps at ss_hot, so the
* driver and the NAND were made four times wider.
XMp2 swb hgb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMn2 swb hgb vss vss sg13_lv_nmos w=8u l=0.13u ng=8

.ends tw_mode
