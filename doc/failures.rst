=================
Design failures
=================

Each failure met while building the design is listed with its cause and the
fix that went in.

1. Cascode bias current never flowed
====================================

The first tw_casbias tied its resistor between vdd and vcas and left the icas
port unconnected inside the cell, so the copy current from tw_biasgen had no
path and vcas sat exactly at vdd (icas read 3 nA in the power testbench at tt).
An isolation resistor from vcas to icas now carries the copy through the
drop resistor, and vcas sits 59 mV below vdd at tt.

2. Power testbench biased the input through its source
=======================================================

The power testbench first returned each 50 ohm source half to ground. The
source nodes then had a DC path besides Ls, 0.54 mA flowed through the bench
resistors, and ID1 read 1.68 mA. The source is now one floating 100 ohm
resistor between inp and inn, as the specification's floating source requires.

3. Touchstone files were not written
====================================

ngspice's wrs2p wrote nothing after the .sp analysis and reported "No Rbase
vector given". The sp testbench now sets the vector Rbase to 100 (ohm) before
each wrs2p.

4. First cut matched low and tuned low
======================================

With M1 at 60 um, Ls at 15 nH and Ld at 17 nH, the ac testbench at tt gave a
per-side input resistance of 35.5 ohm (the budget is 38 to 42 ohm), the
output peak at 2.38 GHz and the input resonance at 2.29 GHz. M1 and M2 went
to 45 um in 1.5 um fingers (Mb follows as one 1.5 um finger, so the mirror
stays 1:30), Ld to 16 nH and Ls to 14.5 nH. The same bench then gave 39.5 ohm
and a peak at 2.455 GHz.

5. Gain imbalance over its stretch bound
========================================

The 20 mismatch samples of the ac testbench at tt give a p-half less n-half
gain of 0.44 dB sigma (3 sigma bounds -1.16 and 1.50 dB), against the
project's stretch bound of 0.5 dB. Runs with mismatch switched off
(mm_ok=0) device by device showed that M1 and M2 alone give 0.445 dB. Splitting
each of them into five separately drawn instances (9 um, 6 fingers) to
average the kit's per-instance length draw lowered sigma only to 0.39 dB, so
the threshold term, which scales with gate area, dominates, and the split was
not kept. The row is a stretch row and stays missed; a larger input pair or a
longer channel is the next step, with its cost in fT and Cgs.

6. Gain imbalance, three attempts
=================================

Failure 5 left the project's stretch bound on gain imbalance (0.5 dB at
mean +- 3 sigma of 20 mismatch samples at tt) missed. The kit's mismatch model
draws a threshold shift that scales with gate area and a length shift of 2 nm
a device that does not, and at 0.13 um the length draw dominated. Three
attempts changed M1 and M2, each with Mb kept as one finger of them so the
mirror stays 1:30. They ran on a scratch copy of the schematic with the first
cut's wire loads and the lowered-Q tank, as ``signoff sim signoff/lna.toml
BENCH --corner C`` for ac (20 samples at tt), noise (tt, ss_hot) and sp (tt,
ff_cold). The table below gives each run against the first cut. Area is the
gate area of one device.

.. list-table::
   :header-rows: 1

   * - Run
     - M1, M2
     - Cc
     - Area (um2)
     - Imbalance mean, sigma, 3 sigma bounds (dB)
     - NF tt, ss_hot (dB)
     - S11 HG tt, ff_cold (dB)
   * - first cut
     - 45 um, 0.13 um
     - 1.2 pF
     - 5.9
     - 0.16, 0.45, -1.19 to 1.51
     - 2.07, 2.62
     - -18.1, -15.9
   * - attempt 1
     - 69 um, 0.20 um
     - 1.2 pF
     - 13.8
     - 0.07, 0.26, -0.72 to 0.87
     - 2.05, 2.63
     - -15.6, -13.3
   * - attempt 2a
     - 90 um, 0.26 um
     - 1.2 pF
     - 23.4
     - 0.02, 0.19, -0.56 to 0.59
     - 2.12, 2.74
     - -14.0, -12.2
   * - attempt 2b (kept)
     - 60 um, 0.26 um
     - 1.55 pF
     - 15.6
     - 0.01, 0.19, -0.55 to 0.56
     - 2.20, 2.89
     - -17.7, -14.7
   * - attempt 3a
     - 75 um, 0.35 um
     - 1.75 pF
     - 26.3
     - -0.02, 0.17, -0.54 to 0.50
     - 2.33, 3.04
     - -14.8, -13.1
   * - attempt 3b
     - 60 um, 0.40 um
     - 1.75 pF
     - 24.0
     - -0.02, 0.16, -0.49 to 0.44
     - 2.53, 3.34
     - -16.7, -15.3
   * - attempt 3c
     - 60 um, 0.40 um
     - 2.4 pF
     - 24.0
     - -0.02, 0.16, -0.49 to 0.45
     - 2.48, 3.28
     - -16.3, -14.7

