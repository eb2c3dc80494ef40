=====================================
Thorn-wren 2.4 GHz LNA datasheet
=====================================

1. Description
==============

Thorn-wren is a fully differential low-noise amplifier for 2.40 to 2.50 GHz
on IHP SG13G2. The input stage is a capacitor cross-coupled common-gate pair.
A 1.55 pF MIM capacitor from each source to the opposite gate makes the gate
swing against the source with a gain A of about 0.8, so each half presents an
effective transconductance of (1 + A) gm1. The input then matches a 100 ohm
differential source at 1.5 mA a side, and the noise factor falls below the
1 + gamma/alpha floor of a plain common-gate stage. Cascodes isolate the input
from an LC tank that is loaded by the next stage's mixer input. A static pin
closes a PMOS switch across an rppd bank in the tank, which lowers the gain
by 10 dB for strong signals. An enable pin turns the whole IP off. A second
top level takes a single-ended 50 ohm input through an on-chip lattice balun.
Nothing is trimmed.

The IP is the subcircuit ``tw_lna`` in ``cells/tw_lna.sp``, and
``tw_lna_se`` in ``cells/tw_lna_se.sp`` puts a 50 ohm single-ended input in
front of it (section 12). Their blocks are listed below. The inductors are
lumped models with a Q of 10 at 2.45 GHz and are placed in the top levels
only.

==============  =====================================================================
Block           Function
==============  =====================================================================
tw_inpair       M1 and M2 (60 um, 0.26 um) with the coupling capacitors Cc1 and Cc2
tw_cascode      M3 and M4 (120 um, 0.13 um) on vcas
tw_core         the drawn core, tw_inpair and tw_cascode
tw_tank         tank loading Rq and the switched low-gain bank
tw_biasgen      reference switch, 1:30 mirror with a replica of M3, gate feeds Rb to gp and gn
tw_casbias      vcas from the icas copy, decoupled, taken to vss when off
tw_mode         static gates from en and hg to the bank switch gate and the power-down line
tw_ind          lumped inductor, Ld 13.6 nH at the drains and the balun's Lb and Lb2
tw_indc         lumped centre-tapped coupled pair, Ls 14.5 nH a side at the sources
tw_balun        the single-ended input's lattice capacitors and DC blocks
==============  =====================================================================

The signal path of one half is shown below. The other half mirrors it, and
each coupling capacitor crosses to the other half's gate.

::

      vdd ---- Ld ----+---- outp        Rq to vdd, bank Rlg to the other side
                      |
               vcas - M3
                      | dp
                 gp - M1          Cc1 from sp to gn
                      | sp
      inp ------------+---- Ls ---- vss

2. Ports
========

The ports of ``tw_lna`` are given in the table below.

==========  =============  ==========================================================
Port        Kind           Function
==========  =============  ==========================================================
inp, inn    RF input       100 ohm differential, at 0 V DC through Ls
outp, outn  RF output      into the mixer input, at vdd DC through Ld
hg          CMOS input     1 selects high gain (HG), 0 low gain (LG), static
en          CMOS input     1 on, in the range that hg selects, 0 off (section 8), static
iref        current input  50 uA reference sunk by the bias generator, blocked when off;
                           the pin sits at 0.69 to 0.79 V, at least 0.289 V below vdd
vdd, vss    supply         1.08 to 1.32 V
==========  =============  ==========================================================

3. Operating conditions
=======================

Every figure in this datasheet holds over the conditions below. The
exception is off_isolation, which fails with fast devices at 85 C
(section 8).

======================  ========================================================
Condition               Range
======================  ========================================================
Supply vdd              1.08 to 1.32 V (1.2 V typical)
Temperature             -20 to 85 C (27 C typical)
Source                  100 ohm differential, floating, noiseless halves
Reference current       50 uA into iref from vdd, 45 to 55 uA allowed (section 9)
Mixer load              150 fF from each output to vss, 120 to 180 fF allowed
Ld tolerance            5 % either side of 13.6 nH, with any mixer load above
Mode and enable pins    CMOS levels from vdd, through 1 kohm in every testbench
Noise reference         290 K source
======================  ========================================================

The sign-off corners are given in the table below. The low rppd corner is a
sheet resistance of 234 ohm/sq and the high one 286 ohm/sq; the MIM
capacitance is 0.9 times nominal at its low corner and 1.1 times at its high
one.

=======  ====  =======  ========  ===============  ===============
Corner   MOS   vdd (V)  temp (C)  rppd resistance  MIM capacitance
=======  ====  =======  ========  ===============  ===============
tt       tt    1.2      27        typical          typical
ss_hot   ss    1.08     85        low              high
ff_cold  ff    1.32     -20       high             low
ss_cold  ss    1.08     -20       high             high
=======  ====  =======  ========  ===============  ===============

Further pairings of process, supply and temperature are covered in
Thorn-wren at the crossings of the ranges.

4. Electrical characteristics
=============================

The table below holds every row of the specification and the project's own
rows, with the figure at each corner, the worst one and its status. It is
generated by ``doc/datasheet_tables.py`` from the ``signoff run
signoff/lna.toml`` of a clean-clone run of ``.ci/run`` on this release
(SIGNOFF PASS). In that run every drawn block (the
core, the tank, the bias generator, the cascode bias, the mode block and the
balun) is simulated as extracted from its layout with capacitance, and the
inductors on the schematic; the routes of the top level, which is not drawn,
keep estimated wire loads. The
model rows (model_gain, iip3_hg, model_gain_hg, model_peak_hg,
model_nf_source, model_p1db) come from the Verilog-A model of section 11. Rows run at several settings (mixer load, Ld,
reference current or temperature) show the figure nearest its limit, and
section 9 gives each setting. The imbalance and id1_mismatch rows are the 3
sigma bounds of 20 mismatch samples at tt. The rows of the single-ended
input, tw_lna_se, are given in section 12.

