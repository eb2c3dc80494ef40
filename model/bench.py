#!/usr/bin/env python3
# =============================================================================
# bench.py  model parameters from block runs, model against transistors
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, command                             # noqa: E402
from measure.ac import at, peak_ghz                                   # noqa: E402
from measure.noise import noise_figure_db                             # noqa: E402
from measure.p1db import compression_point, staircase_gain, step_windows  # noqa: E402
from measure.rawfile import read_plot                                 # noqa: E402
from measure.sp import worst_return_db                                # noqa: E402
from measure.tone import tone                                         # noqa: E402
from measure.twotone import figures as twotone_figures                # noqa: E402
from sizing.gmid import SweepError, kit_files, write_spiceinit         # noqa: E402

DECKS      = ROOT / "benches" / "model"
OSDI       = ROOT / "build" / "model" / "tw_lna.osdi"
TOP        = ROOT / "cells" / "tw_lna.sp"
CORE       = ROOT / "cells" / "tw_core.sp"
LOAD       = ROOT / "benches" / "mixer_load.sp"

F0         = 2.45e9
FIT_BAND   = (2.30e9, 2.60e9)
RS         = 100.0
CLOAD      = 150e-15

# steps of the block and model decks, as written in them
INPUT_STEP   = 48 / F0
INPUT_STEPS  = 7
OUTPUT_STEP  = 48 / F0
OUTPUT_STEPS = 16
PERIODS      = 20
P1DB_STEP    = 24 / F0
P1DB_PERIODS = 16
TWOTONE      = {"f1": 2.44e9, "f2": 2.46e9, "step": 60e-9, "window": 50e-9}

# output drive, a side: 1 mA times 10^(dB/20), -30 to 0 dB
OUTPUT_PEAK  = 1e-3
OUTPUT_START = -30
OUTPUT_PITCH = 2

# the edge fit must follow the output block's compression this closely
EDGE_FIT_DB = 0.05

# a cubic a x + b x^3 has its fundamental 1 dB down where (3/4)(b/a) A^2 is this
ONE_DB = 10 ** (-1 / 20) - 1

# compression that a sweep must show before its third-order term is read
FLAT_DB = 0.01


class BenchError(MeasureError):
    pass


# =============================================================================
# Blocks cut from the top level
# =============================================================================
# Each block is made of the top level's own instance lines, so a change to a
# value there reaches the block runs too.

ROUTES_IN  = ["Cw_inp", "Cw_inn", "Cw_gp", "Cw_gn", "Cw_vcas", "Cw_icas", "Cw_swb", "Cw_pd"]
ROUTES_OUT = ["Cw_outp", "Cw_outn", "Cw_vcas", "Cw_icas", "Cw_swb", "Cw_pd"]

# The input block holds its outputs on sources, so the output routes belong to
# the tank and the cascode blocks only; counted in both, they would reach the
# model twice. The cascode block has no input pair, so its gate routes would
# hang on Rb alone, where they left ngspice a singular matrix at ff_cold.
BLOCKS = {
    "tw_input":  ("inp inn outp outn hg en iref vdd vss",
                  ["Xcore", "Xbias", "Xcasb", "Xmode", "XLs_p", "XLs_n"] + ROUTES_IN),
    "tw_load":   ("outp outn hg en vdd vss",
                  ["Xtank", "Xmode", "XLd_p", "XLd_n", "Cw_outp", "Cw_outn", "Cw_swb", "Cw_pd"]),
    "tw_output": ("dp dn outp outn hg en iref vdd vss",
                  ["Xcascode", "Xbias", "Xcasb", "Xtank", "Xmode", "XLd_p", "XLd_n"] + ROUTES_OUT),
}