Attempt 1 kept the current density and gave a lower input resistance, so S11
fell at ff_cold. Attempt 2b doubled the channel length with a larger Cc to
hold A near 0.82, and kept S11 and the input resistance of the first cut for
0.13 dB of noise figure at tt, so it is the one kept. Attempt 3 met the bound on
these 20 samples, by 0.01 dB, at 0.4 um. It was not kept: it costs 0.7 dB of
noise-figure margin at ss_hot and 0.4 dB at tt, its input resistance reaches
49 ohm at ss_hot against the 50 ohm budget, and a bound met by 0.01 dB on 20
samples is no margin. Two more runs, 75 um at 0.4 um with 2.9 pF and 90 um at
0.3 um with 2.4 pF, gave sigma 0.17 and 0.20 dB and missed the bound. The
stretch goal stays listed as missed. On the extracted
core, where the kit's draw applies to each finger, the same ac run gives
sigma 0.22 dB and bounds -0.64 and 0.68 dB (failure 5's figure for the first
cut was 0.44 dB).

7. Lower tank loss moved the peak up
====================================

Shortening Rq from 5.8 um to 4.0 um to lower the tank Q left flatness at
120 fF of mixer load unchanged (0.92 dB at ss_cold), because the shorter rppd
carries less capacitance and the peak moved from 2.44 to 2.51 GHz at 150 fF.
Ld was retuned with it, so the peak sits at 2.44 GHz with 150 fF.

8. Extracted core detuned the tank
==================================

With the core drawn, the high-gain peak fell from 2.44 to 2.32 GHz at tt. The
extracted output capacitance is 104 fF a side against 77 fF on the schematic:
about 9 fF comes from the kit's per-finger junctions in the extracted netlist
and the rest from the drain strips beside the source strips. flat_hg_load
reached 0.98 dB and step_load 8.39 dB at ss_cold with 180 fF (``signoff sim``
of the ac bench on a scratch configuration with the layout key). Ld went from
16.7 nH to 15.1 nH, which puts the extracted peak back at 2.44 GHz.

9. Compression bench lost its input
===================================

When the bias probe of the p1db testbench moved off M1's internals, the n-side
source resistor was wired to a new node with nothing behind it. inn then
floated, no signal reached the amplifier and measure.p1db failed with "gain
never falls 1 dB below its small-signal value". The resistor returns to inn.

10. Rules bench refused by the sign-off
=======================================

The first command bench of layout/rules.py read the GDS alone, and
``signoff run signoff/core.toml`` refused its figures because the command
never read $SIGNOFF_NETLIST, so nothing tied them to the extracted circuit.
The script now takes the extracted netlist and fails unless the layout draws
exactly as many transistor gates as the netlist holds fingers.

11. Crossings configuration judged the pending list
===================================================

The first crossings configuration was named lna.toml in its own folder. The
sign-off tool takes a configuration's name from its file, so the pending
list's lna rows were judged against the crossings run as well. The file is now
crossings/lna_crossings.toml, named crossings.

12. Model bench read no noise plot
==================================

The input block's testbench ran two ac analyses before its noise analysis, and
``setplot noise1`` failed, because ngspice numbers its plots across analysis
types (the spectra came out as noise3). The testbench now takes the plot
before the integrated one with ``setplot previous``.

13. Model tank fit found no inductance
======================================

The first fit of G + jwC + 1/(jwL) solved for C and 1/L with columns of w and
1/w, which differ by 20 decades, and the least squares returned 1/L of about
1e-33. The columns are now scaled to the band centre.

14. Model gain peak 30 MHz low
==============================

