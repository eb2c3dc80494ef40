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