.. results table generated by doc/datasheet_tables.py: start

===============  ====  =============  ==============  =========  =========  =========  =========  =============
Row              Unit  Limit          tt              ss_hot     ff_cold    ss_cold    Worst      Status
===============  ====  =============  ==============  =========  =========  =========  =========  =============
function_tt      dB    at least 13    23.53                                            23.53      met
function         dB    at least 13    23.53           21.6       25.11      24.38      21.6       met
gain_hg          dB    at least 13    23.61           21.68      25.18      24.46      21.68      met
flat_hg          dB    at most 1      0.1123          0.1235     0.1011     0.1095     0.1235     met
s11_hg           dB    at most -9     -16.91          -18.55     -14.61     -15.95     -14.61     met
s11_lg           dB    at most -9     -17.05          -19.23     -14.55     -15.96     -14.55     met
nf_hg            dB    at most 4      2.385           3.138      1.866      1.975      3.138      met
step             dB    8.5 to 11.5    10.34           10.32      10.28      10.02      10.34      met
ip1db_lg         dBm   at least -15   0.9235          0.1452     1.073      -1.116     -1.116     met
power_hg         mW    at most 8      3.762                                            3.762      met
k_hg                   at least 1     50.64           49.44      51.77      54.49      49.44      met
k_lg                   at least 1     112.1           113.3      110.5      108.4      108.4      met
startup          mA    at least 1.3   1.529           1.458      1.615      1.483      1.458      met
model_gain       dB    at most 0.5    0.002384        0.0005523  0.003777   0.002008   0.003777   met
nf_hg_stretch    dB    at most 3.3    2.385                                            2.385      met (stretch)
iip3_hg          dBm   at least -10   7.144           6.693      6.307      6.9        6.307      met (stretch)
imbalance_hg     dB    -0.5 to 0.5    -0.34 to 0.303                                   -0.3397    met (stretch)
flat_hg_load     dB    at most 1      0.8291          0.7804     0.8721     0.8806     0.8806     met
step_load        dB    8.5 to 11.5    9.269           9.303      9.164      8.884      8.884      met
mu_hg                  at least 1     1.142           1.146      1.137      1.136      1.136      met
mu_lg                  at least 1     1.323           1.345      1.301      1.286      1.286      met
bias_id1         mA    at least 1.3   1.529           1.458      1.615      1.483      1.458      met
bias_err         %     -10 to 10      1.9             -2.785     7.692      -1.142     7.692      met
iref_headroom    V     at least 0.25  0.4736          0.3174     0.6277     0.2887     0.2887     met
id1_ref          mA    at least 1.3   1.393           1.328      1.475      1.348      1.328      met
nf_ref           dB    at most 4      2.486           3.248      1.948      2.051      3.248      met
s11_hg_ref       dB    at most -9     -16.07          -18.29     -13.81     -15.18     -13.81     met
s11_lg_ref       dB    at most -9     -16.11          -18.84     -13.7      -15.12     -13.7      met
id1_mismatch     mA    at least 1.3   1.36 to 1.45                                     1.36       met
off_tt           uA    at most 1      0.007753                                         0.007753   met
off              uA    at most 10     0.0709          0.008167   0.3774     0.008167   0.3774     met
wake             ns    at most 1000   106.1           120.8      92.24      126.1      126.1      met
off_blocker      uA    at most 10     0.2513          0.3364     0.2721     0.002693   0.3364     met
off_isolation    dB    at most -30    -42.53          -40.26     -39.82     -45.5      -39.82     met
cm_decay_hg            at most 0.1    0.000229        0.0002059  0.0002435  0.0002073  0.0002435  met
cm_decay_lg            at most 0.1    0.0002413       0.0002122  0.000262   0.000224   0.000262   met
cm_zin_hg        ohm   at least 0     22.19           22.19      22.19      22.2       22.19      met
cm_zin_lg        ohm   at least 0     22.19           22.19      22.19      20.79      20.79      met
model_gain_hg    dB    at least 13    23.61           21.68      25.18      24.46      21.68      met
model_peak_hg    GHz   2.4 to 2.5     2.435           2.428      2.441      2.438      2.428      met
model_nf_source  dB    at most 0.3    0.004163        0.003849   0.0036     0.002623   0.004163   met
model_p1db       dB    at most 1      0.0008147       0.185      0.08364    0.2144     0.2144     met
===============  ====  =============  ==============  =========  =========  =========  =========  =============

.. results table generated by doc/datasheet_tables.py: end

The off_isolation row is met at the four sign-off corners and fails with
fast devices at 85 C at both supply ends, 1.08 and 1.32 V (section 8).

Gain is the differential output voltage into the mixer load over the
differential input-port voltage. Flatness is the in-band peak less the lowest
gain from 2.40 to 2.50 GHz. K and mu are the least values from 0.1 to 10 GHz
in the differential mode. The common mode is covered by the cm rows, a kick
into both inputs and the real part of the common-mode input impedance.

5. Typical curves
=================

The curves below are drawn by ``doc/plots.py`` (``make datasheet``) from the
tt runs of the same ``signoff run signoff/lna.toml -j 7`` (SIGNOFF PASS),
from the extracted blocks unless marked as the model.

.. image:: gain.png

Figure 1. Voltage gain against frequency from 1 to 10 GHz in both ranges,
transistors with the extracted blocks (solid) and the Verilog-A model
(dashed), tt, both from the model bench's small-signal runs.

.. image:: match_noise.png

Figure 2. S11 in both ranges and the high-gain noise figure against
frequency, extracted blocks, tt.

.. image:: stability.png

