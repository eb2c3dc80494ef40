Thorn-wren model block: cascode and tank driven by a current at dp
*-------------------------------------------------------------------------------
* output.sp  output-side compression, high gain
*-------------------------------------------------------------------------------
* tw_cascode with the tank, Ld, the mixer load and the cascode bias. Each dp
* node draws the input pair's bias current plus a stepped 2.45 GHz tone, so
* the compression comes from the output swing alone.
.include header.spice
.include cells.spice
.include blocks.spice
.include output_drive.spice

.param cload = 150f

.param f0 = 2.45e9
.param tstep = {48/f0}

* supply, reference and mode pin
Vdd   vdd 0 {vdd}
Iref  vdd iref 50u
Vhg   hgsrc 0 {vdd}
Rhg   hgsrc hg 1k

* enable pin high through its source resistance
Ven   ensrc 0 {vdd}
Ren   ensrc en 1k

* tone current a side, in amperes as volts
Bdrive drive 0 v = ipeak0 * pow(10, (pstart + pstep * floor(time / tstep)) / 20) * sin(2 * pi * f0 * time)
Bdp   dp 0 i = idc + v(drive)
Bdn   dn 0 i = idc - v(drive)

Xdut  dp dn outp outn hg en iref vdd 0 tw_output
Xload outp outn 0 mixer_load c={cload}

.options method=gear reltol=1e-4 klu
* The ideal drive forces the bias into dp and dn, and at ss_hot the operating
* point then failed every stepping from the default start once the power-down
* devices were added; a start near the cascodes' sources finds it.
.nodeset v(dp)=0.6 v(dn)=0.6
.control
save v(drive) v(outp) v(outn) v(dp) v(dn)
tran 6p 313.5n 0 6p
let vout = v(outp) - v(outn)
write output_steps.raw drive vout
.endc
.end
