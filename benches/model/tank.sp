Thorn-wren model block: tank with Ld and the mixer load
*-------------------------------------------------------------------------------
* tank.sp  output admittance of the load in each range
*-------------------------------------------------------------------------------
* tw_tank, tw_mode and Ld, cut from the top level, with the mixer load on the
* same nets. The model subtracts the load, which the testbench supplies.
.include header.spice
.include cells.spice
.include blocks.spice

.param cload = 150f

* supply and mode pin
Vdd   vdd 0 {vdd}
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

* outputs driven differentially about vdd
Vop   outp vdd dc 0 ac 0.5
Von   outn vdd dc 0 ac -0.5

Xdut  outp outn hg en vdd 0 tw_load
Xload outp outn 0 mixer_load c={cload}

.control
ac lin 46 2.0G 2.9G
let vout = v(outp) - v(outn)
let iout = -(i(vop) - i(von))
write tank_hg.raw vout iout

alter vhg dc=0
ac lin 46 2.0G 2.9G
let vout = v(outp) - v(outn)
let iout = -(i(vop) - i(von))
write tank_lg.raw vout iout
.endc
.end
