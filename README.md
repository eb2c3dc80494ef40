# Thorn-wren

Thorn-wren is a 2.4 GHz fully differential low-noise amplifier IP for the
receiver of a wireless sensor-node chip on IHP SG13G2. Its input stage is a
capacitor cross-coupled common-gate pair: a MIM capacitor from each source to
the opposite gate gives the pair an effective transconductance of (1 + A) gm1,
so the input matches 100 ohm differential at 1.5 mA a side and the noise factor
falls below the common-gate floor. Cascodes isolate the input from an LC tank
loaded by the next stage's mixer, and a static pin switches an rppd bank across
the tank to select a high-gain range or a low-gain range 10 dB lower. The
supply is 1.08 to 1.32 V over -20 to 85 C, and nothing is trimmed.

## 1. Block diagram

The IP is the subcircuit `tw_lna` in `cells/tw_lna.sp`. The four inductors are
lumped models with a Q of 10 and sit in the top level only. The input pair,
the cascodes and the coupling capacitors form the drawn core, `tw_core`.

```
                 vdd                         vdd
                  |                           |
                 Ld+                         Ld-          hg -> tw_mode -> swb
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

  iref (50 uA) -> tw_biasgen: M3 replica over diode Mb, Rb to gp and gn, icas copy
  icas         -> tw_casbias: vcas = vdd - icas * Rc, decoupled
```

## 2. Ports

The ports of `tw_lna` are listed below.

| Port | Kind | Function |
|---|---|---|
| inp, inn | RF input | 100 ohm differential, DC at 0 V through Ls, so the driver is floating or AC-coupled |
| outp, outn | RF output | into the mixer, DC at vdd through Ld |
| hg | CMOS input | 1 selects high gain, 0 low gain, static in use |
| iref | current input | 50 uA reference sunk by the bias generator |
| vdd, vss | supply | 1.08 to 1.32 V |

The mixer input is an estimate of 150 fF from each output to vss. The tank is
tuned with it, and the amplifier holds its flatness and step limits with the
load anywhere from 120 to 180 fF a side (rows flat_hg_load and step_load).

## 3. Results

Every row of the specification's limits and the project's own rows are listed
below with the tt figure and the worst figure over the corners tt, ss_hot,
ff_cold and ss_cold. The figures come from one `signoff run
signoff/lna.toml` on this release, which ended SIGNOFF PASS. In that run the
drawn core (`tw_core`) is simulated as extracted from its layout with
capacitance, and the tank, bias, mode buffer and inductors on the schematic,
since only the core is drawn. The model rows come from the Verilog-A model,
whose parameters are taken from block runs at the same corner (section 5).
The datasheet, `doc/datasheet.rst`, holds every corner's figure.

