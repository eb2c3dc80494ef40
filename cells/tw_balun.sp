*-------------------------------------------------------------------------------
* tw_balun.sp  capacitors of the input lattice balun
*-------------------------------------------------------------------------------
* The lattice's inductors are lumped at the top level. Lb runs from la to inp
* and Lb2 from inn to lb, each behind a DC block here, so rfin carries no DC
* and no lattice inductor lies across Ls at DC.

.subckt tw_balun rfin inp inn la lb vss

* lattice capacitors, 0.72 pF, -j90 ohm at 2.45 GHz
* Above the inductor arms' 76 ohm, which moves the source that the amplifier
* sees toward its noise optimum above 100 ohm differential. Against equal
* 71 ohm arms, the noise figure at ss_hot falls from 4.10 to 3.88 dB, while
* S11 at ff_cold rises from -15 to -11 dB and the low-gain output phase
* balance there from 3 to 6 degrees. Both have their top plate on the
* amplifier side, so inp and inn see alike plate parasitics, while Cb1's
* larger bottom plate sits on rfin.
XCb1 inn rfin cap_cmim w=21.9u l=21.9u
XCb2 inp vss  cap_cmim w=21.9u l=21.9u

* DC blocks, 10 pF in two plates each, -j6.5 ohm, absorbed in Lb and Lb2
* A plate is capped at 5625 um2, so each block is two 5 pF plates. Cblk1's
* top plate is on rfin, so the arm's middle node carries the smaller parasitic
* of the pair; Cblk2's bottom plate sits on vss.
XCk1a rfin la  cap_cmim w=57.7u l=57.7u
XCk1b rfin la  cap_cmim w=57.7u l=57.7u
XCk2a lb   vss cap_cmim w=57.7u l=57.7u
XCk2b lb   vss cap_cmim w=57.7u l=57.7u

.ends tw_balun