With the tank and input fitted as lossless parallel G, C and L, the model's
high-gain gain at 2.45 GHz agreed within 0.01 dB, but its peak sat at
2.405 GHz against the transistors' 2.436 GHz (``signoff sim signoff/lna.toml
model --corner tt``, model against the extracted core). The tank's conductance falls
by about 20 % from 2.0 to 2.9 GHz, because Ld's loss is in series, and a tank
of Q near 3 peaks where that slope puts it. Each inductor branch now carries
its series loss (fitted rt of 19.6 ohm at tt against Ld's 23.2 ohm), and the
model's peak comes to 2.439 GHz in the same run.

15. Model cubic turned the gain round
=====================================

The low-gain staircase on the model stopped with "timestep too small" near
+1 dBm. Past the peak of x (1 + k x^2) the model's gain changed sign and its
input conductance went negative. The cubic is now held at its peak value
beyond it, so a large input saturates.

16. Output cubic read the intercept 11 dB low
=============================================

The first output term was a cubic conductance g3out v^3 chosen to give the
output block's own 1 dB compression point (0.47 V a side at tt). On the model
it gave a high-gain IIP3 of -8.0 dBm (``signoff sim signoff/lna.toml model
--corner tt``), while the two-tone run of the extracted core at tt (``make
twotone``) read +3.0 dBm where the products have a slope of 3. The output block is linear to 1e-3 dB up to 0.2 V a side and then
compresses within 0.3 V, which a cubic cannot follow: matched at 1 dB, it puts
far too much third order into small signals. The output term is now a smooth
one-sided edge, a conductance gedge that turns on over sedge once the output
falls vedge below vdd, fitted to the whole compression curve of the output
block (within 0.01 dB at tt). The model's IIP3 is then +4.6 dBm at tt in
the same kind of run.

17. Model bench stopped under the planted fault
===============================================

With the coupling capacitors on their own gates (the planted fault, applied
to a scratch clone and run with ``signoff sim signoff/lna.toml model --corner
tt``), the input block never compressed by 1 dB in its sweep, the model bench exited with an error, and
the model's gain row was not measured, which the sign-off does not count as a
catch. A sweep that stops short of 1 dB now gives its third-order term from
its last step (none when it moves by less than 0.01 dB), and a large-signal
figure of the model that falls outside its sweep is left out with its reason
on the error stream, so the small-signal rows are still judged.

18. Model two-tone stopped at its first step
============================================

The first two-tone deck of the model set reltol to 1e-6, abstol to 1e-15 and
vntol to 1e-9 so that the third-order products would sit far above the
numerical floor. ngspice stopped at 25 fs with "timestep too small" on the
supply branch. With reltol at 1e-5 and the default absolute tolerances the
run completes, and the products at the lowest step still lie more than
150 dB above the floor that measure.twotone works out from the source.

19. Model bench halved the input impedance
==========================================

The first model bench took the input impedance as the differential input
voltage over iin, the difference of the two pin currents, which is twice the
loop current. Both the model's and the transistors' S11 then read about
-7.2 dB at tt, against -17.85 dB from the sp testbench. The impedance is now
twice that ratio, and the transistors' figure agrees with the sp testbench's
(-17.85 dB at tt).


20. Bias mirror mismatch at the low reference
=============================================

With the reference at 45 uA, the 20 mismatch samples of the power testbench at
tt gave ID1 a mean of 1.388 mA and a sigma of 0.053 mA (3.8 %), so the mean
less 3 sigma was 1.228 mA against the 1.3 mA of row id1_mismatch. Scratch reruns
of the same sample netlists with mismatch switched off (mm_ok=0) in all but
some devices put 3.85 % on Mb alone, 0.74 % on the 30 drawn fingers of M1 and
0.28 % on the replica and Rsb together. The gm/ID tables give gm/ID near 8.5
at 22.5 uA/um and L of 0.26 um, and with gm Rs near 0.26 on both sides ID1
moves 0.67 % a millivolt of Mb's gate. One finger (5.4 mV of threshold sigma)
then gives 3.6 %, and nine fingers in three strings of three, which keep one
finger's W/L, give 1.2 %, or about 1.5 % with the rest, enough for the row.

The table below gives each run. Every figure comes from ``signoff sim
signoff/lna.toml power --corner C`` with the drawn core extracted and the
other blocks on the schematic. The error is bias_err at 50 uA, and the
mismatch figures are the 20 samples at tt with ``--at iref_dc=45u``.

.. list-table::
   :header-rows: 1

   * - Run
     - Mb, Rsb
     - Error tt, ss_hot, ff_cold, ss_cold (%)
     - ID1 at 45 uA, tt, ss_hot, ff_cold, ss_cold (mA)
     - Mismatch mean, sigma, mean - 3 sigma (mA)
   * - one finger
     - 1 x 2/0.26 um, 674 ohm
     - 2.07, -0.54, 7.77, 3.21
     - 1.384, 1.345, 1.466, 1.393
     - 1.388, 0.053, 1.228
   * - attempt 1
     - 3 strings of 3, 674 ohm
     - 6.52, 0.94, 13.24, 4.07
     - 1.453, 1.376, 1.547, 1.416
     - 1.458, 0.022, 1.392
   * - attempt 2
     - 2 strings of 2, 674 ohm
     - 5.40, 0.60, 11.86, 3.88
     - 1.435, 1.369, 1.526, 1.410
     - 1.434, 0.031, 1.343
   * - attempt 3 (kept)
     - 3 strings of 3, 545 ohm
     - 1.96, -2.70, 7.74, -1.08
     - 1.394, 1.329, 1.476, 1.349
     - 1.399, 0.022, 1.334

Attempt 1 met the mismatch row but raised the error at ff_cold past 10 %. A
string carries less current than one finger at the same gate voltage, because
its upper fingers' sources sit up to 0.1 V above sb and its top finger holds
only part of the drain voltage, so Mb's gate rose by about 7 mV. The string
also follows M1's drain voltage less closely than one finger does, so the
error grew most at the high supply corners (4.4 % at tt and 5.5 % at ff_cold,
0.8 % at ss_cold). Attempt 2 shifted the error about three quarters as far,
still missed at ff_cold and left less mismatch margin. Attempt 3 lowered Rsb
from 674 to 545 ohm (1.85 um long), which brings Mb's gate back down and also
takes part of the rppd corner spread out of the error. It meets every row with
2.2 to 2.6 % of margin on each of the three that bind it: the error at
ff_cold, ID1 at ss_hot with 45 uA and the mismatch row. The replica stays as
it was, because its draw moves ID1 by less than 0.3 %.

The row is judged at tt only. Run with ``--corner ss_hot,ss_cold`` as well,
the same 20 samples give a mean less 3 sigma of 1.276 mA at ss_hot and 1.287
mA at ss_cold with 45 uA, because the mean there is 1.33 to 1.35 mA.

21. Wire loads detuned the tank
===============================

The estimated wire loads (10 fF a node on tw_tank, tw_biasgen, tw_casbias and
tw_mode, and 10 fF on each route of the top level) add about 30 fF to each
output node. With Ld unchanged at 15.1 nH the high-gain peak fell from
2.436 GHz to 2.319 GHz and flatness rose from 0.10 dB to 0.62 dB at tt
(``signoff sim signoff/lna.toml ac --corner tt``, extracted core, other
blocks on the schematic). Ld went to 13.6 nH, which puts the peak back at
2.441 GHz. The lower Ld also has less series loss, so RL,HG fell from 676 to
634 ohm and the step from 10.35 to 9.93 dB at tt, which left the step only
0.31 dB above its 8.5 dB limit at ss_cold with 180 fF and Ld 5 % high. The
bank's rppd went from 1.85 um to 1.75 um and then to 1.66 um, which centres
the step over the load and inductor ranges at every corner: 9.10 to 10.69 dB
against 8.5 to 11.5 dB, with flatness at most 0.90 dB (ss_cold, 120 fF, Ld
5 % low).

22. Model bench stopped on a singular matrix at ff_cold
=======================================================

With the top level's route capacitors cut into the model's blocks, the
cascode block (tw_cascode with the tank and the bias, no input pair) held the
gate routes of gp and gn, which there hang on Rb alone. In the first full
``signoff run signoff/lna.toml`` of the enable and wire-load changes, ngspice
warned of a singular matrix at an internal node of Rb at ff_cold, the model
bench refused the run, and the three model rows had no figure at that corner.
The faults check then refused the coupling-capacitor fault too, because its
row, model_gain_hg, already failed without the fault.
The cascode block now takes the output, cascode-gate and mode routes only;
``signoff sim signoff/lna.toml model --corner ff_cold`` then runs with no
warning and gives a gain difference of 0.0036 dB.

23. Wiring resistance left the noise figure 0.15 dB up
======================================================

The review's RC extraction of the first drawn core put the high-gain noise
figure 0.36 dB above the capacitance-only figure at tt, and the project's
target is 0.15 dB (Thorn-wren RC record, section 1). After the repairs R5-1
and R5-2 (elongated crossover arrays on both nets, two-cut gate taps at every
drain position, 4 by 4 arrays at the MIM stacks), the core extracted with RC
and every other block with C read 2.537 dB against 2.361 dB with C only
(``signoff sim records/rc.toml noise --corner tt`` with and without ``-D
wires=c``). Shorting each net's wire resistors in turn put 0.118 dB on the
source buses sp and sn, where each strip's tap (13 to 17 ohm) feeds the
coupling capacitor's bottom plate, and 0.053 dB on the gate buses gp and gn;
every other net gave under 0.005 dB. Three attempts followed, each run the
same way at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - NF with RC (dB)
     - Kept
   * - 1
     - crossover via arrays 2 by 7 on 3.0 um pads instead of 2 by 5 on 2.0 um
     - 2.534
     - yes
   * - 2
     - input ports lifted to TopMetal1 on stacks beside the crossover
     - 2.73, and 0.47 dB of imbalance
     - no: the port stack's Metal4 merged with one net's Metal4 hop, and
       the stacks put about 3 ohm of vias in series
   * - 3
     - source buses 1.2 um wide with three cuts at every strip tap
     - 2.520
     - yes

With every drawn block extracted, ``make rc`` gives 2.515 dB against 2.369 dB
at tt (+0.146 dB, met) and 3.271 dB against 3.116 dB at ss_hot (+0.155 dB,
missed by 0.005 dB); rerun after the coupled Ls pair and the power-down
clamps, 2.532 against 2.385 dB (+0.147 dB) and 3.294 against 3.138 dB
(+0.156 dB). The miss stays on the pending list. The rest of the
resistance sits in the PCells' own source strips and contacts, which the
layout script does not draw; a wider M1 and M2 finger would cut it at the
cost of Cgs.

24. Gain imbalance, fourth attempt: common-centroid pair
========================================================

Design review R5-5 asked for a common-centroid pair in each half. M1 and M2
were each two finger groups in ABAB order; now each half is p n p in the left
half and n p n in the right, 8, 15 and 7 fingers (15 fingers a half do not
split evenly), so the two devices' centroids meet within a finger pitch. The
cascodes stay p n, because their p sources would cross the pair's n drains
on Metal2. The 20 mismatch samples at tt give 3 sigma bounds of -0.82 and
0.67 dB (``signoff run signoff/lna.toml``, every block extracted) against
-0.72 and 0.75 dB before, so the bound stays missed. The kit's mismatch
model draws each device's shift at random, with no gradient across the die,
so placement cannot average it away; the spread is set by M1's and M2's
gate area, as Design failures, section 6, found. The goal stays on the
pending list.

25. Switch-gate edge too slow at ss_hot
=======================================

The first mode block gave an edge of 146 ps at tt and 224 ps at ss_hot on
swb into the bank switch's 75 fF of gate, against the mode block's own row
of 100 ps (``signoff sim signoff/mode.toml mode``), since a slow edge widens
the common-mode kick of design review R5-12. The NAND and the driver were
made four times wider; the rising and falling edges are now 36 to 82 ps
over the corners (``signoff run signoff/mode.toml``, extracted). In the
amplifier's tran testbench at tt the common-mode kick at a change of hg then
reads 73.5 mV, against 42.9 mV with the first mode block on the schematic,
and it is back within a tenth of that 1.14 ns after the edge. No row bounds
the kick; the datasheet states it for the mixer's designer.

26. The cascode bias sat 28 mV below vdd, not 59 mV
===================================================

Design failures, section 1, and the design review's P1 line gave vcas 59 mV
below vdd. The cascode bias's own configuration, run on its extracted
layout, reads 27.9 mV at tt and 25.4 to 30.3 mV over the corners (``signoff
run signoff/casbias.toml``), because the icas copy of tw_biasgen draws about
28 uA (24.7 to 31.0 uA over the corners in ``signoff run
signoff/biasgen.toml``). The lower drop leaves M3 more headroom, not less, so
no device changed; the row casbias_drop of that configuration keeps vcas 15 to
60 mV below vdd, and the P1 line now gives the measured drop.

27. Via arrays broke the array spacing rule
===========================================

The shared via stack of ``layout/blocks.py`` spaced every cut at the single
cut's spacing. The kit asks for a wider spacing once an array has more than
three rows and three columns (V1.b1 to V4.b1), so the first 4 by 4 stacks of
the bias blocks failed DRC. A stack now takes 0.29 um between cuts when its
array grows past three by three.

28. First drawings of the tank and mode blocks failed DRC
=========================================================

The first tw_mode had gaps between the PCells' own pSD shapes (pSD.b) and
Metal2 that ended at the edge of each Via1 (M2.c1). One pSD now covers the P
row, and every Via1 gets its Metal2 endcap. The first tw_tank ended the bank
switch's poly gate straps 0.1 um past its last contacts, which the deck
flagged at the straps' ends; they now run 0.2 um past.

29. Two layout builds at once raced on the kit's temporary file
================================================================

The first ``.ci/run`` of this release on a clean clone ended SIGNOFF FAIL on
signoff/lna.toml: the faults check builds ``make layout`` in a copy for each
planted fault at once, and the mode fault's build stopped in the kit's PCell
library with "No such file or directory: '/tmp/bondpad_code_pre.py'". The
library writes a preprocessed module under that fixed name in the temporary
folder, loads it and deletes it, so a second KLayout starting at the same
time found it gone. The same run in the work tree had passed by chance.
``make layout`` and ``make picture`` now give each KLayout run a temporary
folder of its own (TMPDIR from mktemp).

30. The model's low-gain compression came 1 dB early
====================================================

With the output edge fitted on the output block in high gain and acting in
both ranges, the model's low-gain P1dB read -5.14 dBm at tt against
-4.10 dBm on the transistors, 1.04 dB early. Without the edge it read
-3.65 dBm. In low gain the tank is four times more conductive, and the
output block, driven by a current at dp, reaches the cascodes' edge only with
a drive above ID1, which the input pair cannot deliver (with 4 mA of drive
the current source forced dp up). Run in low gain with a drive up to ID1, the
output block stayed within 0.04 dB of linear, so the edge now acts in high
gain only. The first fit of the input compression, Rapp's limiter with a free
sharpness, followed the staircase within 0.04 dB but set the lowest-order
term at the fifth order, and the two-tone run found no slope of 3. The
compression is now x (1 + (x/ilim)^2)^(-qlim), within 0.1 to 0.19 dB of the
input block over the corners, with a third-order term (model IIP3 3.75 dBm
at tt against 3.6 dBm on the transistors).

31. The low-gain staircase was too long to rerun
================================================

The p1db testbench stepped from -30 to +2 dBm in 1 dB steps of 48 periods at
6 ps, 646 ns of transient and about 545 s a corner, most of ``make sim``.
Steps of 24 or 32 periods moved ip1db_lg by +0.22 and +0.13 dB at tt, and a
15 ps time step by +0.26 dB, because the gate bias still drifts at the end
of each step, so the figure depends on how fast the drive rises near the
1 dB point. The staircase now takes 5 dB steps to -10 dBm and 1 dB steps to
-2 dBm, 14 steps of 48 periods, at 6 ps with the KLU solver: 137 s a corner.
Against the old staircase, ip1db_lg moved from -4.1004 to -4.0972 dBm at
tt, -4.9293 to -4.9253 at ss_hot, -3.5372 to -3.5343 at ff_cold and
-5.6686 to -5.6620 at ss_cold (``signoff sim signoff/lna.toml p1db`` at
each corner, work tree), under 0.01 dB everywhere.

32. make sim stays above three minutes
======================================

``make sim`` ran its benches one after another in 9 min 30 s at tt. Run side
by side on eight cores it takes 6 min 57 s, and the wake testbench sets that
time: two whole amplifiers, one always on as the reference, for 1110 ns at
20 ps steps, because the wake row's limit is 1000 ns. Alone under the same
load it ran 313 s. The KLU solver, which cut the p1db staircase from 0.75 to
0.46 s a nanosecond, made the wake testbench no faster (365 s), and 40 ps
steps (198 s) damped both tanks so much that the always-on gain read 3 dB low
and the wake-up moved by two periods, so neither was taken.

Measured again on a clean clone of the release with the single-ended
testbenches and the model's stack edge, ``make sim`` took 620 s of wall
time, the layouts and the model built first. The wake testbench still sets
it: its run folder spans 542 s under the load of the others, against 392 s
for the model bench and 361 s for model_p1db, whose block runs go one after
another. Run side by side, one ngspice thread each, the block runs took the
model bench at tt alone from 5 min 39 s to 2 min 50 s with the same figures
(``signoff sim signoff/lna.toml model --corner tt``), but on a clean clone
``make sim`` then took 753 s, the wake testbench spanning 643 s under the
heavier load, and a clean-clone CI run 2099 s against 2060 s (the spec
check 1558 s against 1242 s, the faults check 367 s against 678 s), so the
change was taken back.

33. The coupled Ls pair broke the low-gain common-mode kick
===========================================================

With Ls+ and Ls- made one centre-tapped pair (k of 0.7), cm_decay_lg read
0.78 against its limit of 0.1 at tt, while every differential figure was
unchanged. The low-gain transient of the cm testbench follows an ac analysis
in the same run, and ngspice then starts a transient of coupled inductors
from a wrong initial solution, with the inputs near 8 V. The circuit spent
the whole record settling, which the figure read as a slow mode. A five-line
deck with one coupled pair shows it: the same transient gives 33.45 mV at
its inputs alone and -17.9 V after an ac analysis, and a ``reset`` between
the two restores 33.45 mV. The cm testbenches now reset the circuit before
the low-gain part, and cm_decay_lg reads 2.5e-4 at tt.

34. The power-matched balun missed the noise row at ss_hot
==========================================================

The first lattice had all four arms at 71 ohm at 2.45 GHz, the geometric
mean of 50 ohm and 100 ohm, which matches power. From 50 ohm its noise
figure was 3.20 dB at tt and 4.09 dB at ss_hot against the limit of 4.0 dB
(``signoff sim signoff/lna.toml noise_se``, schematic balun). The balun and
the pad add their loss at the die's temperature, and the amplifier's own
noise figure at ss_hot is 3.12 dB from 100 ohm. The amplifier's noise
optimum lies above 100 ohm differential (2.89 dB from 200 ohm at ss_hot on
the transistors before the power-down clamps), so the lattice was
detuned toward it rather than toward power. Swept at ss_hot and ff_cold with the inductor arm and the
capacitor arm apart, the noise figure follows the capacitor arm and S11 at
ff_cold follows both. Inductor arms of 76 ohm and capacitor arms of 90 ohm
give 3.88 dB at ss_hot with S11 of -10.7 dB at ff_cold and 6.3 degrees of
low-gain output phase balance there. Arms of 71 and 96 ohm gave 3.89 dB but
8.5 degrees, and 80 and 84 ohm gave 3.91 dB with -10.6 dB of S11.

35. The coupled Ls pair moved the 1 dB point past the staircase
===============================================================

With Ls+ and Ls- coupled, the p1db testbench at tt gave no figure: the
low-gain gain fell only 0.53 dB by -2 dBm, the staircase's last step. With
the same blocks and the two inductors apart it fell 1 dB at -3.70 dBm. The
inputs' common mode now sees about 2.6 nH rather than 14.5 nH, so the
even-order current that each half rectifies at high drive moves the sources
far less, and the pair compresses later. The staircase now takes 5 dB steps
to -5 dBm and 1 dB steps to +6 dBm, 17 steps (333 ns), and the model's copy
and its input block's fitting staircase (to +6 dBm) follow it. ip1db_lg then
reads +0.92 dBm at tt (``signoff sim signoff/lna.toml p1db --corner tt``).

36. The kit's pad cell stalled the single-ended staircase
=========================================================

p1db_se ran for more than 20 minutes at tt without ending, where the
differential staircase takes about 3. With the pad cell's parts run one at a
time under a 0 dBm tone, the secondary protection's small dantenna diode on
padres stalled the transient at the tone's first peak, and with it removed
the primary DCN diode stopped the run at 98 ns with "timestep too small" at
its internal node, with and without KLU, at 3 ps steps, and with gmin or
rshunt raised. The diode model pairs a transit time of 700 ns with a series
resistance of about 0.2 Mohm. The staircase's pad keeps the kit's clamps and
protection resistor and replaces the diodes by their admittance at 2.45 GHz
(23.8 fF with 1.68 kohm), so that it presents the full cell's 174 fF with
1.50 kohm at tt. Every other single-ended testbench runs the full cell.

37. The off state gave way under a strong input
===============================================

With en low, a 2.45 GHz tone at the input drew 240 uA at -5 dBm and passed
the output only 18 dB below the input at 0 dBm (off_blocker testbench at
tt). The coupling capacitors drive each gate opposite to its source, so M1
conducted on the negative half-cycles, and M3 passed the current because
vcas rested at vdd. Taking vcas to vss alone, through an NMOS with a PMOS
header in series with Rc, left 16.2 uA at -5 dBm against the row's 10 uA.
Gate clamps from gp and gn to vss, gated by pd, were added beside it: 8 um
gave 74 uA and -32.1 dB at 0 dBm, 16 um 31 uA and -36.7 dB, and 24 um, the
width kept, 11.8 uA and -43.2 dB. The first drawings of both changed blocks
failed DRC on Metal1 and Metal2 minimum area at the new gate straps and via
pads, and on a 0.195 um Metal2 space in tw_casbias, fixed by wider pads and
a shorter drain route.

38. The model's low-gain compression came out too soft
======================================================

After the coupled Ls pair moved the transistors' low-gain 1 dB point to
+0.92 dBm at tt, the model compressed by only 0.92 dB at +6 dBm, the end of
the staircase, so model_p1db gave no figure (``signoff sim
signoff/lna.toml model model_p1db --corner tt``). The model's limiter follows
the input block within 0.04 dB up to +6 dBm, so the extra compression of the
whole amplifier arises where the input block holds its outputs at vdd. Three
attempts, each run at tt on the model_p1db staircase:

- The input block's fitting staircase was extended from +2 to +6 dBm with
  the testbench's, which left the model at 0.92 dB of compression at +6 dBm.
- The high-gain output edge applied in low gain as well put the model's 1 dB
  point at -2.84 dBm against the transistors' +0.92 dBm, 3.76 dB early.
- An edge fitted to the output block run in low gain up to 6.3 mA a side
  followed it no closer than 0.64 dB, because that block compresses by the
  cascode cutting off once the drive exceeds the bias current, a limit the
  input block already holds, and not by the output swing.

Part of the cause is the outputs' common mode, which neither block carries:
a scratch copy of the p1db testbench at tt with an ideal 1 S common-mode
conductance on the outputs (the differential mode untouched) moved the
transistors' 1 dB point from +0.92 to +1.85 dBm, while still compressing
2.5 dB at +6 dBm against the model's 0.92 dB.

The rest was traced later. A scratch copy of the p1db testbench that saved
the nodes of each side showed, at tt and ff_cold, the whole amplifier's
compression beyond that of the model without edges (whose limiter follows
the input block) growing with the stack's squeeze: outp less inp at its
least is 0.64 V (tt) and 0.68 V (ff_cold) where the excess passes 0.03 to
0.06 dB, and 0.44 and 0.45 V where it reaches 0.30 and 0.39 dB. inp swings with outp (0.25 V against 0.92 V at +1 dBm at
tt) and dp with inp, so M3 and M1 are squeezed together. Two more attempts,
on the model_p1db command bench a corner at a time (``signoff sim
signoff/lna.toml model_p1db --corner C``, work tree):

- The output edge of the high-gain fit, acting in both ranges on the output
  less the input's excursion, read 0.53 dB at tt, 0.59 dB at ss_hot and
  0.24 dB at ss_cold, but 2.02 dB early at ff_cold (-0.95 against
  +1.07 dBm): the high-gain knee, where a rising cascode conductance tells
  against a 640 ohm tank, lies nearer vdd than the low-gain squeeze.
- Kept: a stack edge of its own in low gain, on the output's fall less the
  input's, fitted on the input block with its outputs swung as the
  low-gain tank swings them in small signal and their common mode on the
  tank's common-mode path (model section of the datasheet). Swung about
  vdd alone, with no common-mode load, the block lost 0.44 dB at 0 dBm at
  ff_cold; on the tank's common mode, 0.60 dB. The model's low-gain P1dB
  against the transistors' then reads +0.92 against +0.92 dBm at tt
  (0.001 dB), -0.04 against +0.15 dBm at ss_hot (0.19 dB), -1.33 against
  -1.12 dBm at ss_cold (0.21 dB) and +1.16 against +1.07 dBm at ff_cold
  (0.08 dB), and the row left the pending list.

39. The model's output block lost its operating point at ss_hot
===============================================================

After the power-down clamps and the vcas pull-down were added, the model
bench stopped at ss_hot: output.sp, the cascode and tank block driven by
ideal currents at dp and dn, failed dynamic gmin, true gmin and source
stepping with "singular matrix" at a node of tw_biasgen, and the bench
refuses a run whose stepping never resolves. The ideal drive forces the
bias current into dp and dn from the first iteration, where the default
start leaves the cascodes off. A nodeset of 0.6 V on dp and dn, near the
cascodes' sources, lets dynamic gmin stepping finish, and the model rows
read at ss_hot again (``signoff sim signoff/lna.toml model --corner
ss_hot``).

40. The off state passed a strong input with fast devices at 85 C
=================================================================

The off_isolation row was documented as holding over the whole supply and
temperature range, but a run of the off_blocker testbench with fast devices
at 85 C and the ff_cold passives, made outside the project's sign-off and
crossings runs and not kept, failed its -30 dB at 1.08 and 1.32 V. On the
negative half-cycles of the tone the sources fall below vss, so M1 and M2,
their gates clamped at vss, conduct and pull dp and dn below vss. The
cascodes, whose gate is held at vss when off, then see a positive
gate-source voltage, which fast, hot devices turn into conduction, so the
tone feeds through and the supply current rises. The sign-off corners pair
fast devices with -20 C, and the crossings run the off testbench without a
tone, so neither saw the case. No requirement of the specification names
the off state, so the circuit is unchanged. The datasheet, the README and
the crossings document state the failure, and the pending list holds it as
off_isolation_fast_hot.
