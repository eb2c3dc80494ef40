*-------------------------------------------------------------------------------
* tw_inpair.sp  capacitor cross-coupled common-gate input pair
*-------------------------------------------------------------------------------

.subckt tw_inpair sp sn gp gn dp dn vss

* input pair
* ID1 1.5 mA in 45 um is 33 uA/um (nmos tt, L 0.13 um): gm/ID 8.5, gm 12.7 mS,
* fT 32 GHz, Cgs 0.87 fF/um. With A near 0.88 and gmb, Zin is about 40 ohm.
* 1.5 um fingers so that Mb, one finger, mirrors 1:30.
XM1 dp gp sp vss sg13_lv_nmos w=45u l=0.13u ng=30
XM2 dn gn sn vss sg13_lv_nmos w=45u l=0.13u ng=30

* cross-coupling, top plate on the gate
* Cgs is 39 fF, so 1.2 pF is 30 Cgs and A comes to about 0.88
XC1 gn sp cap_cmim w=28u l=28u
XC2 gp sn cap_cmim w=28u l=28u

.ends tw_inpair
