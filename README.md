# Thorn-wren

Thorn-wren is a 2.4 GHz fully differential low-noise amplifier IP for the
receiver of a wireless sensor-node chip on IHP SG13G2. Its input stage is a
capacitor cross-coupled common-gate pair: a MIM capacitor from each source to
the opposite gate gives the pair an effective transconductance of (1 + A) gm1,
so the input matches 100 ohm differential at 1.5 mA a side and the noise factor
falls below the common-gate floor. Cascodes isolate the input from an LC tank
loaded by the next stage's mixer, and a static pin switches an rppd bank across
the tank to select a high-gain range or a low-gain range 10 dB lower. The
supply is 1.08 to 1.32 V over -20 to 85 C, and nothing is trimmed. An
enable pin turns the whole IP off, and the reference current may be left
running while it is off. A second top level takes a single-ended 50 ohm
antenna line through an on-chip lattice balun.

## 1. Block diagram

The IP is the subcircuit `tw_lna` in `cells/tw_lna.sp`, and `tw_lna_se` puts
a single-ended 50 ohm input in front of it (section 5). The inductors are
lumped models with a Q of 10 and sit in the top levels only; Ls+ and Ls- are
one centre-tapped coupled pair (`cells/tw_indc.sp`, k of 0.7). The input pair,
the cascodes and the coupling capacitors form the drawn core, `tw_core`.

```
                 vdd                         vdd
                  |                           |
                 Ld+                         Ld-      hg, en -> tw_mode -> swb
                  |                           |                              |
  outp <----------+--- tw_tank: Rq, Rlg/2 - PMOS switch - Rlg/2 -------------+
                  |                           |                        ----> outn
                 M3 (vcas)                   M4 (vcas)          tw_cascode  \
                  | dp                        | dn                           | tw_core
                 M1 (gp)                     M2 (gn)            tw_inpair   /
                  |  Cc1: sp -> gn            |  Cc2: sn -> gp
  inp ------------+ sp                     sn +------------ inn
                 Ls+                         Ls-
                  |                           |
                 vss                         vss

  iref (50 uA) -> tw_biasgen: reference switch, M3 replica over diode Mb, Rb to gp and gn, icas copy
  icas         -> tw_casbias: vcas = vdd - icas * Rc, decoupled
  en, hg       -> tw_mode: pd = not en to tw_biasgen, swb = hg and en to the bank switch
```

## 2. Ports

The ports of `tw_lna` are listed below.

| Port | Kind | Function |
|---|---|---|
| inp, inn | RF input | 100 ohm differential, DC at 0 V through Ls, so the driver is floating or AC-coupled |
| outp, outn | RF output | into the mixer, DC at vdd through Ld |
| hg | CMOS input | 1 selects high gain, 0 low gain, static in use |
| en | CMOS input | 1 on, in the range that hg selects, 0 off, static in use |
| iref | current input | 50 uA reference sunk by the bias generator, blocked when off; the pin sits at 0.69 to 0.79 V, at least 0.289 V below vdd (row iref_headroom) |
| vdd, vss | supply | 1.08 to 1.32 V |

The mixer input is an estimate of 150 fF from each output to vss. The tank is
tuned with it, and the amplifier holds its flatness and step limits with the
load anywhere from 120 to 180 fF a side (rows flat_hg_load and step_load).

## 3. Results

Every row of the specification's limits and the project's own rows are listed
below with the tt figure and the worst figure over the corners tt, ss_hot,
ff_cold and ss_cold. The figures come from the `signoff run signoff/lna.toml`
of a clean-clone run of `.ci/run` on this release (section 9), which ended
SIGNOFF PASS. In that run every drawn block
(`tw_core`, `tw_tank`, `tw_biasgen`, `tw_casbias`, `tw_mode` and `tw_balun`) is simulated
as extracted from its layout with capacitance, and the four inductors on the
schematic; the top level's routes between blocks keep their estimated wire
loads, since the top level is not drawn. The model rows come from the
Verilog-A model, whose parameters are taken from block runs at the same corner
(section 8). Where a row runs at several settings (its `at`), the tt column
lists each. The datasheet, `doc/datasheet.rst`, holds every corner's figure.

