*-------------------------------------------------------------------------------
* tw_inpair.sp  capacitor cross-coupled common-gate input pair
*-------------------------------------------------------------------------------

.subckt tw_inpair sp sn gp gn dp dn vss

* input pair
* ID1 1.5 mA in 60 um at L 0.26 um: gm/ID near 10, Zin 40 ohm at tt with A of 0.82.
* The channel is twice the minimum because the kit's length draw (2 nm a device,
* not scaled by area) set most of the halves' gain imbalance at 0.13 um.
* 2 um fingers, the unit that Mb in tw_biasgen repeats, so the mirror is 1:30.
XM1 dp gp sp vss sg13_lv_nmos w=60u l=0.26u ng=30
XM2 dn gn sn vss sg13_lv_nmos w=60u l=0.26u ng=30

* cross-coupling, top plate on the gate
* 1.55 pF against about 0.1 pF of Cgs, so A comes to about 0.82
XC1 gn sp cap_cmim w=32u l=32u
XC2 gp sn cap_cmim w=32u l=32u

.ends tw_inpair