Figure 3. Rollett K and Edwards-Sinsky mu against frequency, both ranges,
extracted blocks, tt.

.. image:: compression.png

Figure 4. Left: low-gain gain against available input power, extracted blocks
and model. Right: high-gain two-tone output at 2.44 and 2.46 GHz, fundamental
and the worse third-order product against input power per tone, the model
(lines) and the extracted blocks (markers, from ``make twotone``), tt.

6. Mismatch
===========

The mismatch samples are drawn at tt, 20 samples with fixed seeds, on the
extracted blocks, by the ac testbench and by the power testbench with the
reference at 45 uA, in the same run. Both ranges of an ac sample come from
one amplifier, with the mode source changed between two analyses. The spread
over the samples is given in the table below.

=======================================  =====  =====  =====  ========
Figure                                   Mean   Sigma  Least  Greatest
=======================================  =====  =====  =====  ========
HG gain at 2.45 GHz (dB)                 23.66  0.063  23.53  23.79
LG gain at 2.45 GHz (dB)                 13.35  0.065  13.24  13.45
Gain step (dB)                           10.32  0.037  10.26  10.40
Gain imbalance, p half less n half (dB)  -0.02  0.107  -0.23  0.18
Input resistance a side (ohm)            40.05  0.21   39.73  40.49
ID1 with 45 uA reference (mA)            1.404  0.015  1.374  1.427
=======================================  =====  =====  =====  ========

The gain imbalance meets the project's stretch goal of 0.5 dB: its 3 sigma
bounds are -0.34 and 0.30 dB. It is set by M1 and M2, and four attempts on
the input pair and its placement left it at -0.82 and 0.67 dB (Design
failures, sections 5, 6 and 24). The coupled Ls pair, made for the
single-ended input, ties the two sources' common mode, which cut the sigma
from 0.25 to 0.107 dB. ID1 at the low reference keeps 1.360 mA at its mean
less 3 sigma (row id1_mismatch),
because the mirror's diode is nine fingers (Design failures, section 20).

7. Power
========

Supply power is taken from vdd, which also feeds the reference current, in
high gain at tt with no signal (power testbench of the same run). The split
below takes the core's share as twice ID1 at vdd.

==========================================================  ==========
Part                                                        Power (mW)
==========================================================  ==========
Input pair and cascodes, 2 x 1.530 mA at 1.2 V              3.671
Bias generator, cascode bias and mode decode, with iref     0.094
Total (row power_hg)                                        3.765
==========================================================  ==========

8. Power-down
=============

With en low, tw_mode raises the power-down line pd. A PMOS switch between the
iref pin and the bias generator opens, and an NMOS pulls the generator's
reference node to vss, so the mirror, the icas copy and, through Rb, the
gates of M1 and M2 sit at vss. NMOS clamps hold both gates hard at vss, and in
tw_casbias a PMOS header opens the path of Rc while an NMOS takes vcas to
vss, so the cascodes block. The input pair then carries no current, the
outputs stay at vdd through Ld and the inputs at vss through Ls, and a
reference left running sees its pin rise to vdd and delivers nothing. The
bank switch is closed while off. The off testbench holds en low, models the
reference as 50 uA that collapses within 50 mV of vdd, and reads the current
from vdd plus the reference's at the end of a 2 us transient. The wake
testbench steps en through a 100 ps edge with a -40 dBm tone at the input
and compares the high-gain gain, a period at a time, with that of a second,
always-on amplifier in the same deck. The figures of the run of section 4 are
given below.

==========================================  =======  =======  =======  =======
Figure                                      tt       ss_hot   ff_cold  ss_cold
==========================================  =======  =======  =======  =======
Off current, 27 C (uA), row off_tt          0.0078
Off current, -20 C (uA), row off            0.0025   0.00035  0.017    0.00035
Off current, 85 C (uA), row off             0.071    0.0082   0.38     0.0082
Wake-up to within 0.5 dB (ns), row wake     106      121      92       126
Off current, -5 dBm tone (uA), off_blocker  0.25     0.34     0.27     0.0027
Output less input, 0 dBm (dB), isolation    -42.5    -40.3    -39.8    -45.5
==========================================  =======  =======  =======  =======

The off current at ff_cold and 85 C is mostly the input pair's subthreshold
leakage through Ld. The wake-up is set by the reference charging the
gate-bias decoupling and the coupling capacitors, and meets the project's
goal of 200 ns at every corner. The locked start-up row runs with en tied
high through 1 kohm during the supply ramp. The behavioural model of
section 11 wakes within 4 ns of the transistors at tt and ss_cold (Figure 11).

The off_blocker testbench drives a 2.45 GHz tone from the 100 ohm source for
120 ns with en low and reads the mean current from vdd plus the reference's
over the last 20 ns, and the output over the input amplitude. The off state
takes up to about -0.3 dBm available at tt below 10 uA: a sweep of that
testbench at tt (``signoff sim``, work tree, extracted blocks) read 2.0,
4.8, 7.8 and 13.1 uA at -2, -1, -0.5 and 0 dBm, with the output 42.5 to
48.5 dB below the input.

With fast devices at 85 C, a 0 dBm tone takes the sources below the clamped
gates, so M1 and M2 pull dp and dn below vss and the cascodes conduct. There
off_isolation fails its -30 dB at 1.08 and 1.32 V, and the off current at
-5 dBm nears its 10 uA limit.

A change of hg kicks the outputs' common mode through the bank switch's gate
charge: 73.5 mV at tt in the tran testbench of the same run, back within a
tenth of that 1.1 ns after the mode pin's edge. The differential signal is
not disturbed, but the mixer that follows must tolerate the step.

9. Margins of use
=================