| Row | Limit | tt | Worst (corner) | Met | Source |
|---|---|---|---|---|---|
| function_tt | >= 13 dB | 24.35 | 24.35 (tt) | yes | extracted core |
| function | >= 13 dB | 24.35 | 22.46 (ss_hot) | yes | extracted core |
| gain_hg | >= 13 dB | 24.42 | 22.53 (ss_hot) | yes | extracted core |
| flat_hg | <= 1.0 dB | 0.104 | 0.108 (ss_hot) | yes | extracted core |
| s11_hg | <= -9 dB | -17.85 | -14.89 (ff_cold) | yes | extracted core |
| s11_lg | <= -9 dB | -17.82 | -14.72 (ff_cold) | yes | extracted core |
| nf_hg | <= 4.0 dB | 2.26 | 2.97 (ss_hot) | yes | extracted core |
| step | 8.5 to 11.5 dB | 10.35 | 10.35 (tt) | yes | extracted core |
| ip1db_lg | >= -15 dBm | -4.57 | -5.85 (ss_cold) | yes | extracted core |
| power_hg | <= 8 mW | 3.77 | 3.77 (tt) | yes | extracted core |
| k_hg | >= 1 | 40.6 | 39.9 (ss_hot) | yes | extracted core |
| k_lg | >= 1 | 100 | 96.0 (ss_cold) | yes | extracted core |
| startup | >= 1.3 mA | 1.53 | 1.49 (ss_hot) | yes | extracted core |
| model_gain | <= 0.5 dB | 0.0012 | 0.0049 (ss_hot) | yes | model against extracted core |
| nf_hg_stretch (stretch) | <= 3.3 dB | 2.26 | 2.26 (tt) | yes | extracted core |
| iip3_hg (stretch) | >= -10 dBm | 4.61 | 4.30 (ff_cold) | yes | model |
| imbalance_hg (stretch) | -0.5 to 0.5 dB | -0.64 to 0.68 (3 sigma, 20 samples) | | no | extracted core |
| flat_hg_load | <= 1.0 dB at 120 and 180 fF | 0.65 | 0.70 (ss_cold, 180 fF) | yes | extracted core |
| step_load | 8.5 to 11.5 dB at 120 and 180 fF | 9.64 to 10.33 | 9.34 (ss_cold, 180 fF) | yes | extracted core |
| mu_hg | >= 1 | 1.110 | 1.104 (ss_cold) | yes | extracted core |
| mu_lg | >= 1 | 1.313 | 1.276 (ss_cold) | yes | extracted core |
| bias_id1 | >= 1.3 mA | 1.53 | 1.49 (ss_hot) | yes | extracted core |
| bias_err | -10 to 10 % | 2.07 | 7.77 (ff_cold) | yes | extracted core |
| cm_decay_hg | <= 0.1 | 1.1e-4 | 1.3e-4 (ff_cold) | yes | extracted core |
| cm_decay_lg | <= 0.1 | 1.0e-4 | 1.2e-4 (ff_cold) | yes | extracted core |
| cm_zin_hg | >= 0 ohm | 20.8 | 20.7 (ff_cold) | yes | extracted core |
| cm_zin_lg | >= 0 ohm | 20.8 | 20.7 (ff_cold) | yes | extracted core |
| model_gain_hg | >= 13 dB | 24.42 | 22.53 (ss_hot) | yes | model |
| model_peak_hg | 2.40 to 2.50 GHz | 2.439 | 2.435 (ss_hot) | yes | model |

Rollett K and the Edwards-Sinsky mu are the least from 0.1 to 10 GHz for the
differential mode. mu stays near 1.1 in high gain because the 100 ohm output
port sees the reactive tank, whose reflection is near 0.9. The common mode is
shown stable by a kick through 20 fF into both inputs, whose ringing 4 to 5 ns
later is about 1e-4 of its first nanosecond, and by the common-mode input
impedance, whose real part stays above 20 ohm from 0.1 to 10 GHz.

In the same run, the 20 mismatch samples of the ac testbench at tt give a step
of 10.23 to 10.40 dB (sigma 0.042 dB), because both ranges come from one
amplifier. The gain imbalance between the halves, a stretch goal of the
project, misses its 0.5 dB bound: the samples give a mean of 0.02 dB, a sigma
of 0.22 dB and 3 sigma bounds of -0.64 and 0.68 dB. Three attempts on the
input pair are recorded in Design failures, section 6, and the one kept doubled the
channel length. The budget figures of the same run at tt are a per-side input
resistance of 40.3 ohm, A of 0.81, RL of 676 ohm in high gain and 202 ohm in
low gain, a tank peak at 2.436 GHz, ID1 of 1.53 mA, and a peak signal current
of 0.57 ID1 at -15 dBm in low gain.

The run also plants two designer's slips in copies of the project, and a row
catches each. With the switch-gate driver of the mode buffer fed from the pin
(`tests/faults/mode_ranges_swapped.patch`) the two ranges change places and
the step row fails. With each coupling capacitor returned to its own half's
gate, in the schematic and the drawn core alike (`tests/faults/cc_own_gate.patch`),
LVS still matches, the model's agreement row still reads 0.004 dB, and the
model's own gain row fails at 5.19 dB.

Each block's shortest testbench was also run once at the crossings of the
ranges outside the four corners, by `make crossings`. The corners and results
are in Thorn-wren at the crossings of the ranges, section 5.

## 4. Layout

