*-------------------------------------------------------------------------------
* tw_tank.sp  tank loading and switched low-gain bank
*-------------------------------------------------------------------------------

.subckt tw_tank outp outn swb vdd vss

* tank loading
* Sets RL,HG near 870 ohm per side with Ld's own loss (2.9 kohm) and the off
* bank (about 6 kohm). Returned to vdd so that it damps common mode as well.
XRq_p outp vdd vss rppd w=1u l=5.8u
XRq_n outn vdd vss rppd w=1u l=5.8u

* low-gain bank
* Rlg/2 + Ron/2 of 370 ohm per side gives RL,LG = RL,HG / 3.2, a 10 dB step.
XRlg_p outp bankp vss rppd w=2u l=2.4u
XRlg_n outn bankn vss rppd w=2u l=2.4u

* bank switch at the virtual ground
* Ron*W is 2.8 kohm*um at ss 85 C and 1.08 V, so 48 um gives 59 ohm, under
* 10 % of the 740 ohm bank. On when swb is low.
XMsw bankp swb bankn vdd sg13_lv_pmos w=48u l=0.13u ng=24

.ends tw_tank
