*-------------------------------------------------------------------------------
* tw_tank.sp  tank loading and switched low-gain bank
*-------------------------------------------------------------------------------

.subckt tw_tank outp outn swb vdd vss

* tank loading
* Sets RL,HG near 640 ohm per side at tt and 675 ohm at ff_cold and ss_cold,
* with Ld's own loss and the off bank. The tank Q stays near 3 at 2.64 GHz,
* where 120 fF of mixer load with Ld 5 % low puts the peak, so flatness holds
* over the load and inductor tolerance. Returned to vdd to damp common mode too.
XRq_p outp vdd vss rppd w=1u l=4.0u
XRq_n outn vdd vss rppd w=1u l=4.0u

* low-gain bank
* Rlg/2 + Ron/2 of about 265 ohm per side gives RL,LG = RL,HG / 3.4, a 10.5 dB
* step at tt, centred in its 8.5 to 11.5 dB window over the load and Ld ranges.
XRlg_p outp bankp vss rppd w=2u l=1.66u
XRlg_n outn bankn vss rppd w=2u l=1.66u

* bank switch at the virtual ground
* Ron*W is 2.8 kohm*um at ss 85 C and 1.08 V, so 56 um gives 50 ohm, under
* 10 % of the 530 ohm bank. On when swb is low.
XMsw bankp swb bankn vdd sg13_lv_pmos w=56u l=0.13u ng=28

.ends tw_tank