| Row | Limit | tt | Worst (corner) | Met | Source |
|---|---|---|---|---|---|
| function_tt | >= 13 dB | 23.53 | 23.53 (tt) | yes | extracted blocks |
| function | >= 13 dB | 23.53 | 21.60 (ss_hot) | yes | extracted blocks |
| gain_hg | >= 13 dB | 23.61 | 21.68 (ss_hot) | yes | extracted blocks |
| flat_hg | <= 1.0 dB | 0.112 | 0.124 (ss_hot) | yes | extracted blocks |
| s11_hg | <= -9 dB | -16.91 | -14.61 (ff_cold) | yes | extracted blocks |
| s11_lg | <= -9 dB | -17.05 | -14.55 (ff_cold) | yes | extracted blocks |
| nf_hg | <= 4.0 dB | 2.39 | 3.14 (ss_hot) | yes | extracted blocks |
| step | 8.5 to 11.5 dB | 10.34 | 10.02 to 10.34 | yes | extracted blocks |
| ip1db_lg | >= -15 dBm | +0.92 | -1.12 (ss_cold) | yes | extracted blocks |
| power_hg | <= 8 mW | 3.76 | 3.76 (tt) | yes | extracted blocks |
| k_hg | >= 1 | 50.6 | 49.4 (ss_hot) | yes | extracted blocks |
| k_lg | >= 1 | 112 | 108 (ss_cold) | yes | extracted blocks |
| startup | >= 1.3 mA | 1.53 | 1.46 (ss_hot) | yes | extracted blocks |
| model_gain | <= 0.5 dB | 0.0024 | 0.0038 (ff_cold) | yes | model against extracted blocks |
| nf_hg_stretch (stretch) | <= 3.3 dB | 2.39 | 2.39 (tt) | yes | extracted blocks |
| iip3_hg (stretch) | >= -10 dBm | 7.14 | 6.31 (ff_cold) | yes | model |
| imbalance_hg (stretch) | -0.5 to 0.5 dB | -0.34 to 0.30 (3 sigma, 20 samples) |  | yes | extracted blocks |
| flat_hg_load | <= 1.0 dB at 120 and 180 fF, Ld 0.95, 1 and 1.05 times | 0.23 to 0.83 | 0.88 (ss_cold, 180 fF, Ld +5 %) | yes | extracted blocks |
| step_load | 8.5 to 11.5 dB at 120 and 180 fF, Ld 0.95, 1 and 1.05 times | 9.27 to 10.52 | 8.88 (ss_cold, 180 fF, Ld +5 %) | yes | extracted blocks |
| mu_hg | >= 1 | 1.142 | 1.136 (ss_cold) | yes | extracted blocks |
| mu_lg | >= 1 | 1.323 | 1.286 (ss_cold) | yes | extracted blocks |
| bias_id1 | >= 1.3 mA | 1.53 | 1.46 (ss_hot) | yes | extracted blocks |
| bias_err | -10 to 10 % | 1.90 | 7.69 (ff_cold) | yes | extracted blocks |
| iref_headroom | >= 0.25 V | 0.474 | 0.289 (ss_cold) | yes | extracted blocks |
| id1_ref | >= 1.3 mA at 45 and 55 uA | 1.39, 1.66 | 1.33 (ss_hot, 45 uA) | yes | extracted blocks |
| nf_ref | <= 4.0 dB at 45 and 55 uA | 2.49, 2.30 | 3.25 (ss_hot, 45 uA) | yes | extracted blocks |
| s11_hg_ref | <= -9 dB at 45 and 55 uA | -17.79, -16.07 | -13.81 (ff_cold, 55 uA) | yes | extracted blocks |
| s11_lg_ref | <= -9 dB at 45 and 55 uA | -18.08, -16.11 | -13.70 (ff_cold, 55 uA) | yes | extracted blocks |
| id1_mismatch | >= 1.3 mA, mean less 3 sigma of 20 samples at tt, 45 uA | 1.360 | 1.360 (tt) | yes | extracted blocks |
| off_tt | <= 1 uA | 0.0078 | 0.0078 (tt) | yes | extracted blocks |
| off | <= 10 uA at -20 and 85 C | 0.0025, 0.071 | 0.38 (ff_cold, 85 C) | yes | extracted blocks |
| wake | <= 1000 ns | 106 | 126 (ss_cold) | yes | extracted blocks |
| off_blocker | <= 10 uA with a -5 dBm tone | 0.25 | 0.34 (ss_hot) | yes | extracted blocks |
| off_isolation | <= -30 dB with a 0 dBm tone | -42.5 | -39.8 (ff_cold) | at the four sign-off corners, fails with fast devices at 85 C at 1.08 and 1.32 V | extracted blocks |
| cm_decay_hg | <= 0.1 | 2.3e-4 | 2.4e-4 (ff_cold) | yes | extracted blocks |
| cm_decay_lg | <= 0.1 | 2.4e-4 | 2.6e-4 (ff_cold) | yes | extracted blocks |
| cm_zin_hg | >= 0 ohm | 22.2 | 22.2 (ss_hot) | yes | extracted blocks |
| cm_zin_lg | >= 0 ohm | 22.2 | 20.8 (ss_cold) | yes | extracted blocks |
| model_gain_hg | >= 13 dB | 23.61 | 21.68 (ss_hot) | yes | model |
| model_peak_hg | 2.40 to 2.50 GHz | 2.435 | 2.428 (ss_hot) | yes | model |
| model_nf_source | <= 0.3 dB, 50 and 200 ohm | 0.0042 | 0.0042 (tt) | yes | model against extracted blocks |
| model_p1db | <= 1.0 dB | 0.0008 | 0.21 (ss_cold) | yes | model against extracted blocks |