def subckt_body(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subcircuit {name}")
    return match.group(0)


def instances(text):
    lines = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XxCc":
            lines[fields[0]] = line
    return lines


def subckt_parameters(text, name):
    """The name=value defaults on a subcircuit's header line."""
    header = subckt_body(text, name).splitlines()[0]
    return " ".join(field for field in header.split()[2:] if "=" in field)


def block_netlist(top_text, core_text, load_text):
    top = subckt_body(top_text, "tw_lna")
    found = instances(top)
    found.update(instances(subckt_body(core_text, "tw_core")))
    defaults = subckt_parameters(top_text, "tw_lna")

    parts = [top, subckt_body(load_text, "mixer_load")]
    for name, (ports, members) in BLOCKS.items():
        missing = [member for member in members if member not in found]
        if missing:
            raise BenchError(f"block {name}: no instance {', '.join(missing)} in the top level")
        parts.append(f".subckt {name} {ports} {defaults}".rstrip() + "\n"
                     + "\n".join(found[member] for member in members)
                     + f"\n.ends {name}")
    return "\n\n".join(parts) + "\n"


# =============================================================================
# Runs
# =============================================================================

def prepare(folder, header, netlist):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing: run make model first")
    try:
        _, kit_osdi = kit_files()
    except SweepError as error:
        raise BenchError(str(error)) from None
    write_spiceinit(folder, kit_osdi + [OSDI])

    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        source = Path(source)
        if not source.is_file():
            raise BenchError(f"{source} does not exist")
        if source.resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)

    blocks = block_netlist(TOP.read_text(), CORE.read_text(), LOAD.read_text())
    (folder / "blocks.spice").write_text(blocks)
    (folder / "load.spice").write_text(subckt_body(LOAD.read_text(), "mixer_load") + "\n")


FAILURES = re.compile(r"^(error|.*\berror\b:|.*timestep too small|.*singular matrix"
                      r"|.*simulation\(s\) aborted|.*no such vector|.*not found)",
                      re.IGNORECASE | re.MULTILINE)


def run(folder, deck):
    shutil.copyfile(DECKS / deck, folder / deck)
    log = folder / f"{Path(deck).stem}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failure = FAILURES.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {result.returncode}"
        raise BenchError(f"{deck}: {reason} (see {log})")


def raw(folder, name):
    return read_plot(folder / name)


# =============================================================================
# Fits
# =============================================================================

def band(freq, values, low=FIT_BAND[0], high=FIT_BAND[1]):
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 5:
        raise BenchError(f"fewer than five points between {low:.4g} and {high:.4g} Hz")
    return 2 * np.pi * freq[inside], values[inside]


def fit_tank(freq, y):
    """G, C, L and r of G + jwC + 1/(r + jwL) over the fit band.

    The inductor's series loss gives the tank's conductance its fall with
    frequency, which sets where a tank of Q near 3 peaks.
    """
    w, y = band(freq, y)
    centre = 2 * np.pi * F0

    # start from the lossless fit, columns scaled to the band centre
    (c_scaled, inverse_scaled), *_ = np.linalg.lstsq(
        np.column_stack([w / centre, -centre / w]), y.imag, rcond=None)
    if not inverse_scaled > 0:
        raise BenchError("admittance is not inductive below resonance: no L to fit")
    start = np.array([np.mean(y.real), c_scaled, 1 / inverse_scaled, 0.05])

    # fitted in units of the admittance at the band centre
    scale = abs(np.mean(y))

    def error(p):
        g, c, l, r = p
        ratio = (g + 1j * c * w / centre + 1 / (r + 1j * l * w / centre) - y) / scale
        return np.concatenate([ratio.real, ratio.imag])

    fit = least_squares(error, start, x_scale="jac")
    g, c, l, r = fit.x
    if not (fit.success and g > 0 and l > 0 and r >= 0):
        raise BenchError(f"no physical fit of G, C, L and r ({fit.message})")
    return float(g), float(c / centre), float(l / centre), float(r)


def fit_rc(freq, y):
    """G and C of G + jwC over the fit band."""
    w, y = band(freq, y)
    return float(np.mean(y.real)), float(np.dot(w, y.imag) / np.dot(w, w))


def tank_y(parameters, w):
    g, c, l, r = parameters
    return g + 1j * w * c + 1 / (r + 1j * w * l)


def one_db_level(level, gain_db):
    """Level (a squared amplitude) where the gain has fallen 1 dB from the first step."""
    with np.errstate(divide="ignore"):
        decibels = 10 * np.log10(np.asarray(level, dtype=float))
    return float(10 ** (compression_point(decibels, gain_db, small_steps=1) / 10))


