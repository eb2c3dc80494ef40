*-------------------------------------------------------------------------------
* tw_biasgen.sp  input-pair bias mirror with cascode replica
*-------------------------------------------------------------------------------

.subckt tw_biasgen iref gp gn icas vcas vdd vss

* mirror, 1:30 to M1 and M2
* Mb is one 2 um finger of M1. The replica of M3 (one thirtieth of it) holds
* Mb's drain where M1's drain sits, and Mb's gate is taken from the top so the
* stack is a diode as a whole.
XM3r iref vcas x   vss sg13_lv_nmos w=4u l=0.13u ng=2
XMb  x    iref sb  vss sg13_lv_nmos w=2u l=0.26u ng=1

* source degeneration, 30 times the series loss of Ls
XRsb sb vss vss rppd w=1u l=2.35u

* icas copy
* Gate on iref, so icas flows even before vcas is up.
XMc  icas iref sc  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRsc sc vss vss rppd w=1u l=2.35u

* gate feeds, 10 kohm to keep A and the noise figure up
XRb_p iref gp vss rppd w=0.5u l=19u
XRb_n iref gn vss rppd w=0.5u l=19u

* decoupling, 30 ohm at 2.45 GHz
XCdec iref vss cap_cmim w=38u l=38u

.ends tw_biasgen
