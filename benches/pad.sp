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