def cubic_level(level, gain_db):
    """Level at which a cubic would be 1 dB compressed, and whether the sweep got there.

    A block that stays within 1 dB over its sweep (as a faulty one can) is
    read from its last step by the cubic law; one that moves by less than
    FLAT_DB shows no third-order term, and gives inf.
    """
    gain_db = np.asarray(gain_db, dtype=float)
    moved = gain_db - gain_db[0]
    if moved.min() <= -1.0:
        return one_db_level(level, gain_db), True
    if moved[-1] > -FLAT_DB:
        return math.inf, False
    return float(level[-1] * ONE_DB / (10 ** (moved[-1] / 20) - 1)), False


def softplus(x, s):
    return np.where(x > 0, x + s * np.log1p(np.exp(-np.abs(x) / s)), s * np.log1p(np.exp(x / s)))


ANGLES = np.linspace(0.0, 2 * np.pi, 720, endpoint=False)


def edge_fundamental(amplitude, vedge, gedge, sedge):
    """In-phase fundamental of the edge current for v = amplitude cos(angle)."""
    v = amplitude * np.cos(ANGLES)
    return 2 * np.mean(-gedge * softplus(-v - vedge, sedge) * np.cos(ANGLES))


def edge_gain_db(amplitudes, total, vedge, gedge, sedge):
    """Output over drive, relative to small signal, with the edge beside total."""
    return np.array([20 * np.log10(abs(total) / abs(total + edge_fundamental(a, vedge, gedge, sedge) / a))
                     for a in amplitudes])


def fit_edge(amplitudes, gain_db, total):
    """vedge, gedge and sedge that give the output block's compression."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    moved = np.asarray(gain_db, dtype=float) - gain_db[0]
    if moved.min() > -1.0:
        raise BenchError(f"the output sweep never compresses by 1 dB (least {moved.min():.3f} dB)")

    # start at the first step compressed by 0.1 dB
    knee = amplitudes[np.nonzero(moved <= -0.1)[0][0]]
    start = [0.8 * knee, abs(total), 0.1 * knee]

    def error(p):
        return edge_gain_db(amplitudes, total, *p) - moved

    fit = least_squares(error, start, bounds=([0.0, 0.0, 1e-3], [2.0, 1.0, 0.5]))
    worst = float(np.max(np.abs(fit.fun)))
    if not fit.success or worst > EDGE_FIT_DB:
        raise BenchError(f"no edge follows the output block within {EDGE_FIT_DB} dB "
                         f"(worst {worst:.3f} dB)")
    return [float(value) for value in fit.x]


def step_tones(plot, names, step, count, periods=PERIODS, f0=F0):
    time = plot.real("time")
    windows = step_windows(time, step, periods, f0)
    if len(windows) < count:
        raise BenchError(f"{plot.path}: {len(windows)} steps, {count} expected")
    return [np.array([tone(time, plot.real(name), f0, *span) for span in windows[:count]])
            for name in names]


# =============================================================================
# Parameters
# =============================================================================

def bias_current(folder):
    """ID1 from the input block's operating point, the current that vop feeds."""
    current = -float(raw(folder, "input_op.raw").real("i(vop)")[0])
    if not current > 0:
        raise BenchError(f"input stage draws no current ({current:.4g} A)")
    return current


