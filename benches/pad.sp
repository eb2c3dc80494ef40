*-------------------------------------------------------------------------------
* pad.sp  the kit's analog pad cell on a 3.3 V pad ring
*-------------------------------------------------------------------------------
* The ring has supplies of its own, so the amplifier's supply current is read
* apart. The cell's core supply ports reach nothing inside it. padres, the
* protected side, is left to the cell's own devices.
* The cell's resistors put their body on sub!, which ngspice takes as a local
* node of each clamp unless it is global, and which then floats.

.global sub!

.subckt rf_pad pad vdd vss
Vsub  sub!  vss 0
Vio   iovdd vss 3.3
Xpad  vss vdd vss iovdd pad padres sg13g2_IOPadAnalog
.ends rf_pad

* The same cell for the large-signal staircase. ngspice cannot run the kit's
* dantenna diode model through it: with the secondary protection's diodes a
* 0 dBm tone stalls the transient at its first peak, and with the primary
* DCN and DCP diodes it stops at 98 ns with "timestep too small" at a
* diode's internal node. The clamps and the protection resistor are kept,
* and the diodes are replaced by their admittance at 2.45 GHz, so that the
* whole presents the full cell's 174 fF with 1.50 kohm in parallel at tt
* (an ac run of both): the kept devices give 150 fF with 13.9 kohm.
.subckt rf_pad_tran pad vdd vss
Vsub  sub!  vss 0
Vio   iovdd vss 3.3
Xnclamp   vss iovdd pad     sg13g2_Clamp_N20N0D
Xpclamp   vss iovdd pad     sg13g2_Clamp_P20N0D
XR        pad padres sub!   rppd l=2.0u w=1.0u
Cdiodes   pad vss 23.8f
Rdiodes   pad vss 1.684k
.ends rf_pad_tran
