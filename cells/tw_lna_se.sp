*-------------------------------------------------------------------------------
* tw_lna_se.sp  Thorn-wren with a single-ended 50 ohm input
*-------------------------------------------------------------------------------
* A lumped LC lattice turns the 50 ohm pin into the differential drive of
* tw_lna. Its inductor arms are 76 ohm at 2.45 GHz, a little above the
* geometric mean of 50 ohm and 100 ohm, and its capacitor arms 90 ohm
* (tw_balun), a noise match rather than a power match.

.subckt tw_lna_se rfin outp outn hg en iref vdd vss ldtol=1

* amplifier
Xlna  inp inn outp outn hg en iref vdd vss tw_lna ldtol={ldtol}

* lattice capacitors and DC blocks
Xbal  rfin inp inn la lb vss            tw_balun

* lattice inductors, Q of 10
* 4.94 nH for the arm and 0.42 nH more to cancel the 10 pF DC block in series
XLb   la  inp  tw_ind l=5.36n
XLb2  inn lb   tw_ind l=5.36n

* routes between the balun and the amplifier, estimates as in tw_lna
Cw_rfin  rfin vss 10f
Cw_la    la   vss 10f
Cw_lb    lb   vss 10f

.ends tw_lna_se