def parameters(folder, cload):
    values = {"idc": bias_current(folder)}

    # input stage, port referred
    y1 = raw(folder, "input_y1.raw")
    freq = y1.scale
    y11 = y1.vector("iin") / y1.vector("vin")
    y21 = y1.vector("iout") / y1.vector("vin")
    y2 = raw(folder, "input_y2.raw")
    if not np.allclose(y2.scale, freq):
        raise BenchError("input block sweeps differ")
    y22 = (y2.vector("iout") - y21 * y2.vector("vin")) / y2.vector("vout")

    values["gin"], values["cin"], values["lin"], values["rin"] = fit_tank(freq, y11)
    values["gm"], values["cm"] = fit_rc(freq, y21)
    values["g22"], values["c22"] = fit_rc(freq, y22)

    # tank in each range, the mixer load taken off
    for mode in ("hg", "lg"):
        plot = raw(folder, f"tank_{mode}.raw")
        if not np.allclose(plot.scale, freq):
            raise BenchError("tank and input block sweeps differ")
        load = plot.vector("iout") / plot.vector("vout") - 2j * np.pi * freq * cload
        fitted = fit_tank(freq, load)
        for name, value in zip(("gt", "ct", "lt", "rt"), fitted):
            values[f"{name}_{mode}"] = value

    # input noise, port referred, a side
    noise = raw(folder, "input_noise.raw")
    density = float(np.interp(F0, noise.scale, noise.real("onoise_spectrum") ** 2))
    values["en2"] = density / (2 * abs(np.interp(F0, freq, y21)) ** 2)

    # input-side third order: i = ilin (1 + k3in ilin^2) with the block's own
    # 1 dB compression point
    steps = raw(folder, "input_steps.raw")
    vin, iout = step_tones(steps, ("vin", "iout"), INPUT_STEP, INPUT_STEPS)
    linear = np.abs(np.interp(F0, freq, y21)) * np.abs(vin) / 2
    gain = 20 * np.log10(np.abs(iout / vin))
    level, values["input_1db_in_sweep"] = cubic_level(linear ** 2, gain)
    values["k3in"] = 4 / 3 * ONE_DB / level

    # output edge, fitted to the output block's compression beside the model's
    # own output admittance
    steps = raw(folder, "output_steps.raw")
    drive, vout = step_tones(steps, ("drive", "vout"), OUTPUT_STEP, OUTPUT_STEPS)
    side = np.abs(vout) / 2
    w = 2 * np.pi * F0
    total = (values["g22"] + 1j * w * values["c22"] + 1j * w * cload
             + tank_y([values[f"{name}_hg"] for name in ("gt", "ct", "lt", "rt")], w))
    values["vedge"], values["gedge"], values["sedge"] = fit_edge(
        side, 20 * np.log10(side / np.abs(drive)), total)
    return values


MODEL_KEYS = ("gin", "cin", "lin", "rin", "gm", "cm", "k3in", "g22", "c22",
              "gt_hg", "ct_hg", "lt_hg", "rt_hg", "gt_lg", "ct_lg", "lt_lg", "rt_lg",
              "vedge", "gedge", "sedge", "en2")


def write_model(folder, values, vdd, temp):
    card = "\n".join(f"+ {key:<6} = {values[key]:.9e}" for key in MODEL_KEYS)
    (folder / "model_params.spice").write_text(
        f"* model parameters at this corner, written by model/bench.py\n"
        f".temp {temp}\n.param vdd = {vdd}\n.model tw_lna_model tw_lna\n{card}\n")


def output_drive(folder, idc):
    (folder / "output_drive.spice").write_text(
        f"* output block drive, written by model/bench.py\n"
        f".param idc = {idc:.9e}\n.param ipeak0 = {OUTPUT_PEAK:.6e}\n"
        f".param pstart = {OUTPUT_START}\n.param pstep = {OUTPUT_PITCH}\n")


# =============================================================================
# Figures
# =============================================================================

def small_signal(folder, prefix):
    """Gain at F0, peak, worst S11 in band and NF, from PREFIX_hg/lg/noise raws."""
    result = {}
    for mode in ("hg", "lg"):
        plot = raw(folder, f"{prefix}_{mode}.raw")
        freq = plot.scale
        gain = 20 * np.log10(np.abs(plot.vector("vout") / plot.vector("vin")))
        # iin is the difference of the two pin currents, twice the loop current
        zin = 2 * plot.vector("vin") / plot.vector("iin")
        result[f"gain_{mode}"] = at(freq, gain, F0)
        result[f"s11_{mode}"] = worst_return_db(freq, (zin - RS) / (zin + RS))
        if mode == "hg":
            result["peak_hg"] = peak_ghz(freq, gain)
    noise = raw(folder, f"{prefix}_noise.raw")
    result["nf_hg"] = noise_figure_db(noise.scale, noise.real("inoise_spectrum"), RS)
    return result