The drawn core is placed from the kit's PCells by `layout/tw_core.py` (`make
layout` writes `build/layout/tw_core.gds`). M1 and M2 are interleaved in two
finger groups each with shorted dummies at both ends, as are M3 and M4, and
each row is ringed by substrate ties. The right half mirrors the left with p
and n exchanged, so every bus pair crosses once at the axis and both halves
are wired alike. The picture below is drawn by the same script (`make
picture`).

![Drawn core](doc/tw_core.png)

The core's own configuration, `signoff/core.toml`, judges DRC, LVS and the
C-only extraction, and holds the rows below. Its last `signoff run` ended
SIGNOFF PASS: zero DRC errors, an LVS match, every row met and its planted
layout fault caught.

| Row | Limit | Figure | Source |
|---|---|---|---|
| area | | 75.5 um by 56.8 um, 4288 um2 | layout |
| core_zin (per-side input resistance at 2.45 GHz, outputs at AC ground) | 28 to 50 ohm | 34.6 (ff_cold) to 45.5 (ss_hot) | extracted core |
| lu_tie_max (farthest N+ active from a substrate tie) | <= 20 um | 1.7 | layout, `layout/rules.py` |
| wide_space (places closer than the wide-line spacing) | 0 | 0 | layout, `layout/rules.py` |

The kit's KLayout DRC deck, which the sign-off runs, misses cases of the
latch-up tie distance (LU.b) and of the wide-metal spacing rules, so
`layout/rules.py` measures both on the drawn core and fails unless the layout
is the one that was extracted. That gap in the deck stays on the pending list.

## 5. Model

`model/tw_lna.va` is a continuous-time Verilog-A model for OpenVAF (`make
model` compiles it into `build/model/`). Each half holds the input admittance
with Ls's resonance, a transconductance with a third-order term, the output
admittance of the input stage, the tank of each range as R, L and C with
Ld's series loss, an output edge where the cascodes leave saturation, and
white noise referred to the input. The mixer load stays in the testbench.
The model bench (`model/bench.py`, the command bench model of
`signoff/lna.toml`) takes the parameters at each corner from three block runs
through the sign-off's corner header and extracted netlist: the input stage
with its outputs held at AC ground, the tank with Ld and the mixer load in
each range, and the cascodes with the tank driven by a current at dp. It then
runs the model and the transistor amplifier side by side. In the sign-off
run of section 3, the model agrees with the extracted-core amplifier on
high-gain gain at 2.45 GHz within 0.005 dB at every corner, and its
high-gain IIP3, read on its two-tone output where the products have a slope
of 3, is 4.6 dBm at tt (model). The two-tone run of the extracted core at tt
(`make twotone`, outside CI) reads 3.0 dBm. The equations, the parameters at every
corner and the model's S11, noise figure and low-gain P1dB against the
transistors are in the datasheet, section 9.

## 6. Use

`make sim` runs every testbench at tt and prints the results table.
`make test` is the test command: it runs pytest on the measurement code, the
model bench's fits and the rule script, builds the layout and the model, then
runs `signoff run` on each configuration in `signoff/`. `make crossings` runs
the crossings outside CI and rewrites the results table of Thorn-wren at the
crossings of the ranges. `make twotone` runs the two-tone transient of the
transistors at tt, outside CI. `make datasheet` redraws the datasheet's
plots and tables from the last full run of `signoff/lna.toml` and the
two-tone run; like `make tables`, it needs matplotlib, which CI does not
install.

The specification asks for no logic, so the project holds no logic, no logic
testbench and no OpenROAD flow.

`make tables` builds the gm/ID and fT tables from ngspice sweeps
(`sizing/gmid.py`, tables in `build/sizing/`, plot in `doc/gmid_ft.png`).

The project needs `signoff`, the sign-off tool installed on this machine kind,
besides ngspice, OpenVAF, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`.
The last line of a `signoff run` gives the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list (`signoff/pending`), which CI prints. On this release both
configurations end SIGNOFF PASS: `signoff/lna.toml` (every row at four
corners, the model, two planted circuit faults caught) and
`signoff/core.toml` (DRC, LVS and extraction of the drawn core, its rows, one
planted layout fault caught). The pending list still holds the gain imbalance
goal and a gap in the kit's DRC deck, neither of which fails a row.

## 7. Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, sizes explained beside the devices |
| benches/ | ngspice testbenches (tran, ac, sp, noise, p1db, power, startup, cm, core, twotone), the mixer load, and the model bench's block and model decks in benches/model/ |
| measure/ | Python measurement code run after each testbench |
| layout/ | the core's layout script and the latch-up and wide-metal measurement |
| model/ | the Verilog-A model and its bench |
| sizing/ | the gm/ID and fT table generator |
| signoff/ | the sign-off configurations, the locked limits (a copy) and the pending list |
| crossings/ | the configuration of the crossings run, outside CI |
| records/ | the configuration of the two-tone run, outside CI |
| tests/ | pytest tests with their own inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet with its plots and their generators, design review, design failures, crossings, sizing plot and layout picture |
