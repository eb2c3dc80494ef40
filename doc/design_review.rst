==========================
Design review of the plan
==========================

1. Findings
===========

Each fault found in the plan of the amplifier is kept below with its failing
case, its severity, the fix and the run that covers it. DR1 to DR5, R2-1,
R3-1 to R4-5, R5-1 to R5-14, P10-1 to P10-5 and P11-1 to P11-6 were found by
reading the plan and the built circuit and working cases by hand, R5 and R6
with runs of the built amplifier as well; P1 was found by hand calculation
while sizing the cascodes.
The figures come from one ``signoff run signoff/lna.toml`` with the drawn
core extracted and the other blocks on the schematic, unless a row says
otherwise. The rows R5-1 to R5-5 and P10-2 name their own runs, made with
every block but the inductors drawn and extracted. P11-1 to R6-2 come from
``signoff run signoff/lna.toml`` in the work tree of this release, with
every block but the inductors extracted, unless a row names a
``signoff sim`` run, and their before-and-after figures from ``signoff sim``
runs at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and tt figure
   * - DR1
     - Constant mirrored current lets gm1 fall at 85 C, Zin rise and RL,HG
       fall with rppd at bcs, so the noise figure reaches 3.8 to 4.1 dB at
       ss_hot against the 4.0 dB limit.
     - high
     - ss_hot is the noise design point. Zin is 40.3 ohm at tt (budget 38
       to 42 ohm). RL,HG is 638 ohm at tt and 598 ohm at ss_hot, under the
       plan's 0.8 kohm, because R4-1's ceiling on the tank Q set it; the
       noise figure keeps 0.94 dB of margin at ss_hot.
     - noise at every corner: nf_hg_db = 2.32 dB at tt, 3.06 dB at ss_hot.
   * - DR2
     - At -15 dBm the 100 ohm source drives 0.84 to 0.99 mA peak into each
       half; with ID1 of 0.8 mA a half cuts off and the low-gain range is
       compressed about 1.6 dB.
     - high
     - ID1 is 1.5 mA (mirror 1:30 from 50 uA).
     - p1db at every corner: ip1db_lg_dbm = -4.04 dBm and
       ipk_over_id1 = 0.57 at tt, -5.64 dBm at ss_cold.
   * - DR3
     - The divider overstated A, because Cgs returns to the device's own
       source, which moves in antiphase. With gm1 of 11 mS and A of 0.75, Zin
       is 52 ohm, not 45 ohm.
     - medium
     - gm1 sized from the Zin target with A = (Cc - Cgs)/(Cc + Cgs + Cpar);
       Cc is 1.55 pF, about 15 Cgs of the 60 um, 0.26 um device.
     - ac: a_boost = 0.80 and zin_ohm = 40.3 at tt.
   * - DR4
     - The whole differential bank current flows through the switch, so a
       small switch moves the step to 7.4 dB (ss_hot) and 12.7 dB
       (ff_cold); a very wide one loads the high-gain tank with its drain
       capacitance.
     - medium
     - The PMOS is 56 um (50 ohm at ss 85 C, under 10 % of the 530 ohm
       bank), and Rq is sized with the off bank as part of the load.
     - ac at every corner: rl_hg_ohm = 638, rl_lg_ohm = 187 and
       step_db = 10.52 dB at tt, 10.23 to 10.52 dB over the corners.
   * - DR5
     - Mb as a plain diode sits at Vds = Vgs while M1 sits near 0.3 V, a
       15 to 33 % current error at L = 0.13 um.
     - medium
     - A one-thirtieth replica of M3 with its gate on vcas holds Mb's drain
       at M1's, and Mb's source carries a degeneration of 545 ohm, about
       25 times Ls's series loss (Design failures, section 20).
     - power at every corner: id1_ma = 1.53 and bias_err_pct = 2.0 at tt,
       7.7 at ff_cold.
   * - R2-1
     - The bias loop has a dead state: with vcas made from icas, a copy of
       Mb's current, vcas = 0 turns the replica off, Mb gets no current and
       icas stays 0. A real reference stops at vdd, and no testbench ramped
       the supply.
     - high
     - Mb's gate is on the replica's drain (the reference node), the icas
       copy's gate is on the reference node, and vcas needs no current to
       exist because it hangs below vdd by icas times 1 kohm. A supply-ramp testbench with the reference limited
       to vdd is the row startup of the specification's limits (at least
       1.3 mA at every corner), which replaced the project's own row.
     - startup at every corner, with en tied high: id1_end_ma = 1.53 at
       tt, 1.46 at ss_hot.
   * - P1
     - vcas made by a diode stack from a PMOS copy of icas needs
       vcas = V(dp) + Vgs3, about 0.3 + 0.78 V at ss -20 C and 1.08 V, which
       is above the supply; the copy's PMOS has no headroom left.
     - high
     - M3 and M4 are 120 um (Vgs 0.66 V at ss -20 C) and vcas sits 25 to
       30 mV below vdd (``signoff run signoff/casbias.toml``, extracted),
       so dp is 0.3 V or more at 1.08 V and M3 keeps 0.35 V at the
       low-gain swing.
     - ac and p1db at ss_cold: ip1db_lg_dbm = -5.64 dBm.
   * - R3-1
     - The ac testbench built the high-gain and low-gain figures from two
       instances of tw_lna, so in a mismatch run the step compared two
       amplifiers: 9.53 to 10.91 dB (sigma 0.37 dB) over the 20 samples at tt.
     - medium
     - One instance, with the mode source altered between two ac analyses
       of the same run, which keeps its mismatch sample.
     - ac, 20 samples at tt on the extracted core: step_db 10.40 to
       10.58 dB (sigma 0.046 dB).
   * - R3-2, R4-1
     - The tank's capacitance is mostly the mixer's estimated 150 fF. With
       120 fF the peak moved to 2.61 GHz and flatness read 0.93 dB at
       ss_cold. A fixed MIM share of the tank capacitance does not help,
       because its own spread adds to the load's.
     - medium, high
     - No MIM share. The tank Q came down (Rq 4.0 um, RL,HG 675 ohm at
       ff_cold and ss_cold, Q near 3 at the highest peak), the bank and
       switch were resized for the step, and Ld is 13.6 nH with the wire
       loads of R5-14. The load is the deck parameter cload, and the rows
       flat_hg_load and step_load hold the flatness and step limits at 120
       and 180 fF at every corner, with Ld's tolerance since R5-6.
     - ac at every corner with cload 120 and 180 fF on the extracted core:
       flatness at most 0.90 dB and step 9.10 to 10.69 dB with Ld 5 %
       either side (R5-6); noise at ss_hot 3.06 dB.
   * - R3-3
     - Rollett K alone proves unconditional stability only with
       abs(Delta) < 1, which the sp testbench did not print.
     - medium
     - measure.sp prints the least Edwards-Sinsky mu over 0.1 to 10 GHz in
       each range, held at 1 or more by the rows mu_hg and mu_lg.
     - sp at every corner on the extracted core: mu_hg_min 1.119
       (ss_cold), mu_lg_min 1.281 (ss_cold). mu stays near 1.1 because the
       100 ohm output port sees the reactive tank (abs(S22) near 0.9).
   * - R3-4
     - Every stability run drove the differential mode through ideal
       baluns with floating centre taps, so the common mode of the
       cross-coupled pair, whose Gm is (1-A)gm1, was never shown stable.
     - medium
     - The cm testbench kicks both inputs through 20 fF each and watches
       the input and output common mode, and drives an equal AC current
       into both inputs for the common-mode input impedance, in each range.
       Rows cm_decay_hg, cm_decay_lg (at most 0.1) and cm_zin_hg,
       cm_zin_lg (at least 0 ohm).
     - cm at every corner on the extracted core: the deviation 4 to 5 ns
       after the kick is about 1e-4 of the first ns's, and the least real
       part of the common-mode input impedance is 20.8 ohm at tt, at
       0.1 GHz.
   * - R4-2
     - The p1db, power and startup testbenches probed M1's drain current
       inside the core, which extraction renumbers, so five rows would have
       failed on the first extracted run.
     - high
     - M1's current is the current through Ls's series resistor plus the
       current into the source, both outside the core. The p1db bench's
       peak signal current is now the source current. tw_inpair and
       tw_cascode are listed in signoff/core.toml with no layout, and their
       wire loads went when the core was drawn.
     - power, startup and p1db at tt on the schematic before and after the
       change: id1_ma 1.5221 both, id1_end_ma 1.5221 both, ip1db_lg_dbm
       -5.057 both; ipk_over_id1 0.61 (drain) and 0.58 (source current).

   * - R4-3
     - A model whose Gm block stops at the cascode's source and whose tank
       holds only Ld, the bank and the mixer load leaves about 60 fF of tank
       capacitance in neither block, so its gain at 2.45 GHz reads about
       2 dB low.
     - high
     - The input block is tw_core with Ls, tw_biasgen and tw_casbias, its
       outputs held at AC ground, and gives Y21 and Y22; the tank block is
       tw_tank with tw_mode, Ld and the mixer load; the model adds Y22 to the
       tank. Both blocks are cut from the top level's own instance lines.
     - model at every corner: model_gain (the model against the transistors
       at 2.45 GHz, high gain) 0.0017 dB at tt, 0.0036 dB at worst
       (ff_cold); C22 is 104 fF at tt.
   * - R4-4
     - In high gain each output swings 21.8 times the per-side port
       voltage, so near -19 dBm the output reaches M3's triode edge and the
       amplifier compresses from the output, while the input stage is linear
       to about -5 dBm. A third-order term from the input stage alone misses
       that compression.
     - medium
     - The output block, tw_cascode with the tank, Ld, the mixer load and
       the bias, is driven by ID1 plus a stepped tone at dp; the model's
       output edge (vedge, gedge, sedge) is fitted to its compression. A
       two-tone run of the transistors at tt is the make target
       ``twotone``. A cubic matched to the output block's 1 dB point read
       the intercept 11 dB low (Design failures, section 16).
     - model at every corner and ``make twotone``: where the products have a
       slope of 3 the high-gain IIP3 is 3.75 dBm on the model at tt
       (2.72 dBm at worst, ss_cold) and 3.6 dBm on the extracted blocks at
       tt. Both readings fall near the edge, to -7.3 dBm on the model at
       -19 dBm a tone and -7.7 dBm on the transistors at -21 dBm.
   * - R4-5
     - The only model row compares the model with the transistors, which
       share one circuit, so a circuit slip moves both and no row fails.
     - medium
     - Own rows on the model's own figures: model_gain_hg (at least 13 dB)
       and model_peak_hg (2.40 to 2.50 GHz). The planted fault
       ``tests/faults/cc_own_gate.patch`` returns each coupling capacitor
       to its own half's gate in the schematic and the drawn core alike.
     - faults in the same run: the patch is caught by model_gain_hg (model
       gain 5.13 dB at tt), while model_gain still reads 0.006 dB.
   * - R5-1
     - One net of each crossing pair of the drawn core changed layer through
       a via stack and the other did not: 0.70 dB of gain imbalance between
       nominal halves with RC extraction.
     - high
     - At every crossover the upper-left net hops on Metal4 and the
       lower-left net on Metal2 along its mirror image, each through 2 by 7
       via arrays (Via2 and Via3 have the same resistance a cut, and Metal2
       and Metal4 the same sheet resistance, in the SG13G2 Process
       Specification, section 2.14), so both nets of a pair see the same
       resistance.
     - ``make rc`` (Thorn-wren RC record, section 2), every drawn block
       extracted with RC, no mismatch: imbalance 0.015 dB at tt and
       0.013 dB at ss_hot, within the 0.1 dB target.
   * - R5-2
     - About 19 ohm in series with each coupling capacitor and gates
       contacted at one end: NF 2.26 dB with C only, 2.62 dB with all
       wiring resistance.
     - medium
     - A gate tap with two Via1 and two Via2 cuts at every drain position,
       4 by 4 via arrays at the MIM stacks, a 2 um bottom-plate feed, 1.2 um
       source buses with three cuts at each strip tap. Three attempts are
       recorded in Design failures, section 23.
     - ``make rc``: NF 2.515 dB with RC against 2.369 dB with C at tt
       (+0.146 dB, met) and 3.271 against 3.116 dB at ss_hot (+0.155 dB,
       against 0.15 dB: missed, on the pending list). Rerun with the
       coupled Ls pair and the power-down clamps: 2.532 against 2.385 dB
       at tt (+0.147 dB) and 3.294 against 3.138 dB at ss_hot (+0.156 dB).
   * - R5-3
     - The tracks that carry ID1 ran at 75 % of the electromigration limit
       (1.5 mA on 1 um of Metal3, whose limit is 2.0 mA a micrometre of
       width in the SG13G2 Process Specification, section 2.15, Maximum
       Current Densities).
     - low
     - The source buses are 1.2 um, and at the ports both source buses and
       both output buses widen on Metal3 over the partner net's unused span
       to 3.0 um (sp, sn) and 3.6 um (outp, outn), where the whole of ID1
       flows; along the bus each tap adds its share.
     - ``signoff run signoff/lna.toml``: ID1 1.53 mA at tt, 64 % of the
       limit on a 1.2 um bus and 26 % at the 3.0 um port.
   * - R5-4
     - vcas was boxed in on Metal1 inside the core, undecoupled there.
     - medium
     - vcas runs on a 1 um Metal5 spine up the axis to the core's top edge,
       and two 32 by 6 um MIM capacitors (about 0.58 pF in all) decouple it
       to vss beside the cascodes, bottom plates fed by stacks from the
       cascode dummies' vss Metal1.
     - ``signoff run signoff/core.toml``: LVS match with the decoupling in
       the core's schematic; the lna rows met at every corner in the same
       release.
   * - R5-5
     - M1 and M2 were each two finger groups in ABAB order, not common
       centroid.
     - low
     - Each half is p n p (left) or n p n (right), 8, 15 and 7 fingers, so
       both devices' centroids meet within a finger pitch; the cascodes stay
       p n, because their p sources would cross the pair's n drains on
       Metal2. The imbalance goal's fourth attempt (Design failures,
       section 24).
     - ac, 20 mismatch samples at tt (``signoff run signoff/lna.toml``,
       every block extracted): 3 sigma bounds -0.82 and 0.67 dB against
       0.5 dB, still missed and on the pending list.
   * - R5-6
     - The load rows moved the mixer load alone, while Ld's tolerance moves
       the tank peak further the same way.
     - medium
     - Ld is 13.6 nH times the parameter ldtol of tw_lna (exactly 1 in
       use), and the rows flat_hg_load and step_load run at 120 and 180 fF
       with ldtol 0.95, 1 and 1.05, all pairings. The bank was re-centred
       (Design failures, section 21).
     - ac at every corner: flatness at most 0.90 dB (ss_cold, 120 fF,
       Ld -5 %), step 9.10 dB (ss_cold, 180 fF, Ld +5 %) to 10.69 dB (tt,
       120 fF, Ld +5 %).
   * - R5-7
     - The reference is 50 uA in every bench, while a bandgap-derived
       reference spreads 10 % or more, and nothing stated the range the
       rows hold over.
     - medium
     - The reference is the deck parameter iref_dc; own rows id1_ref,
       nf_ref, s11_hg_ref and s11_lg_ref at 45 and 55 uA, every corner.
       The datasheet states the range.
     - power, noise and sp at every corner: ID1 1.33 mA at worst (ss_hot,
       45 uA), NF 3.17 dB (ss_hot, 45 uA), S11 -13.95 dB HG and -13.78 dB
       LG (ff_cold, 55 uA).
   * - R5-8
     - The model's noise was one voltage source fitted with 100 ohm
       attached, so from other sources it went the wrong way: 2.34 dB
       against 3.02 dB from 50 ohm, 2.63 against 2.11 dB from 200 ohm (tt).
     - high
     - A noise two-port at the model's input: a series voltage and a pin
       current correlated with it, fitted from the input block's
       short-circuit output noise with four sources a side (25, 50 and
       100 ohm and 50 + j50 ohm at 2.45 GHz). Own row model_nf_source, at
       most 0.3 dB, every corner.
     - model bench at every corner: model against transistors 3.124 and
       3.121 dB from 50 ohm, 2.238 and 2.234 dB from 200 ohm at tt;
       model_nf_source 0.0042 dB at worst. The fitted two-port has NFmin
       1.14 dB, Rn 34.5 ohm and Zopt 211 + j109 ohm differential at tt.
   * - R5-9
     - The model's low-gain compression was a cubic held at its peak,
       fitted on data that stopped at -6 dBm: P1dB 1.6 dB early and
       5.66 dB of compression at 0 dBm against 2.23 dB.
     - medium
     - The output current compresses as x (1 + (x/ilim)^2)^(-qlim), fitted
       on an input-block staircase to +2 dBm; the output edge acts in
       high gain only (Design failures, section 30), and since the coupled
       Ls pair a stack edge in low gain, fitted on the input block with
       its outputs swung along the low-gain load line (Design failures,
       section 38). Own row model_p1db, at most 1 dB, every corner, in the
       command bench model_p1db, which runs the p1db testbench's staircase
       on the model and the transistors.
     - model_p1db at every corner: +0.92 against +0.92 dBm at tt
       (0.0008 dB), 0.21 dB at worst (ss_cold, -1.33 against -1.12 dBm),
       clean-clone CI run of this release. The high-gain IIP3 of the model
       is 7.14 dBm at tt in the same run, against 5.1 dBm from ``make
       twotone`` on the transistors.
   * - R5-10
     - The model had no supply or enable: 17 dB of gain at 0.15 V, and no
       supply current.
     - medium
     - The model has tw_lna's pins (en and iref as well). It draws the
       supply current of the input block's operating point, follows the
       reference current into iref, loses its bias below a headroom
       fitted from a supply sweep of the input block, and wakes through
       eight equal lags fitted to the input block's bias current after
       the enable edge.
     - model bench: the wake testbench run on the model reads 105 ns at
       tt against 106 ns on the transistors, 130 against 126 ns at
       ss_cold. Known-answer tests on the compiled model: off with en low,
       over 20 dB of gain lost at 0.15 V.
   * - R5-11
     - The transadmittance gm + jwCm grew with frequency, and the gain was
       2.4 dB high at 10 GHz.
     - low
     - A pole in the transadmittance, fitted over 1 to 10 GHz on the input
       block (18.2 GHz at tt).
     - model bench at every corner: the high-gain gain is within 0.02 dB
       at 1 GHz and 0.31 to 0.37 dB low at 10 GHz; 0.37 dB at worst over
       1 to 10 GHz in both ranges.
   * - R5-12
     - A change of hg kicks the outputs' common mode through the bank
       switch's gate charge.
     - low
     - Stated in the datasheet for the mixer's designer; the tran testbench
       prints the kick and how long it lasts.
     - tran at tt, every block extracted: cm_kick_mv = 73.5 mV, back
       within a tenth of it 1.1 ns after the mode edge (cm_kick_ns = 1.14);
       42.9 mV and 1.28 ns before the mode block was drawn with its faster
       driver (Design failures, section 25).
   * - R5-13
     - The kit note on ``.sp`` noise referred it to the circuit
       temperature, not 290 K.
     - low
     - The kit note was corrected; no design change.
     - none needed.
   * - R5-14
     - tw_tank, tw_biasgen, tw_casbias and tw_mode carried no wire loads,
       and the top level's routes between blocks none either.
     - medium
     - 10 fF on each routed node of the four schematic blocks and on each
       route of the top level (inp, inn, outp, outn, gp, gn, vcas, icas,
       swb, pd), each with its reason. The tank peak fell from 2.436 to
       2.319 GHz, so Ld went from 15.1 to 13.6 nH and the bank was
       re-centred (Design failures, section 21). The model bench's blocks
       hold the route loads too. Once each block was drawn, its own loads
       went and its extracted wiring stands in; the top level's stay.
     - every lna row, all met: tank peak 2.441 GHz at tt, gain_hg 21.97 dB
       and NF 3.06 dB at worst (ss_hot), model_gain 0.0036 dB at worst
       (ff_cold).
   * - P10-1
     - A wake row read against the same run's last period passes a bias
       that never starts, and a wake longer than the run reads short.
     - medium
     - The wake testbench holds a second, always-on tw_lna as the
       reference, and a gain that never comes within 0.5 dB reads as the
       run's length (1100 ns after the edge, past the 1000 ns row). The
       known-answer tests include a bias that never starts.
     - wake at every corner: 106 ns at tt, 125 ns at worst (ss_cold).
       The planted fault ``tests/faults/ref_switch_on.patch`` (the
       reference switch held on) is caught by the off row at 50.1 to
       56.4 uA.
   * - P10-2
     - The rules bench measures tw_core only, while tw_biasgen and
       tw_casbias hold 38 um MIM plates, wide Metal5 lines.
     - medium
     - Every drawn block's configuration (core, tank, biasgen, casbias,
       mode) runs the rules bench of ``layout/rules.py`` on its own layout,
       with the rows lu_tie_max (at most 20 um) and wide_space (0).
     - each block's ``signoff run``: lu_tie_max 1.85 um (core), 5.55 um
       (biasgen), 2.4 um (mode), and no N+ active outside NWell in the tank
       and the cascode bias; wide_space 0 in every block.
   * - P10-3
     - Mb's one finger gave ID1 a mismatch sigma of about 4 %, so a 3 sigma
       part at 45 uA drew about 1.2 mA, and no row ran mismatch on the bias.
     - medium
     - Own row id1_mismatch, 20 samples at tt with 45 uA. Mb is nine of
       M1's fingers in three strings of three and Rsb is 545 ohm (Design
       failures, section 20).
     - power with 20 samples at tt, 45 uA: mean 1.399 mA, sigma 0.018 mA,
       mean less 3 sigma 1.344 mA; bias_err 7.75 % at worst (ff_cold).
   * - P10-4
     - A model P1dB row inside the model bench would put the transistor
       staircase into every rerun of the model fault.
     - low
     - The comparison is the command bench model_p1db, which no planted
       fault names; it runs the transistors' staircase beside its block
       runs. The staircase itself went from 33 to 14 steps (Design
       failures, section 31).
     - model_p1db at tt in 175 s; the p1db testbench in 137 s a corner,
       against 545 s before.
   * - P10-5
     - Eleven decks named the source's negative node en, so a port en
       wired by name would have joined the enable to the input.
     - low
     - The source nodes are emfp and emfn in every deck, renamed before
       the port was added.
     - ac and noise at tt before and after the rename: gain_hg_db 24.421,
       nf_hg_db 2.264, both unchanged.
   * - P11-1
     - tw_ind's series resistance is also its DC resistance, so a lattice
       inductor from inn to vss would put 7.1 ohm across Ls- at DC and
       raise ID2 by about 21 %, and one from rfin to inp would hand inp's DC
       to the antenna.
     - high
     - A 10 pF DC block (two cap_cmim plates) in series with each lattice
       inductor, absorbed by 0.42 nH more inductance; Lb2 is not merged
       with Ls-, and rfin touches capacitors only.
     - power_se at every corner, ID1 and ID2 each: 1.5285 mA and 1.90 %
       from 30 times iref at tt, 7.69 % at worst (ff_cold), exactly
       tw_lna's own figures.
   * - P11-2
     - The balun's and the pad's loss counts at the die's temperature, so
       the noise figure from 50 ohm at ss_hot sits at the 4.0 dB limit.
     - high
     - The lattice is a noise match rather than a power match: inductor
       arms of 76 ohm and capacitor arms of 90 ohm move the amplifier's
       source toward its noise optimum above 100 ohm (Design failures,
       section 34). Equal 71 ohm arms read 4.09 dB at ss_hot.
     - noise_se at every corner: 3.12 dB at tt, 3.91 dB at ss_hot.
   * - P11-3
     - With separate Ls+ and Ls- the inputs' common-mode impedance is high,
       so a lattice of Q = 10 inductors leaves the inputs 2.5 dB and 20
       degrees apart, and low gain passes common mode 3.4 times larger.
     - high
     - Ls+ and Ls- are one centre-tapped coupled pair, ``cells/tw_indc.sp``,
       k of 0.7, each half 14.5 nH/(1+k) with today's 22.3 ohm, so the
       differential inductance, Q and DC drop are unchanged. The cm
       testbench resets the circuit before its low-gain transient, because
       ngspice starts a transient of coupled inductors after an ac analysis
       from a wrong initial solution (Design failures, section 33).
     - ac, noise and power at tt before and after: gain_hg_db 23.649,
       nf_hg_db 2.3691, p_hg_mw 3.7646, all unchanged; common-mode input
       impedance at 2.45 GHz 168.6 + j161.7 ohm a side before, 25.4 + j40.4
       ohm after (cm). ac_se: output balance 0.28 dB and 6.5 degrees at
       worst (low gain, ss_cold and ff_cold); cm_decay and se_cm_decay under
       5e-4 at every corner.
   * - P11-4
     - The plan took a sqrt(2) voltage step through the lattice, which is an
       impedance inverter.
     - low
     - The budget takes abs(Zd)/X; the noise match lowers the step further.
     - ac_se: se_gain_hg 23.08 dB at tt, 22.75 dB at worst (ss_hot).
   * - P11-5
     - measure/noise.py defaulted to 100 ohm and measure/p1db.py fixed it,
       so a 50 ohm testbench would read a 3.9 dB noise figure as 2.4 dB and
       P1dB 3 dB low.
     - low
     - Both take the source resistance as an option (--rs), and the
       single-ended benches pass 50 ohm.
     - pytest: a noise record that reads 3.9 dB at 50 ohm and 2.38 dB at
       100 ohm, and a staircase whose P1dB reads 3.01 dB lower at 100 ohm,
       each asserted.
   * - P11-6
     - A 33-step single-ended staircase would cost CI 5 to 7 minutes.
     - low
     - p1db_se starts at -20 dBm with 5 dB steps to -11 dBm, then 1 dB
       steps to +1 dBm, 15 steps, and runs at tt alone.
     - p1db_se at tt: se_ip1db_lg +1.61 dBm in 294 s (Design failures,
       section 36 for the pad's stand-in in this testbench).
   * - R6-1
     - The iref pin sits 0.73 V up at tt and 0.79 V at ss_cold, leaving
       0.29 V for the reference source, and no document stated it.
     - low
     - Own row iref_headroom (vdd less v(iref)) of at least 0.25 V; the
       pin's range is in the port tables of the README and the datasheet.
     - power at every corner: 0.474 V at tt, 0.289 V at worst (ss_cold).
   * - R6-2
     - With en low, a 2.45 GHz tone drove each gate against its source
       through the coupling capacitors, so M1 conducted on negative
       half-cycles and M3, with vcas at vdd, passed the current: 246 uA at
       -5 dBm and only 3.3 dB of isolation at 0 dBm.
     - medium
     - When off, a PMOS header opens Rc's path and an NMOS takes vcas to
       vss (tw_casbias), and 24 um NMOS clamps hold gp and gn at vss
       (tw_biasgen). vcas alone left 16.2 uA at -5 dBm (Design failures,
       section 37).
     - off_blocker at every corner: 0.25 uA at -5 dBm and -42.5 dB at
       0 dBm at tt; 0.34 uA (ss_hot) and -39.8 dB (ff_cold) at worst. The
       off state takes about -0.3 dBm at tt before it draws 10 uA.
   * - R6-3
     - With fast devices at 85 C a 0 dBm tone pulls dp and dn below vss,
       the cascodes conduct, and off_isolation fails.
     - medium
     - Stated in the documents, with the circuit unchanged.
     - None. Pending off_isolation_fast_hot (Design failures, section 40).

2. Found sound
==============

The plan's S11 window, its high-gain margin, the step over the rppd spread,
flatness at a tank Q under 5, power, the Ls loss and Rb noise terms, the PMOS
switch at the virtual ground, the MIM bottom plate on the source side and the
mode-change settling were found sound when the plan was read. The
differential and common-mode damping of the cross-coupled pair, also found
sound by reading, is shown by the sp and cm testbenches (R3-3, R3-4).
