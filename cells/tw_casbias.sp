*-------------------------------------------------------------------------------
* tw_casbias.sp  cascode gate bias from icas
*-------------------------------------------------------------------------------
* vcas hangs 30 to 35 mV below vdd over the corners, with the 25 to 31 uA that
* the icas copy of tw_biasgen draws. It must stay within about 60 mV of vdd,
* because M3's Vgs is 0.66 V at ss -20 C and a lower gate would leave dp under
* 0.3 V at 1.08 V. Because vcas needs no current to exist, the loop through the
* M3 replica in tw_biasgen cannot rest at zero.
* When off (pd high), vcas is taken to vss, so the cascodes block the current
* that a strong input rectifies through M1 and M2 with vcas at vdd.

.subckt tw_casbias icas vcas pd vdd vss

* header, opens Rc's path when off so the pull-down draws no current
* 16 um adds only 4 to 5 mV to the drop.
XMh  head pd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* drop of icas (about 28 uA at tt) from vdd
XRc  head vcas vss rppd w=1u l=3.6u

* isolation from the copy's drain
XRf  vcas icas vss rppd w=1u l=7.5u

* vcas pull-down, off state
* Cdec keeps vcas an AC ground, so a minimum device only has to hold DC.
XMv  vcas pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* decoupling, 30 ohm at 2.45 GHz
XCdec vcas vss cap_cmim w=38u l=38u

.ends tw_casbias
