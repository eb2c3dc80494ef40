*-------------------------------------------------------------------------------
* tw_mode.sp  gain-range pin buffer
*-------------------------------------------------------------------------------
* Two inverters, so swb follows hg and RF kicked onto the switch gate returns to
* the local supply rather than the pin's wiring.

.subckt tw_mode hg swb vdd vss

* first inverter
XMp1 hgb hg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn1 hgb hg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* switch-gate driver
* Drives about 75 fF of switch gate with an edge under 100 ps
XMp2 swb hgb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMn2 swb hgb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends tw_mode