def model_p1db(folder):
    plot = raw(folder, "model_p1db.raw")
    pin, gain, _ = staircase_gain(plot.real("time"), plot.real("emf"), plot.real("vout"),
                                  P1DB_STEP, P1DB_PERIODS, F0, RS)
    return compression_point(pin, gain)


def model_iip3(folder):
    plot = raw(folder, "model_twotone.raw")
    result = twotone_figures(plot.real("time"), plot.real("emf"), plot.real("vout"),
                             TWOTONE["f1"], TWOTONE["f2"], TWOTONE["step"],
                             TWOTONE["window"], RS)
    return result["iip3_dbm"]


def measure(folder, header, netlist, vdd, temp, cload):
    prepare(folder, header, netlist)
    run(folder, "input.sp")
    output_drive(folder, bias_current(folder))
    for deck in ("tank.sp", "output.sp", "amplifier.sp"):
        run(folder, deck)
    values = parameters(folder, cload)

    write_model(folder, values, vdd, temp)
    for deck in ("model_ac.sp", "model_twotone.sp", "model_p1db.sp"):
        run(folder, deck)

    model = small_signal(folder, "model")
    circuit = small_signal(folder, "amplifier")
    figures = {
        "gain_err_db":     abs(model["gain_hg"] - circuit["gain_hg"]),
        "gain_hg_db":      model["gain_hg"],
        "peak_hg_ghz":     model["peak_hg"],
        "gain_lg_db":      model["gain_lg"],
        "s11_hg_db":       model["s11_hg"],
        "s11_lg_db":       model["s11_lg"],
        "nf_hg_db":        model["nf_hg"],
        "gain_hg_tr_db":   circuit["gain_hg"],
        "gain_lg_tr_db":   circuit["gain_lg"],
        "s11_hg_tr_db":    circuit["s11_hg"],
        "s11_lg_tr_db":    circuit["s11_lg"],
        "nf_hg_tr_db":     circuit["nf_hg"],
    }
    figures.update(parameter_figures(values))

    # A circuit slip can leave a large-signal figure outside its sweep. Such a
    # figure is left out with its reason, so the rows that the slip must fail
    # are still judged; a missing figure under a row shows as not measured.
    for name, reader in (("iip3_hg_dbm", model_iip3), ("ip1db_lg_dbm", model_p1db)):
        try:
            figures[name] = reader(folder)
        except MeasureError as error:
            print(f"model.bench: {name} left out: {' '.join(str(error).split())}",
                  file=sys.stderr)
    return figures


def parameter_figures(values):
    scale = {
        "gin": ("par_gin_ms", 1e3), "cin": ("par_cin_ff", 1e15), "lin": ("par_lin_nh", 1e9),
        "rin": ("par_rin_ohm", 1.0),
        "gm": ("par_gm_ms", 1e3), "cm": ("par_cm_ff", 1e15),
        "k3in": ("par_k3in_per_ma2", 1e-6),
        "g22": ("par_g22_us", 1e6), "c22": ("par_c22_ff", 1e15),
        "gt_hg": ("par_gt_hg_us", 1e6), "ct_hg": ("par_ct_hg_ff", 1e15),
        "lt_hg": ("par_lt_hg_nh", 1e9), "rt_hg": ("par_rt_hg_ohm", 1.0),
        "gt_lg": ("par_gt_lg_us", 1e6), "ct_lg": ("par_ct_lg_ff", 1e15),
        "lt_lg": ("par_lt_lg_nh", 1e9), "rt_lg": ("par_rt_lg_ohm", 1.0),
        "vedge": ("par_vedge_v", 1.0), "gedge": ("par_gedge_ms", 1e3),
        "sedge": ("par_sedge_mv", 1e3),
        "idc": ("par_idc_ma", 1e3),
    }
    result = {name: values[key] * factor for key, (name, factor) in scale.items()}
    result["par_en_nv"] = math.sqrt(values["en2"]) * 1e9
    result["par_input_1db_in_sweep"] = float(values["input_1db_in_sweep"])
    return result


# =============================================================================
# Command
# =============================================================================

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def compute(folder, args):
    return measure(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                   float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")), CLOAD)


def main(argv=None):
    return command("model.bench", compute, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
