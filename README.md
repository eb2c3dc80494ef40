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
lumped models with a Q of 10 and sit in the top level only.

```
                 vdd                         vdd
                  |                           |
                 Ld+                         Ld-          hg -> tw_mode -> swb
                  |                           |                              |
  outp <----------+--- tw_tank: Rq, Rlg/2 - PMOS switch - Rlg/2 -------------+
                  |                           |                        ----> outn
                 M3 (vcas)                   M4 (vcas)          tw_cascode
                  | dp                        | dn
                 M1 (gp)                     M2 (gn)            tw_inpair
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

## 3. Results

Every row of the specification's limits and the project's own rows are listed
below with the tt figure and the worst figure over the corners tt, ss_hot,
ff_cold and ss_cold. The figures come from `signoff run signoff/lna.toml`,
simulated on the schematic with estimated wire loads; no layout is drawn yet,
so none comes from an extracted layout or the model. The verdict of that run is
SIGNOFF OPEN, because the model row stands on the pending list.

| Row | Limit | tt | Worst corner | Met | Source |
|---|---|---|---|---|---|
| function_tt | >= 13 dB | 26.7 | 26.7 (tt) | yes | schematic |
| function | >= 13 dB | 26.7 | 25.4 (ss_hot) | yes | schematic |
| gain_hg | >= 13 dB | 26.8 | 25.4 (ss_hot) | yes | schematic |
| flat_hg | <= 1.0 dB | 0.106 | 0.14 (ss_cold) | yes | schematic |
| s11_hg | <= -9 dB | -18.5 | -16.2 (ff_cold) | yes | schematic |
| s11_lg | <= -9 dB | -17.5 | -15.5 (ff_cold) | yes | schematic |
| nf_hg | <= 4.0 dB | 1.95 | 2.47 (ss_hot) | yes | schematic |
| step | 8.5 to 11.5 dB | 10.3 | 10.3 (ss_hot) | yes | schematic |
| ip1db_lg | >= -15 dBm | -5.06 | -6.41 (ss_cold) | yes | schematic |
| power_hg | <= 8 mW | 3.78 | 3.78 (tt) | yes | schematic |
| k_hg | >= 1 | 34.8 | 33.5 (ss_hot) | yes | schematic |
| k_lg | >= 1 | 107 | 107 (tt) | yes | schematic |
| model_gain | <= 0.5 dB | not built | | pending | |
| nf_hg_stretch (stretch) | <= 3.3 dB | 1.95 | 1.95 (tt) | yes | schematic |
| iip3_hg (stretch) | >= -10 dBm | not built | | pending | |
| imbalance_hg (stretch) | -0.5 to 0.5 dB | -1.16 to 1.5 (3 sigma, 20 samples) | | no | schematic |
| startup_id1 | >= 1.3 mA | 1.52 | 1.49 (ss_hot) | yes | schematic |
| bias_id1 | >= 1.3 mA | 1.52 | 1.49 (ss_hot) | yes | schematic |
| bias_err | -10 to 10 % | 1.48 | 4.91 (ff_cold) | yes | schematic |

The least Rollett K from 0.1 to 10 GHz is 34.8 in high gain and 107 in low
gain at tt (33.5 and 107 over the corners) for the differential mode. The
common-mode stability runs are not built yet. The gain imbalance between the halves, a
stretch goal of the project, misses its 0.5 dB bound: 20 mismatch samples at
tt give 3 sigma bounds of -1.16 and 1.50 dB. Almost all of it comes from M1
and M2: with mismatch left in those two devices alone, the same 20 samples
give a sigma of 0.445 dB against 0.443 dB with every device. The budget figures of the same run at tt are
a per-side input resistance of 39.5 ohm, A of 0.88, RL of 860 ohm in high gain
and 256 ohm in low gain, a tank peak at 2.455 GHz, ID1 of 1.52 mA, and a peak
signal current of 0.61 ID1 at -15 dBm in low gain.

## 4. Use

`make sim` runs every testbench at tt and prints the results table.
`make test` is the test command: it runs pytest on the measurement code, then
`signoff run` on each configuration in `signoff/`.

`make tables` builds the gm/ID and fT tables from ngspice sweeps
(`sizing/gmid.py`, tables in `build/sizing/`, plot in `doc/gmid_ft.png`);
the plot needs matplotlib, which CI does not install because no test uses it.

The project needs `signoff`, the sign-off tool installed on this machine kind,
besides ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of a
`signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints.

## 5. Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, sizes explained beside the devices |
| benches/ | ngspice testbenches (tran, ac, sp, noise, p1db, power, startup) and the mixer load |
| measure/ | Python measurement code run after each testbench |
| sizing/ | the gm/ID and fT table generator |
| signoff/ | the sign-off configuration, the locked limits (a copy) and the pending list |
| tests/ | pytest tests of the measurement code and the tables, with their own inputs in tests/cases/ |
| doc/ | design review, design failures, sizing plot |