The specification fixes a 50 uA reference, inductors of nominal value and an
estimated mixer load of 150 fF. The project's own rows hold the limits with
the mixer load 20 % either side and Ld 5 % either side in every pairing, and
with the reference at 45 and 55 uA, at every corner. The table below gives
the worst figure over the four corners at each setting, from the run of
section 4. It is generated by ``doc/datasheet_tables.py``.

.. margins table generated by doc/datasheet_tables.py: start

============  ============  ==================  ======  =======  ======
Row           Limit         Setting             Worst   Corner   Status
============  ============  ==================  ======  =======  ======
flat_hg_load  at most 1     120 fF, Ld -5 %     0.8402  ff_cold  met
flat_hg_load  at most 1     120 fF, Ld nominal  0.5778  ff_cold  met
flat_hg_load  at most 1     120 fF, Ld +5 %     0.2806  ff_cold  met
flat_hg_load  at most 1     180 fF, Ld -5 %     0.369   ss_cold  met
flat_hg_load  at most 1     180 fF, Ld nominal  0.6783  ss_cold  met
flat_hg_load  at most 1     180 fF, Ld +5 %     0.8806  ss_cold  met
step_load     8.5 to 11.5   120 fF, Ld -5 %     9.656   ss_cold  met
step_load     8.5 to 11.5   120 fF, Ld nominal  10.39   ss_hot   met
step_load     8.5 to 11.5   120 fF, Ld +5 %     10.52   tt       met
step_load     8.5 to 11.5   180 fF, Ld -5 %     9.692   ss_cold  met
step_load     8.5 to 11.5   180 fF, Ld nominal  9.337   ss_cold  met
step_load     8.5 to 11.5   180 fF, Ld +5 %     8.884   ss_cold  met
id1_ref       at least 1.3  45 uA               1.328   ss_hot   met
id1_ref       at least 1.3  55 uA               1.587   ss_hot   met
nf_ref        at most 4     45 uA               3.248   ss_hot   met
nf_ref        at most 4     55 uA               3.049   ss_hot   met
s11_hg_ref    at most -9    45 uA               -15.56  ff_cold  met
s11_hg_ref    at most -9    55 uA               -13.81  ff_cold  met
s11_lg_ref    at most -9    45 uA               -15.55  ff_cold  met
s11_lg_ref    at most -9    55 uA               -13.7   ff_cold  met
============  ============  ==================  ======  =======  ======

.. margins table generated by doc/datasheet_tables.py: end

The reference rows rest on ID1, which follows the reference. At 45 uA ID1
falls to 1.33 mA at ss_hot, just above the 1.3 mA that keeps the -15 dBm
low-gain peak under 0.8 ID1, so a reference below 45 uA is outside the range
this datasheet covers.

10. Layout
==========

Every block but the four inductors is drawn, each from the kit's PCells by
its own KLayout script in ``layout/``, and each picture below is drawn by
the same script as its GDS (``make picture``). The top level is not drawn.

==========  ========================  ================  ==========
Block       Script                    Size (um)         Area (um2)
==========  ========================  ================  ==========
tw_core     ``layout/tw_core.py``     79.10 by 67.00    5299.7
tw_tank     ``layout/tw_tank.py``     14.06 by 33.33    468.6
tw_biasgen  ``layout/tw_biasgen.py``  55.43 by 44.80    2483.3
tw_casbias  ``layout/tw_casbias.py``  56.55 by 42.83    2422.0
tw_mode     ``layout/tw_mode.py``     10.21 by 7.87     80.4
tw_balun    ``layout/tw_balun.py``    125.86 by 159.16  20032.0
all                                                     30786.0
==========  ========================  ================  ==========