Rollett K and the Edwards-Sinsky mu are the least from 0.1 to 10 GHz for the
differential mode. mu stays near 1.1 in high gain because the 100 ohm output
port sees the reactive tank, whose reflection is near 0.9. The common mode is
shown stable by a kick through 20 fF into both inputs, whose ringing 4 to 5 ns
later is about 2e-4 of its first nanosecond, and by the common-mode input
impedance, whose real part stays above 20 ohm from 0.1 to 10 GHz.

In the same run, the 20 mismatch samples of the ac testbench at tt give a step
of 10.26 to 10.40 dB (sigma 0.037 dB), because both ranges come from one
amplifier. The gain imbalance between the halves, a stretch goal of the
project, meets its 0.5 dB bound: the samples give a sigma of 0.107 dB and
3 sigma bounds of -0.34 and 0.30 dB. Four attempts on the input pair and its
placement had left it at -0.82 and 0.67 dB (Design failures, sections 6 and
24); the coupled Ls pair, made for the single-ended input, ties the two
sources' common mode and cut the sigma from 0.25 dB.
The budget figures of the same run at tt are a per-side
input resistance of 40.2 ohm, A of 0.78, RL of 619 ohm in high gain and
186 ohm in low gain, a tank peak at 2.435 GHz, ID1 of 1.53 mA, and a peak
signal current of 0.57 ID1 at -15 dBm in low gain.

A change of hg kicks the outputs' common mode, because the bank switch's gate
charge couples into the tank: 73.5 mV at tt, back within a tenth of that
1.1 ns after the mode pin's edge (tran testbench, figures cm_kick_mv and
cm_kick_ns). The differential signal is not disturbed, but a mixer that
follows must tolerate the step.

The run also plants three designer's slips in copies of the project, and a
row catches each. With the switch-gate driver of the mode decode fed from the
hg pin, in the schematic and the drawn mode block alike
(`tests/faults/mode_ranges_swapped.patch`), the two ranges change places and
the step row fails. With each coupling capacitor returned to its
own half's gate, in the schematic and the drawn core alike
(`tests/faults/cc_own_gate.patch`), LVS still matches, the model's agreement
row still passes, and the model's own gain row fails. With the reference
switch's gate tied to vss, in the schematic and the drawn bias generator
alike (`tests/faults/ref_switch_on.patch`), the amplifier works when on, but
the reference current flows to vss when off, and the off row fails at about
50 uA.

