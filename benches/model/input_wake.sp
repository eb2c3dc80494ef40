Thorn-wren model block: input stage waking up
*-------------------------------------------------------------------------------
* input_wake.sp  input-stage bias current after the enable edge
*-------------------------------------------------------------------------------
* The input block with its outputs held at vdd, a 100 ohm source and no
* signal. The enable edge is that of the wake testbench.
.include header.spice
.include cells.spice
.include blocks.spice

* supply, and the wake testbench's collapsing reference
Vdd   vdd 0 {vdd}
Biref vdd iref i = 50u * tanh(max(v(vdd) - v(iref), 0) / 50m)

* floating source, no signal
Rs    inp inn 100 noisy=0

* outputs held at vdd
Vop   outp vdd 0
Von   outn vdd 0

* mode pin high, enable stepped with a 100 ps edge 10 ns into the run
Rhg   vdd hg 1k
Ven   ensrc 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Ren   ensrc en 1k

Xdut  inp inn outp outn hg en iref vdd 0 tw_input

.options method=gear reltol=1e-4
.control
save v(en) i(vop) i(von) i(vdd)
tran 100p 410n
let idrain = -(i(vop) + i(von)) / 2
let isupply = -i(vdd)
write input_wake.raw v(en) idrain isupply
.endc
.end