In the core, each half of the input pair is placed p n p or n p n with
dummies at both ends, so M1's and M2's centroids meet within a finger pitch,
and the cascodes p n; each row is ringed by substrate ties, and the right
half mirrors the left with one crossover per bus pair, where one net hops on
Metal4 and the other on Metal2 through identical via arrays. vcas leaves on
Metal5 at the top edge beside its two MIM decoupling capacitors. In one
``signoff run`` of each block's configuration on this release (each SIGNOFF
PASS), every block passes the kit's DRC and LVS, and its farthest N+ active
lies at most 12.3 um from a substrate tie (``layout/rules.py``; 12.3 um at
the cascode bias's vcas pull-down, 1.85 um in the core).

With the blocks extracted with resistance as well (``make rc``, Thorn-wren
RC record, run on this release), the high-gain noise figure is 2.532 dB at
tt and 3.294 dB at ss_hot, 0.147 and 0.156 dB above the capacitance-only
figures of the same record, and the nominal gain imbalance 0.009 dB at tt.

.. image:: tw_core.png

Figure 5. Drawn core, tw_core.

.. image:: tw_tank.png

Figure 6. Drawn tank, tw_tank.

.. image:: tw_biasgen.png

Figure 7. Drawn bias generator, tw_biasgen.

.. image:: tw_casbias.png

Figure 8. Drawn cascode bias, tw_casbias.

.. image:: tw_mode.png

Figure 9. Drawn mode block, tw_mode.

.. image:: tw_balun.png

Figure 10. Drawn balun capacitors, tw_balun, with the two 5 pF plates of each
DC block in the columns and the lattice capacitors Cb1 and Cb2 above them.

11. Behavioural model
=====================

The behavioural model ``model/tw_lna.va`` is continuous-time Verilog-A for
OpenVAF (``make model`` compiles it to ``build/model/tw_lna.osdi``). Its
pins are those of ``tw_lna`` in the same order, so a testbench can hold
either. Each half is the differential-mode half circuit of the amplifier,
every parameter is per side, and the mixer load stays outside, in the
testbench. The equations of one half, with v the input pin's voltage to vss
and vo the output pin's voltage to vdd, are listed below.

=================  ==========================================================================
Part               Equation
=================  ==========================================================================
input noise        vi = v + e, with e white of density en^2; the pin also takes
                   in = gcor e + ccor de/dt + iu, with iu white of density in^2
input admittance   iin = b^kgin Gin vi + Cin dvi/dt + iL + in, with Lin diL/dt + rin iL = vi
transadmittance    ilin = b^kgm (gm x + Cm dx/dt), with x + (1 / 2 pi fp) dx/dt = vi
compression        iout = f(ilin) = ilin (1 + (ilin / b ilim)^2)^(-qlim)
source current     iin gains ilin - f(ilin), because the pair's current leaves the source
output node        iout + (G22 + Gt) vo + d((C22 + Ct) vo)/dt + iLt + iedge + iload = 0
tank inductor      Lt diLt/dt + rt iLt = vo
output edge        iedge = -gedge sedge ln(1 + exp((-vo - vedge) / sedge)), high gain only
stack edge         iedge = -gstack sstack ln(1 + exp((-(vo - v) - vstack) / sstack)), low gain
                   only, with vo - v the output's fall less the input's
noise of the tank  thermal noise of Gt and rt at the circuit temperature
range              Gt, Ct, Lt and rt take their HG or LG values as hg is above or below vdd/2
bias               b = w H(vdd) v(iref) / (rref iref0); the supply draws ion b
headroom           H = L((vdd - vhead) / shead) / L((vfit - vhead) / shead) (1 + khead (vdd - vfit)),
                   with L the logistic function
wake-up            w follows en (high above vdd/2) through eight equal lags of twake each
reference pin      iref sinks v(iref) / rref when en is high; off, it is clamped about
                   0.6 V above vdd
=================  ==========================================================================

Here iload is the current into the mixer load, and iin and iout are the
currents into the input and output pins. The noise sources stand for the
whole input stage (tw_core, Ls, tw_biasgen and tw_casbias), so the noise
figure follows the source impedance: with the fitted values, the two-port
has the NFmin, Rn and optimum source impedance listed with the parameters.

The parameters come from block runs at each corner, made by the model
testbench (``model/bench.py``, the command bench model of
``signoff/lna.toml``) through the sign-off's corner header and netlist, so
the drawn blocks are the extracted ones. Each block is cut from the top
level's own instance lines. The admittances are fitted from 2.30 to 2.60 GHz
and the transadmittance from 1 to 10 GHz, and no parameter is fitted to the
whole amplifier's response. The blocks and what each one gives are listed
below.

=====================================  ====================================  ====================================
Block                                  Drive                                 Parameters
=====================================  ====================================  ====================================
tw_core, Ls, tw_biasgen, tw_casbias    100 ohm source, outputs held at vdd   Gin, Cin, Lin, rin from Y11, gm, Cm
                                       by zero-volt sources; operating       and fp from Y21, G22 and C22 from
                                       point, supply sweep, AC at 50 and     Y22, ion and rref from the
                                       40 uA of reference, AC to 10 GHz,     operating point, kgm and kgin from
                                       and noise from 25, 50, 100 and        the second reference, vhead, shead
                                       50 + j50 ohm a side                   and khead from the supply sweep,
                                                                             en, in, gcor and ccor from the
                                                                             four noise runs
the same                               a 2.45 GHz staircase, -30 to +6 dBm   ilim and qlim
the same                               no signal, en stepped as in the wake  twake, from ID1 after the edge
                                       testbench
tw_tank, tw_mode, Ld, mixer load       outputs driven about vdd, each range  Gt, Ct, Lt, rt, less the load
tw_cascode, tank, Ld, mixer load,      ID1 plus a stepped 2.45 GHz tone      vedge, gedge, sedge, fitted to the
tw_biasgen, tw_casbias                 drawn from dp and dn, high gain       block's compression curve
tw_core, Ls, tw_biasgen, tw_casbias    the staircase to 0 dBm, the outputs   vstack, gstack, sstack, fitted to
                                       swung differentially as the low-gain  the current lost against the held
                                       tank swings them in small signal,     block at each step
                                       their common mode on the tank, Ld
                                       and the mixer load
=====================================  ====================================  ====================================

The output block is run in high gain only. In low gain the tank is four
times more conductive, and a drive up to ID1, the most that the input pair
delivers, leaves the output block within 0.04 dB of linear, so the output
edge acts in high gain only (Design failures, section 30). Low gain
compresses where the output's large swing squeezes the stack of cascode
and input device, whose source node swings with the output: the stack
edge. Its block is the input block with the output voltage imposed, each
output swung by the small-signal low-gain gain from the source's EMF (from
the fitted admittances at 2.45 GHz) and their common mode left on the
tank's common-mode path, where the even-order current of the two sides
lowers the outputs further. The current that the swung block loses against
the held one at each step, with Y22's share taken off, fixes the edge; a
step counts while the swung output stays 0.1 V above vss (Design failures,
section 38).

The parameters at each corner, from the same clean-clone run as section 4,
are given in the table below
(NFmin, Rn and Zopt are those of the fitted two-port, Rn and Zopt
differential).

.. parameters table generated by doc/datasheet_tables.py: start