Each block's shortest testbench was also run once at the crossings of the
ranges outside the four corners, by `make crossings`. The corners and results
are in Thorn-wren at the crossings of the ranges, section 5, from a run on
this release (the configuration's command, in the work tree), where every
row was met at all five crossings; the single-ended testbenches are not
among them. The off bench
runs there too; the wake bench, at about 11 minutes a corner with every block
extracted, does not.

## 4. Power-down

With en low, tw_mode raises pd, which opens a PMOS switch between the iref pin
and the bias generator and pulls the generator's reference node to vss. The
mirror, the icas copy and, through Rb, the gates of M1 and M2 then sit at vss,
and the input pair carries no current. NMOS clamps hold both gates at vss, and
tw_casbias opens Rc's path and takes vcas to vss, so the cascodes block and a
strong tone at the input cannot turn the pair on through the coupling
capacitors. The outputs stay at vdd through Ld and
the inputs at vss through Ls, so neither the mixer nor the antenna side sees a
DC step. A reference left running sees its pin rise to vdd and delivers
nothing. tw_mode also holds the bank switch closed while off. No ideal switch
is used.

The off testbench holds en low with the reference modelled as 50 uA that
collapses within 50 mV of vdd, and reads the current from vdd plus the
reference's from the end of a 2 us transient. The wake testbench steps en
through a 100 ps edge with a -40 dBm tone at the input, and reads the
high-gain gain a period at a time against a second, always-on amplifier in
the same deck. The figures of the run of section 3 are listed below.

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| off current at the corner's temperature (uA) | 0.0078 | | | |
| off current at -20 C (uA) | 0.0025 | 0.00035 | 0.017 | 0.00035 |
| off current at 85 C (uA) | 0.071 | 0.0082 | 0.38 | 0.0082 |
| wake-up to within 0.5 dB (ns) | 106 | 121 | 92 | 126 |
| off current with a -5 dBm tone (uA), row off_blocker | 0.25 | 0.34 | 0.27 | 0.0027 |
| output less input with a 0 dBm tone (dB), row off_isolation | -42.5 | -40.3 | -39.8 | -45.5 |

Most of the off current at ff_cold and 85 C is the input pair's subthreshold
leakage from Ld, against a limit of 10 uA; the clamps and the blocked
cascodes cut it to 0.38 uA from 1.09 uA in the sign-off run of the release
before. The locked
start-up row runs with en tied high through 1 kohm during the supply ramp.
The wake-up meets the project's 200 ns goal at every corner. The Verilog-A
model has the en pin and draws the supply current, and wakes within 4 ns of
the transistors at tt and ss_cold (section 8).

The off_blocker testbench holds en low and drives a 2.45 GHz tone from the
100 ohm source for 120 ns, and reads the mean current from vdd plus the
reference's over the last 20 ns and the output over the input amplitude. The
off state takes up to about -0.3 dBm at tt below 10 uA (a sweep at tt with
`signoff sim` on the extracted blocks read 2.0, 4.8, 7.8 and 13.1 uA at -2,
-1, -0.5 and 0 dBm).

With fast devices at 85 C, a 0 dBm tone takes the sources below the clamped
gates, so M1 and M2 pull dp and dn below vss and the cascodes conduct. There
off_isolation fails its -30 dB at 1.08 and 1.32 V, and the off current at
-5 dBm nears its 10 uA limit.

## 5. Single-ended input

The second top level, `tw_lna_se` in `cells/tw_lna_se.sp`, takes a 50 ohm
single-ended antenna line at one pin, rfin, so a user needs no balun on the
board. A lumped LC lattice turns it into tw_lna's differential drive. Its
capacitors and their DC blocks are the drawn block `tw_balun`, and its
inductors are lumped with a Q of 10 in the top level.

```
  rfin --+-- Cblk1 (10 pF) -- Lb (5.36 nH) --+------- inp --+
         |                                   |              |
         +-- Cb1 (0.72 pF) --+         Cb2 (0.72 pF)        |  tw_lna
                             |               |              |
                             +---------------|---- inn -----+
                             |              vss
                       Lb2 (5.36 nH) -- Cblk2 (10 pF) -- vss
```

The ports of `tw_lna_se` are those of tw_lna, with rfin in place of inp and
inn.

| Port | Kind | Function |
|---|---|---|
| rfin | RF input | 50 ohm single-ended, from the chip's pad, no DC path to any node |
| outp, outn, hg, en, iref, vdd, vss | as tw_lna | as tw_lna |

Each lattice inductor has a DC block in series, so no inductor lies across Ls
at DC and the bias of tw_lna is unchanged. Ls+ and Ls- are one centre-tapped
coupled pair (`cells/tw_indc.sp`, k of 0.7) in both top levels. It leaves
every differential figure of tw_lna unchanged and lowers the common-mode
impedance of the inputs, which the lattice needs to stay balanced. The
lattice's arms (76 ohm inductors, 90 ohm capacitors at 2.45 GHz) are a noise
match rather than a power match, because the noise figure from 50 ohm at
ss_hot is the tightest row. The testbenches load rfin with the kit's analog
pad cell, sg13g2_IOPadAnalog, on a 3.3 V pad ring, and the figures assume a
part bonded that way.

The single-ended rows are listed below with their testbench, the tt figure and
the worst over the four corners, from the run of section 3, with tw_balun
extracted from its layout.

| Row | Limit | Testbench | tt | Worst (corner) | Met |
|---|---|---|---|---|---|
| se_gain_hg | at least 13 dB | ac_se | 23.08 | 22.75 (ss_hot) | yes |
| se_flat_hg | at most 1 dB | ac_se | 0.1942 | 0.238 (ss_hot) | yes |
| se_step | 8.5 to 11.5 dB | ac_se | 10.48 | 10.48 (tt) | yes |
| se_s11_hg | at most -9 dB | sp_se | -13.07 | -10.64 (ff_cold) | yes |
| se_s11_lg | at most -9 dB | sp_se | -12.8 | -10.44 (ff_cold) | yes |
| se_nf_hg | at most 4 dB | noise_se | 3.117 | 3.909 (ss_hot) | yes |
| se_balance_amp_hg | at most 1 dB | ac_se | 0.08681 | 0.1108 (ss_cold) | yes |
| se_balance_amp_lg | at most 1 dB | ac_se | 0.1062 | 0.2761 (ss_cold) | yes |
| se_balance_phase_hg | at most 10 deg | ac_se | 1.156 | 2.034 (ff_cold) | yes |
| se_balance_phase_lg | at most 10 deg | ac_se | 4.066 | 6.511 (ff_cold) | yes |
| se_mu_hg | at least 1 | sp_se | 1.144 | 1.138 (ss_cold) | yes |
| se_mu_lg | at least 1 | sp_se | 1.326 | 1.288 (ss_cold) | yes |
| se_id1 | -10 to 10 % | power_se | 1.9 | 7.692 (ff_cold) | yes |
| se_id2 | -10 to 10 % | power_se | 1.9 | 7.692 (ff_cold) | yes |
| se_cm_decay_hg | at most 0.1 | cm_se | 0.0003863 | 0.0003954 (ff_cold) | yes |
| se_cm_decay_lg | at most 0.1 | cm_se | 0.0004178 | 0.0004308 (ff_cold) | yes |
| se_ip1db_lg | at least -15 dBm | p1db_se | 1.607 | 1.607 (tt) | yes |

The pad and the lattice lose 0.91 to 1.02 dB over the corners, and the
outputs stay within 0.28 dB and 6.5 degrees of balance in both ranges
(datasheet, section 12). The staircase of p1db_se loads rfin with the pad
cell's clamps and protection resistor and, in place of its diodes, their
admittance at 2.45 GHz, because ngspice cannot run the kit's antenna-diode
model through it (Design failures, section 36).

## 6. Margins of use

The specification fixes a 100 ohm source, a 50 uA reference, inductors of
nominal value and an estimated mixer load. The project's own rows hold the
limits over the ranges below at every corner, and the worst figure at each
end of each range is given, from the run of section 3.

| Condition | Range held | Rows | Worst at the low end | Worst at the high end |
|---|---|---|---|---|
| mixer load with Ld's tolerance | 120 to 180 fF a side, Ld 5 % either side, all pairings | flat_hg_load (<= 1.0 dB) | 0.84 dB (120 fF, Ld -5 %, ff_cold) | 0.88 dB (180 fF, Ld +5 %, ss_cold) |
| | | step_load (8.5 to 11.5 dB) | 10.52 dB (120 fF, Ld +5 %, tt) | 8.88 dB (180 fF, Ld +5 %, ss_cold) |
| reference current | 45 to 55 uA | id1_ref (>= 1.3 mA) | 1.33 mA (ss_hot) | 1.59 mA (ss_hot) |
| | | nf_ref (<= 4.0 dB) | 3.23 dB (ss_hot) | 3.03 dB (ss_hot) |
| | | s11_hg_ref (<= -9 dB) | -15.6 dB (ff_cold) | -13.8 dB (ff_cold) |
| | | s11_lg_ref (<= -9 dB) | -15.6 dB (ff_cold) | -13.7 dB (ff_cold) |
| mirror mismatch at the low reference | 20 samples at tt, 45 uA | id1_mismatch (>= 1.3 mA, mean less 3 sigma) | 1.355 mA | |

The bias mirror's diode Mb is nine fingers of M1's size in three strings of
three, so that its gate area is nine times one finger's while the ratio to M1
stays 1:30. The same 20 samples at 45 uA run at ss_hot and ss_cold instead of
tt give a mean less 3 sigma of 1.28 and 1.29 mA (Design failures, section
20); the row is judged at tt.

## 7. Layout

Every block but the four inductors is drawn, each from the kit's PCells by
its own short KLayout script in `layout/` (`make layout` writes every GDS to
`build/layout/`), with a few drawing helpers that the scripts share in
`layout/blocks.py`. Each picture below is drawn by the same script as its
GDS (`make picture`). The top level, which joins the blocks and the
inductors, is not drawn; its routes keep their estimated wire loads.

| Block | Script | Size (um) | Area (um2) |
|---|---|---|---|
| tw_core (M1 to M4, Cc1, Cc2, vcas decoupling) | `layout/tw_core.py` | 79.10 by 67.00 | 5299.7 |
| tw_tank (Rq, Rlg, bank switch) | `layout/tw_tank.py` | 14.06 by 33.33 | 468.6 |
| tw_biasgen (mirror, Rb, icas copy, reference switch, gate clamps, decoupling) | `layout/tw_biasgen.py` | 55.43 by 44.80 | 2483.3 |
| tw_casbias (Rc, Rf, header, vcas pull-down, decoupling) | `layout/tw_casbias.py` | 56.55 by 42.83 | 2422.0 |
| tw_mode (decode and switch-gate driver) | `layout/tw_mode.py` | 10.21 by 7.87 | 80.4 |
| tw_balun (lattice capacitors, DC blocks) | `layout/tw_balun.py` | 125.86 by 159.16 | 20032.0 |
| all drawn blocks | | | 30786.0 |

In the core, each half of the input pair is placed p n p (left) or n p n
(right) with shorted dummies at both ends, so M1's and M2's centroids meet
within a finger pitch; the cascodes are p n, and each row is ringed by
substrate ties. The right half mirrors the left with p and n exchanged, so
every bus pair crosses once at the axis, where one net hops on Metal4 and the
other on Metal2 through identical via arrays. The ports that carry ID1 widen
on Metal3, and vcas leaves on Metal5 at the top edge beside its decoupling.
In the tank, Rq and Rlg of the two outputs sit side by side across the axis
with a dummy outside each, over the bank switch in its own NWell ring on the
axis. In the bias generator, Mb sits beside the M3 replica and the gate
feeds are placed dummy, Rb_p, Rb_n, dummy, with the power-down gate clamps
mirrored above them. In the balun, the two 5 pF plates of each DC block stand
in a column, and the lattice capacitors Cb1 and Cb2 sit above them alike,
each with the same TopMetal1 strap to its amplifier-side pin.

![tw_core](doc/tw_core.png)
![tw_tank](doc/tw_tank.png)
![tw_biasgen](doc/tw_biasgen.png)
![tw_casbias](doc/tw_casbias.png)
![tw_mode](doc/tw_mode.png)
![tw_balun](doc/tw_balun.png)

Each drawn block has its own configuration in `signoff/`, which judges DRC,
LVS and the C-only extraction, one row on the block alone at the four
corners, and the rules bench of `layout/rules.py` with its two rows. Each
last `signoff run` on this release ended SIGNOFF PASS: zero DRC errors, an
LVS match and every row met, and in core.toml and tank.toml a planted layout
fault caught (in the core the input pair's gate taps on the other half's
bus, `tests/faults/core_gate_swap.patch`; in the tank the ntap ring that ties
the bank switch's NWell to vdd left out, `tests/faults/tank_well_tie.patch`;
LVS catches both).

| Configuration | Row | Limit | Figures over the corners | Source |
|---|---|---|---|---|
| core.toml | core_zin (per-side input resistance at 2.45 GHz, outputs at AC ground) | 28 to 50 ohm | 34.7 to 45.8 | extracted core |
| tank.toml | tank_step (output resistance, high gain over low gain) | 8.5 to 11.5 dB | 10.16 to 10.55 | extracted tank |
| biasgen.toml | biasgen_icas (icas copy into vcas's drop) | 20 to 40 uA | 24.7 to 31.0 | extracted bias generator |
| casbias.toml | casbias_drop (vdd less vcas) | 15 to 60 mV | 30.3 to 34.8 | extracted cascode bias |
| mode.toml | swb_edge (switch-gate edge into the bank switch) | <= 100 ps | 36 to 82.4 (ss_hot) | extracted mode block |
| balun.toml | arm_mismatch (Cb1 against Cb2 with their plate parasitics) | <= 1 % | 0.36 to 0.44 | extracted balun |
| every one | lu_tie_max (farthest N+ active from a substrate tie) | <= 20 um | 1.85 (core), 5.55 (biasgen), 12.3 (casbias), 2.4 (mode), none in tank and balun | layout, `layout/rules.py` |
| every one | wide_space (places closer than the wide-line spacing) | 0 | 0 | layout, `layout/rules.py` |

The kit's KLayout DRC deck, which the sign-off runs, misses cases of the
latch-up tie distance (LU.b) and of the wide-metal spacing rules, so
`layout/rules.py` measures both on each drawn block and fails unless the
layout is the one that was extracted. That gap in the deck stays on the
pending list.

The sign-off extracts capacitance only. The RC record (`make rc`, outside CI;
Thorn-wren RC record, section 2) extracts every drawn block with resistance
as well and runs the noise and ac testbenches at tt and ss_hot on both
extractions. On this release (`make rc` in the work tree), the high-gain
noise figure with RC is 2.532 dB against 2.385 dB with C only at tt
(+0.147 dB) and 3.294 against 3.138 dB at ss_hot (+0.156 dB); the project's
target of 0.15 dB is met at tt and missed by 0.006 dB at ss_hot, which stays
on the pending list. The gain imbalance of the nominal halves with RC is
0.009 dB at tt and at ss_hot, within its 0.1 dB target. The balun is not in
the record.

## 8. Model

`model/tw_lna.va` is a continuous-time Verilog-A model for OpenVAF (`make
model` compiles it into `build/model/`) with the pins of `tw_lna`, so it can
stand in for the transistors in a receiver testbench. Each half holds the
input admittance with Ls's resonance, a noise two-port at the input (a
series voltage and a correlated pin current), a transadmittance with a pole,
a soft compression of the output current, the output admittance of the
input stage, the tank of each range as R, L and C with Ld's series loss, an
output edge where the cascodes leave saturation in high gain, and a stack
edge in low gain, where the output's fall less the input's squeezes the
cascode and the input device together. Its bias
draws the input stage's supply current from vdd, follows the current into
iref, falls below a fitted supply headroom and wakes after en through eight
equal lags. The mixer load stays in the testbench.

The model bench (`model/bench.py`, the command bench model of
`signoff/lna.toml`) takes the parameters at each corner from block runs
through the sign-off's corner header and extracted netlist, never from the
whole amplifier's response: the input stage with its outputs held at AC
ground (admittances, noise from four sources, a supply sweep, a second
reference, a staircase to +6 dBm and a wake-up), the same stage with its
outputs swung as the low-gain tank swings them in small signal and their
common mode on the tank, the tank with Ld and the mixer load in each range,
and the cascodes with the tank driven by a current at dp. It then runs the model and the transistor amplifier side by side,
and the wake testbench on the model. The command bench model_p1db runs the
same fits and then the p1db testbench's staircase on the model and on the
transistors; no planted fault reruns it. In the sign-off run of section 3
(extracted blocks, four corners), the model agrees with the transistors within 0.004 dB on high-gain
gain at 2.45 GHz, within 0.005 dB on noise figure from 50, 100 and 200 ohm
(row model_nf_source) and within 0.37 dB on gain from 1 to 10 GHz, and
its low-gain P1dB within 0.21 dB of the transistors' (row model_p1db, worst
at ss_cold; Design failures, section 38). Its wake-up reads 105 ns at tt against 106 ns on the
transistors, and its high-gain IIP3 7.1 dBm at tt against 5.1 dBm from the
two-tone run of the transistors (`make twotone`, outside CI), 2 dB high; the
cause is not traced. The equations, the parameters at
every corner and the comparison with the transistors are in the datasheet,
section 11, which also says where the model is not valid: the common mode,
the output match and reverse transmission, the off state's leakage and
feedthrough, a reference far from 50 uA, and noise while the bias is not
settled.

