*-------------------------------------------------------------------------------
* tw_casbias.sp  cascode gate bias from icas
*-------------------------------------------------------------------------------
* vcas hangs 25 to 30 mV below vdd over the corners, with the 25 to 31 uA that
* the icas copy of tw_biasgen draws. It must stay within about 60 mV of vdd,
* because M3's Vgs is 0.66 V at ss -20 C and a lower gate would leave dp under
* 0.3 V at 1.08 V. Because vcas needs no current to exist, the loop through the
* M3 replica in tw_biasgen cannot rest at zero.
* It needs no power-down device: with the icas copy off, Rc holds vcas at vdd
* and no current flows.

.subckt tw_casbias icas vcas vdd vss

* drop of icas (about 28 uA at tt) from vdd
XRc vdd vcas vss rppd w=1u l=3.6u

* isolation from the copy's drain
XRf vcas icas vss rppd w=1u l=7.5u

* decoupling, 30 ohm at 2.45 GHz
XCdec vcas vss cap_cmim w=38u l=38u

.ends tw_casbias