=========  =======  =======  ========  =======  ========
Parameter  Unit     tt       ss_hot    ff_cold  ss_cold
=========  =======  =======  ========  =======  ========
Gin        mS       24.4     20.74     27.77    25.62
Cin        fF       546      547.5     548.5    560.6
Lin        nH       14.78    14.78     14.78    14.78
rin        ohm      17.67    17.17     18.05    17.29
gm         mS       -24.12   -20.43    -27.52   -25.34
Cm         fF       65.77    66.73     66.93    71.62
fp         GHz      18.16    16.8      19.61    18.73
ilim       mA       1.933    2.169     1.554    2.403
qlim                0.06724  0.111     0.04545  0.1338
G22        uS       43.01    47.32     38.98    32.85
C22        fF       107.7    108.7     106.6    106.4
Gt (HG)    uS       1195     1271      1134     1144
Ct (HG)    fF       57.03    58.47     55.87    56.5
Lt (HG)    nH       13.81    13.8      13.83    13.84
rt (HG)    ohm      15.13    15.35     14.87    14.67
Gt (LG)    uS       4655     4948      4372     4245
Ct (LG)    fF       12.24    12.53     12.11    12.33
Lt (LG)    nH       13.6     13.6      13.6     13.6
rt (LG)    ohm      20.93    20.93     20.93    20.93
vedge      V        0.3959   0.4167    0.3707   0.4779
gedge      mS       4.136    4.046     4.112    3.782
sedge      mV       35.32    37.98     33.16    28.75
vstack     V        0.5978   0.5352    0.6537   0.6777
gstack     mS       11.3     16.08     7.699    20.82
sstack     mV       66.56    70.57     70.23    77.66
en         nV/rtHz  0.5283   0.632     0.4557   0.4677
in         pA/rtHz  3.867    4.351     3.462    3.551
gcor       mS       -1.244   -1.321    -1.163   -1.251
ccor       fF       -264.4   -273      -264.1   -283.3
ion        mA       3.087    2.949     3.259    2.992
kgm                 0.5976   0.5571    0.6064   0.5566
kgin                0.5727   0.5295    0.5851   0.5338
rref       kohm     14.53    15.25     13.85    15.83
vhead      V        0.6365   0.6886    0.5912   0.7238
shead      mV       71.13    79.81     64.95    68.12
khead      1/V      0.1081   -0.09473  0.1727   -0.02249
twake      ns       9.956    11.33     8.719    12.57
ID1        mA       1.529    1.459     1.616    1.484
NFmin      dB       1.147    1.509     0.8973   0.9495
Rn         ohm      34.85    49.87     25.93    27.32
Re Zopt    ohm      207.1    209.9     203.3    196.7
Im Zopt    ohm      113.5    125.8     107.5    111.5
=========  =======  =======  ========  =======  ========

.. parameters table generated by doc/datasheet_tables.py: end