## 9. Use

`make sim` runs every testbench at tt, side by side on all cores, and
prints the results table; on a clean clone of this release on this 8-core
machine it took 10 min 20 s (620 s) with the layouts and the model built
first, and the wake testbench, about 9 minutes under the load of the
others, sets that time (the 3-minute target is missed and stays in the
pending list; Design failures, section 32).
`make test` is the test command: it runs pytest on the measurement code, the
model bench's fits and the rule script, builds the layout and the model, then
runs `signoff run` on each configuration in `signoff/`. `make crossings` runs
the crossings outside CI and rewrites the results table of Thorn-wren at the
crossings of the ranges. `make twotone` runs the two-tone transient of the
transistors at tt, outside CI. `make rc` runs the noise and ac testbenches on
the blocks extracted with RC and with C only, outside CI, and rewrites the
results table of Thorn-wren RC record, section 2. `make datasheet` redraws
the datasheet's plots and tables from the last full run of `signoff/lna.toml` and the
two-tone run; like `make tables`, it needs matplotlib, which CI does not
install.

`.ci/run` on a clean clone of this release, with an empty HOME on this 8-core
machine, took 52 minutes (3144 s) and ended green: every configuration
SIGNOFF PASS. Of that, the spec check of `signoff/lna.toml` took 32 minutes
(1898 s), its faults check 17 minutes (1020 s), and pytest 2 minutes. Two
earlier clean-clone runs of the same testbenches and model took 47 minutes
(2808 s: spec 1762 s, faults 839 s) and 34 minutes (2060 s: spec 1242 s,
faults 678 s). The datasheet's generated tables, rebuilt from the latest
run's folder, came out unchanged, so the spread of about a half between the
runs is the machine's. The 30-minute aim is missed by 4 to 22 minutes. The
commit that CI ran differs from this release only in documents. A
2-core machine was not measured.

