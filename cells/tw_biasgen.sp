*-------------------------------------------------------------------------------
* tw_biasgen.sp  input-pair bias mirror with cascode replica
*-------------------------------------------------------------------------------

.subckt tw_biasgen iref gp gn icas vcas pd vdd vss

* reference switch
* A PMOS, because the pin sits 0.6 to 0.8 V up, where an NMOS gate at vdd
* would leave too little overdrive at ss 1.08 V. Off, it lets the pin rise to
* vdd, so a reference left running delivers nothing.
XMen bias pd iref vdd sg13_lv_pmos w=4u l=0.13u ng=2

* reference node pull-down
* Off, it takes the mirror, the icas copy and, through Rb, both gates to vss.
XMoff bias  pd vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* mirror, 1:30 to M1 and M2
* Mb is nine of M1's 2 um fingers in three strings of three, so its W/L is one
* finger's while its threshold and length draws average over nine (one finger
* alone gave ID1 a mismatch sigma near 4 %). Each finger is an instance of its
* own, so each draws its own mismatch. The replica of M3 (one thirtieth of it)
* holds Mb's drain where M1's drain sits, and Mb's gate is taken from the top
* so the stack is a diode as a whole.
XM3r  bias vcas x    vss sg13_lv_nmos w=4u l=0.13u ng=2
XMb1a x    bias b1a  vss sg13_lv_nmos w=2u l=0.26u ng=1
XMb1b b1a  bias b1b  vss sg13_lv_nmos w=2u l=0.26u ng=1
XMb1c b1b  bias sb   vss sg13_lv_nmos w=2u l=0.26u ng=1
XMb2a x    bias b2a  vss sg13_lv_nmos w=2u l=0.26u ng=1
XMb2b b2a  bias b2b  vss sg13_lv_nmos w=2u l=0.26u ng=1
XMb2c b2b  bias sb   vss sg13_lv_nmos w=2u l=0.26u ng=1
XMb3a x    bias b3a  vss sg13_lv_nmos w=2u l=0.26u ng=1
XMb3b b3a  bias b3b  vss sg13_lv_nmos w=2u l=0.26u ng=1
XMb3c b3b  bias sb   vss sg13_lv_nmos w=2u l=0.26u ng=1

* source degeneration, 545 ohm
* Less than 30 times the series loss of Ls (674 ohm), because the strings
* carry less current than one finger at the same gate voltage. Their upper
* fingers' sources sit up to 0.1 V above sb, and the top finger holds only
* part of the drain voltage. At 674 ohm, ID1 was 4 to 5 % high at tt and
* ff_cold.
XRsb sb vss vss rppd w=1u l=1.85u

* icas copy
* Gate on the reference node, so icas flows even before vcas is up.
XMc  icas bias sc  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRsc sc vss vss rppd w=1u l=2.35u

* gate feeds, 10 kohm to keep A and the noise figure up
XRb_p bias gp vss rppd w=0.5u l=19u
XRb_n bias gn vss rppd w=0.5u l=19u

* gate clamps, off state
* Off, C1 and C2 would swing each gate against the other side's source, so M1
* and M2 would rectify a strong input. At 0 dBm and tt, 8 um clamps left 74 uA
* and 16 um 31 uA, 24 um 12 uA. On, they lower A from 0.785 to 0.776.
XMcp gp pd vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMcn gn pd vss vss sg13_lv_nmos w=24u l=0.13u ng=8

* decoupling, 30 ohm at 2.45 GHz
XCdec bias vss cap_cmim w=38u l=38u

.ends tw_biasgen