The model and the transistor amplifier run side by side at each corner. The
table below sets the model's figures against the transistors' (extracted
blocks), from the same run: the model bench for gain, S11, noise figure and
the wake-up (the transistors' from the wake testbench), and the command
bench model_p1db for the model's low-gain P1dB, on the p1db testbench's
staircase, beside the p1db testbench's figure for the transistors.
The gain errors at 1 and 10 GHz are the model's high-gain gain less the
transistors'. The high-gain IIP3 is read on the model's two-tone output
(2.44 and 2.46 GHz, 3 dB steps from -40 dBm a tone) where the third-order
products have a slope of 3.

.. agreement table generated by doc/datasheet_tables.py: start

============================  ====  ===============  ===============  ===============  ===============
Figure (model / transistors)  Unit  tt               ss_hot           ff_cold          ss_cold
============================  ====  ===============  ===============  ===============  ===============
HG gain at 2.45 GHz           dB    23.61 / 23.61    21.68 / 21.68    25.18 / 25.18    24.46 / 24.46
LG gain at 2.45 GHz           dB    13.25 / 13.27    11.31 / 11.35    14.89 / 14.90    14.40 / 14.43
HG gain error at 1 GHz        dB    0.01             0.02             0.01             0.02
HG gain error at 10 GHz       dB    -0.34            -0.31            -0.37            -0.37
HG S11, worst in band         dB    -16.95 / -16.91  -19.36 / -18.55  -14.41 / -14.61  -15.82 / -15.95
LG S11, worst in band         dB    -16.95 / -17.05  -19.36 / -19.23  -14.41 / -14.55  -15.82 / -15.96
HG NF from 50 ohm             dB    3.14 / 3.14      4.08 / 4.08      2.49 / 2.48      2.62 / 2.62
HG NF from 100 ohm            dB    2.39 / 2.39      3.14 / 3.14      1.87 / 1.87      1.98 / 1.97
HG NF from 200 ohm            dB    2.25 / 2.25      2.92 / 2.91      1.79 / 1.78      1.88 / 1.88
LG input P1dB                 dBm   0.92 / 0.92      -0.04 / 0.15     1.16 / 1.07      -1.33 / -1.12
HG IIP3                       dBm   7.14             6.69             6.31             6.90
Wake-up                       ns    105.31 / 106.12  120.00 / 120.82  91.02 / 92.24    130.20 / 126.12
============================  ====  ===============  ===============  ===============  ===============

.. agreement table generated by doc/datasheet_tables.py: end

The two-tone run of the transistors at tt (``make twotone``, the extracted
blocks, ``signoff sim records/twotone.toml twotone --corner tt``, on this
release) reads an IIP3 of 5.1 dBm where the products have a slope of 3,
against 7.1 dBm on the model at tt (Figure 4); the model's softer limiter,
fitted to +6 dBm since the coupled Ls pair, reads 2 dB high here, as it
compresses late in low gain (Design failures, section 38). Figure 11 shows
the wake-up of both at tt.

.. image:: wake.png

Figure 11. Gain after the enable edge less the gain of an always-on
amplifier, period by period, transistors with the extracted blocks and the
Verilog-A model, tt, from the same run. The two agree within about 1 dB
from 60 ns on and reach 0.5 dB 0.8 ns apart; before 40 ns the model's lags
let through gain 32 dB down where the transistors pass almost none.

The model is valid for the differential mode of the amplifier when it is on
and settled, from 1 to 10 GHz, with the reference within about 20 % of
50 uA and the supply from the headroom knee to 1.32 V. It is not valid for:

- the common mode, the output match and reverse transmission, which it does
  not hold (its S11 is the same in both ranges, because the input block is
  run once with its outputs at AC ground);
- the off state beyond its supply current, since it holds no leakage and no
  feedthrough from input to output;
- noise while the bias is moving, or at another bias, since the noise
  densities are those of the fit;
- the first 40 ns after the enable edge, where its gain starts 32 dB down
  rather than off (Figure 11);
- low-gain compression well past the 1 dB point, where the transistors
  compress faster than the stack edge (at +6 dBm, 2.77 dB on the
  transistors against 2.20 dB on the model at tt, 3.65 against 3.12 dB at
  ss_cold, on the model_p1db bench of the run of section 4); nor the gate
  bias's slow drift after a change of level, which it does not hold; nor
  the outputs' common mode and even-order products, which the stack edge
  holds only through their share of the fundamental's compression.

12. Single-ended input
======================

The second top level, ``tw_lna_se`` in ``cells/tw_lna_se.sp``, takes one
50 ohm single-ended pin, rfin, in place of inp and inn. A lumped LC lattice
balun in front of tw_lna turns it into the differential drive, so a sensor
node's antenna line needs no balun on the board. Its ports are given in the
table below.

==================================  ==========  ===================================================
Port                                Kind        Function
==================================  ==========  ===================================================
rfin                                RF input    50 ohm single-ended, from the pad, no DC path
outp, outn, hg, en, iref, vdd, vss  as tw_lna   as tw_lna (section 2)
==================================  ==========  ===================================================

::

  rfin --+-- Cblk1 -- Lb ------+---- inp --+
         |                     |           |
         +-- Cb1 --+          Cb2          |  tw_lna, Ls+ and Ls- one
                   |           |           |  centre-tapped coupled pair
                   +-----------|--- inn ---+
                   |          vss
                  Lb2
                   |
                 Cblk2
                   |
                  vss

The parts of the lattice are given in the table below. The capacitors are
drawn as the block tw_balun (section 10), and the inductors are lumped with a
Q of 10, as every other inductor.

=========  ==================  ===============================================================
Part       Value               Reason
=========  ==================  ===============================================================
Lb, Lb2    5.36 nH, Q of 10    76 ohm arms at 2.45 GHz, with 0.42 nH to cancel the DC block
Cb1, Cb2   0.72 pF, cap_cmim   90 ohm arms, above the inductor arms, a noise match
Cblk1, 2   10 pF, cap_cmim     DC block in series with each inductor, so rfin carries no DC
Ls         14.5 nH a side,     centre-tapped pair, each half 22.3 ohm as before, so the
           k of 0.7            differential figures of tw_lna are unchanged
=========  ==================  ===============================================================

No lattice inductor lies across Ls at DC, so ID1 and ID2 are those of tw_lna
alone (rows se_id1 and se_id2). The coupled Ls lowers the common-mode
impedance of the amplifier's inputs at 2.45 GHz from 169 + j162 ohm to
25 + j40 ohm a side (cm testbench at tt, ``signoff sim`` before and after,
extracted blocks), which a lattice of Q = 10 inductors needs to stay
balanced.

The lattice is detuned from a power match toward the amplifier's noise
optimum, which lies above 100 ohm differential. With equal 71 ohm arms the
noise figure from 50 ohm was 4.09 dB at ss_hot against the limit of 4.0 dB.
The chosen arms trade it for S11, which is worst at ff_cold (Design failures,
section 34).

Every figure of this section assumes rfin bonded through the kit's analog pad
cell, sg13g2_IOPadAnalog, with its clamps and diodes on a 3.3 V pad ring, as
the testbenches load it (about 175 fF with 1.5 kohm in parallel at 2.45 GHz).
The single-ended rows are given in the table below with their testbench, the
figure at tt and the worst over the four corners, from the same run as
section 4, with tw_balun extracted from its layout.

.. single-ended table generated by doc/datasheet_tables.py: start

===================  ====  ============  =========  =========  =========  =======  ======
Row                  Unit  Limit         Testbench  tt         Worst      At       Status
===================  ====  ============  =========  =========  =========  =======  ======
se_gain_hg           dB    at least 13   ac_se      23.08      22.75      ss_hot   met
se_flat_hg           dB    at most 1     ac_se      0.1942     0.238      ss_hot   met
se_step              dB    8.5 to 11.5   ac_se      10.48      10.48      tt       met
se_s11_hg            dB    at most -9    sp_se      -13.07     -10.64     ff_cold  met
se_s11_lg            dB    at most -9    sp_se      -12.8      -10.44     ff_cold  met
se_nf_hg             dB    at most 4     noise_se   3.117      3.909      ss_hot   met
se_balance_amp_hg    dB    at most 1     ac_se      0.08681    0.1108     ss_cold  met
se_balance_amp_lg    dB    at most 1     ac_se      0.1062     0.2761     ss_cold  met
se_balance_phase_hg  deg   at most 10    ac_se      1.156      2.034      ff_cold  met
se_balance_phase_lg  deg   at most 10    ac_se      4.066      6.511      ff_cold  met
se_mu_hg                   at least 1    sp_se      1.144      1.138      ss_cold  met
se_mu_lg                   at least 1    sp_se      1.326      1.288      ss_cold  met
se_id1               %     -10 to 10     power_se   1.9        7.692      ff_cold  met
se_id2               %     -10 to 10     power_se   1.9        7.692      ff_cold  met
se_cm_decay_hg             at most 0.1   cm_se      0.0003863  0.0003954  ff_cold  met
se_cm_decay_lg             at most 0.1   cm_se      0.0004178  0.0004308  ff_cold  met
se_ip1db_lg          dBm   at least -15  p1db_se    1.607      1.607      tt       met
===================  ====  ============  =========  =========  =========  =======  ======

.. single-ended table generated by doc/datasheet_tables.py: end

The lattice's own loss and the balance at 2.45 GHz are given in the table
below. The loss is the power entering rfin over the power entering the
amplifier's inputs, so it holds the pad and the lattice but not the
mismatch, which is given beside it. The loss comes from copies of the ac_se
testbench with zero-volt probes between tw_balun and tw_lna, run on the
decks of the run of section 4 at each corner (tw_balun extracted, outside
CI), and the balance from the ac_se rows of that run.

======================================  ======  ======  =======  =======
Figure                                  tt      ss_hot  ff_cold  ss_cold
======================================  ======  ======  =======  =======
Pad and lattice loss, HG (dB)           0.96    0.91    1.02     0.95
Mismatch loss at rfin, HG (dB)          0.21    0.08    0.37     0.20
Input balance, HG (dB)                  0.11    0.58    0.53     0.66
Input balance, HG (degrees)             11.1    5.2     17.8     6.4
Output balance, HG (dB)                 0.09    0.10    0.06     0.11
Output balance, HG (degrees)            1.2     0.4     2.0      0.5
Output balance, LG (dB)                 0.11    0.27    0.11     0.28
Output balance, LG (degrees)            4.1     1.8     6.5      2.1
======================================  ======  ======  =======  =======

The outputs are better balanced than the inputs, because the amplifier's
cross-coupled pair rejects the common mode that the lattice leaves. In low
gain the bank carries no common-mode current, so more of it reaches the
outputs.

13. Comparison with published work
==================================

Two published capacitor cross-coupled or gm-boosted common-gate amplifiers
are set beside Thorn-wren in the table below. Their figures are simulations
in other processes, at other frequencies and with 50 ohm ports, and their
gain is S21 rather than voltage gain into a capacitive mixer load, so the
comparison is of kind rather than of rank. The Thorn-wren column holds the
tt and worst figures of section 4, high gain, extracted blocks.

==================  ========================  ========================  ========================
Figure              Thorn-wren                Allstot, Li and Shekhar   Muhamad, Soin and Ramiah
==================  ========================  ========================  ========================
Source              this datasheet,           Design Considerations     Design of Low Power Low
                    section 4                 for CMOS Low-Noise        Noise Amplifier using
                                              Amplifiers, section III,  Gm-boosted Technique,
                                              Table I (capacitor        section 3, Table 2.2
                                              cross-coupled CG-LNA)     (gm-boosted)
Process             SG13G2, 0.13 um           180 nm CMOS, 1.8 V        130 nm RF CMOS, 1.2 V
Frequency           2.40 to 2.50 GHz          5.6 GHz                   2.4 GHz
Gain                23.61 / 21.68 dB          10.4 dB (S21)             19.84 dB (S21)
S11                 -16.91 / -14.61 dB        -16.4 dB                  -28.02 dB
Noise figure        2.39 / 3.14 dB            1.69 dB                   1.49 dB
IIP3                5.1 dBm (tt, two-tone)    2.96 dBm                  not given
Supply              1.53 mA x 2, 3.76 mW      1.80 mA x 2               6.19 mW
==================  ========================  ========================  ========================

At tt, Thorn-wren's noise figure lies 0.7 dB above the published
cross-coupled stage's and 0.9 dB above the gm-boosted design's, for less
supply current than the first and less power than the second.

14. Sign-off
============

The project's sign-off is ``signoff`` (``make test`` runs it on each
configuration). Its last line is the verdict, and only SIGNOFF PASS is
signed off, while SIGNOFF OPEN means that all that failed is on the pending
list. The verdicts of the runs behind this datasheet are given below.