The specification asks for no logic, so the project holds no logic, no logic
testbench and no OpenROAD flow.

`make tables` builds the gm/ID and fT tables from ngspice sweeps
(`sizing/gmid.py`, tables in `build/sizing/`, plot in `doc/gmid_ft.png`).

The project needs `signoff`, the sign-off tool installed on this machine kind,
besides ngspice, OpenVAF, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`.
The last line of a `signoff run` gives the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list (`signoff/pending`), which CI prints. On this release
`signoff/lna.toml` ends SIGNOFF PASS: every row at four corners on the
extracted blocks is met, and the four planted circuit faults are caught. `core.toml`, `tank.toml`,
`biasgen.toml`, `casbias.toml`, `mode.toml` and `balun.toml` end SIGNOFF PASS
(DRC, LVS and extraction of each drawn block, its rows, and in the core and
the tank one planted layout fault caught). The pending list holds the RC
record's noise target at ss_hot, the time of `make sim` and a gap in the kit's DRC deck.

## 10. Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, sizes explained beside the devices |
| benches/ | ngspice testbenches (tran, ac, sp, noise, p1db, power, startup, cm, off, off_blocker, wake, core, twotone; ac_se, sp_se, noise_se, power_se, cm_se and p1db_se on the single-ended input; the blocks' own), the mixer load, the kit's pad cell as the testbenches load rfin, and the model bench's block and model decks in benches/model/ |
| measure/ | Python measurement code run after each testbench |
| layout/ | one layout script a drawn block, their shared drawing helpers, and the latch-up and wide-metal measurement |
| model/ | the Verilog-A model and its bench |
| sizing/ | the gm/ID and fT table generator |
| signoff/ | the sign-off configurations, the locked limits (a copy) and the pending list |
| crossings/ | the configuration of the crossings run, outside CI |
| records/ | the configurations of the two-tone run and the RC record, outside CI |
| tests/ | pytest tests with their own inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet with its plots and their generators, design review, design failures, crossings, RC record with its table generator, sizing plot and the blocks' layout pictures |