========================  ============  ===========================================================
Configuration             Verdict       Held
========================  ============  ===========================================================
``signoff/lna.toml``      SIGNOFF PASS  every row of sections 4 and 12 at four corners met, and
                                        four planted circuit faults caught
``signoff/core.toml``     SIGNOFF PASS  DRC, LVS and C extraction of tw_core, its rows, and one
                                        planted layout fault caught
``signoff/tank.toml``     SIGNOFF PASS  DRC, LVS and C extraction of tw_tank, its rows, and one
                                        planted layout fault caught
``signoff/biasgen.toml``  SIGNOFF PASS  DRC, LVS and C extraction of tw_biasgen, its rows
``signoff/casbias.toml``  SIGNOFF PASS  DRC, LVS and C extraction of tw_casbias, its rows
``signoff/mode.toml``     SIGNOFF PASS  DRC, LVS and C extraction of tw_mode, its rows
``signoff/balun.toml``    SIGNOFF PASS  DRC, LVS and C extraction of tw_balun, its rows
========================  ============  ===========================================================

The planted faults are patches applied to a copy of the project. The mode
decode's switch-gate driver fed from the hg pin
(``tests/faults/mode_ranges_swapped.patch``) is
caught by the step row, the coupling capacitors returned to their own gates
in both the schematic and the drawn core (``tests/faults/cc_own_gate.patch``)
by the model's gain row, the reference switch's gate tied to vss
(``tests/faults/ref_switch_on.patch``) by the off row, the balun's Cb2
returned to inn in both the schematic and the drawn block
(``tests/faults/balun_cap_swapped.patch``) by the single-ended output balance
row, the input pair's gate taps on the other half's bus
(``tests/faults/core_gate_swap.patch``) by LVS, and the tank's bank switch
drawn without the ntap ring that ties its NWell to vdd
(``tests/faults/tank_well_tie.patch``) by LVS. Items that stay open are
listed in ``signoff/pending``: the RC record's noise target at ss_hot, the
time of ``make sim``, and a gap in the kit's DRC deck, which
``layout/rules.py`` covers.
