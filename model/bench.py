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
from scipy.special import gammainc

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, command                             # noqa: E402
from measure.ac import at, peak_ghz                                   # noqa: E402
from measure.noise import noise_figure_db                             # noqa: E402
from measure.p1db import compression_point, staircase_gain, step_windows  # noqa: E402
from measure.p1db import figures as p1db_figures                      # noqa: E402
from measure.rawfile import read_plot                                 # noqa: E402
from measure.sp import worst_return_db                                # noqa: E402
from measure.tone import tone                                         # noqa: E402
from measure.tran import rising_edge                                  # noqa: E402
from measure.twotone import figures as twotone_figures                # noqa: E402
from measure.wake import figures as wake_figures                      # noqa: E402
from sizing.gmid import SweepError, kit_files, write_spiceinit         # noqa: E402

DECKS      = ROOT / "benches" / "model"
BENCHES    = ROOT / "benches"
OSDI       = ROOT / "build" / "model" / "tw_lna.osdi"
TOP        = ROOT / "cells" / "tw_lna.sp"
CORE       = ROOT / "cells" / "tw_core.sp"
LOAD       = ROOT / "benches" / "mixer_load.sp"

F0         = 2.45e9
FIT_BAND   = (2.30e9, 2.60e9)
WIDE_BAND  = (1.0e9, 10.0e9)
RS         = 100.0
CLOAD      = 150e-15
IREF       = 50e-6

# source impedance a side of each noise run of the input block
NOISE_SOURCES = {"r50": 50.0, "r25": 25.0, "r100": 100.0, "r50x50": 50.0 + 50.0j}

# differential source resistance of each noise run of the amplifier
NF_SOURCES = {"r100": 100.0, "r50": 50.0, "r200": 200.0}

# steps of the block and model decks, as written in them
INPUT_STEP   = 48 / F0
INPUT_STEPS  = 10
OUTPUT_STEP  = 48 / F0
OUTPUT_STEPS = 16
PERIODS      = 20
TWOTONE      = {"f1": 2.44e9, "f2": 2.46e9, "step": 60e-9, "window": 50e-9}

# staircase of the p1db testbench, which the model's copies
P1DB_STEP    = 48 / F0
P1DB_PERIODS = 20

# equal lags of the model's wake-up
WAKE_POLES = 8

# output drive, a side: 1 mA times 10^(dB/20), -30 to 0 dB
OUTPUT_PEAK  = 1e-3
OUTPUT_START = -30
OUTPUT_PITCH = 2

# the edge fit must follow the output block's compression this closely
EDGE_FIT_DB = 0.05

# steps of the input block swung along its low-gain load line (to 0 dBm, the
# first of input_steps.sp's), the least output voltage at which a step still
# counts, and how closely the stack edge must follow the current it loses
SWING_STEPS    = 9
SWING_FLOOR    = 0.1
STACK_FIT_DB   = 0.1
# the swung block must lose this much before a stack edge is read
STACK_LEAST_DB = 0.3

# compression that the input staircase must show before a limit is read
FLAT_DB = 0.1

# a noise fit whose uncorrelated current comes out below zero by more than this
# part of its total is no two-port
NOISE_SLACK = 1e-3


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
                  ["Xcore", "Xbias", "Xcasb", "Xmode", "XLs"] + ROUTES_IN),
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


# Testbenches of the amplifier include its cells by these names, and the
# model's decks replace them with its parameters and the mixer load.
AMPLIFIER_INCLUDES = ("cells/tw_core.sp", "cells/tw_lna.sp", "benches/mixer_load.sp",
                      "header.spice", "cells.spice", "blocks.spice")
TRANSISTORS = ("header.spice", "cells.spice", "blocks.spice")
MODEL       = ("model_params.spice", "load.spice")


def retarget(text, prefix, model):
    """An amplifier testbench for the transistors or the model, its raw files prefixed."""
    lines = []
    replaced = instances_found = 0
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".include"] and len(fields) == 2 and fields[1] in AMPLIFIER_INCLUDES:
            if not replaced:
                lines.extend(f".include {name}" for name in (MODEL if model else TRANSISTORS))
            replaced += 1
            continue
        if model and fields and fields[0][0] in "Xx" and fields[-1] == "tw_lna":
            line = "N" + line[1:].replace(" tw_lna", " tw_lna_model")
            instances_found += 1
        lines.append(re.sub(r"\bwrite\s+(\w+)\.raw\b", rf"write {prefix}_\1.raw", line))
    if not replaced:
        raise BenchError("testbench includes none of the amplifier's cells")
    if model and not instances_found:
        raise BenchError("testbench holds no instance of tw_lna")
    return "\n".join(lines) + "\n"


FAILURES = re.compile(r"^(error|.*\berror\b:|.*timestep too small|.*singular matrix"
                      r"|.*simulation\(s\) aborted|.*no such vector|.*not found)",
                      re.IGNORECASE | re.MULTILINE)


def start(folder, deck, text=None):
    """Start ngspice on a deck, copied from DECKS unless its text is given."""
    if text is None:
        shutil.copyfile(DECKS / deck, folder / deck)
    else:
        (folder / deck).write_text(text)
    log = folder / f"{Path(deck).stem}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
    return deck, log, process


# KLU warns of a singular matrix at the first operating-point attempt on some
# corners, and ngspice then finds the point by gmin stepping; only a warning
# that no stepping resolves voids the run.
RESOLVED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


def failure_in(text):
    for failure in FAILURES.finditer(text):
        if ("singular matrix" in failure.group(0).lower()
                and RESOLVED.search(text, failure.end())):
            continue
        return failure.group(0).strip()
    return None


def finish(started):
    deck, log, process = started
    code = process.wait()
    failure = failure_in(log.read_text(errors="replace"))
    if code != 0 or failure:
        raise BenchError(f"{deck}: {failure or f'exit code {code}'} (see {log})")


def run(folder, deck, text=None):
    finish(start(folder, deck, text))


def run_amplifier(folder, source, prefix, model):
    """An amplifier testbench run as retargeted, under the name PREFIX_deck."""
    name = f"{prefix}_{source.name}"
    run(folder, name, retarget(source.read_text(), prefix, model))


def raw(folder, name):
    return read_plot(folder / name)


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


def softplus(x, s):
    return np.maximum(x, 0) + s * np.log1p(np.exp(-np.abs(x) / s))


ANGLES = np.linspace(0.0, 2 * np.pi, 720, endpoint=False)


def edge_fundamental(amplitude, vedge, gedge, sedge):
    """In-phase fundamental of the edge current for v = amplitude cos(angle)."""
    v = amplitude * np.cos(ANGLES)
    return 2 * np.mean(-gedge * softplus(-v - vedge, sedge) * np.cos(ANGLES))


def edge_gain_db(amplitudes, total, vedge, gedge, sedge):
    """Output over drive, relative to small signal, with the edge beside total."""
    return np.array([20 * np.log10(abs(total) / abs(total + edge_fundamental(a, vedge, gedge, sedge) / a))
                     for a in amplitudes])


def fit_knee(error, start, tolerance, what):
    """Knee voltage, conductance and softness of an edge, and the worst error (dB).

    error gives the fitted curve less the measured one for a parameter set.
    """
    fit = least_squares(error, start, bounds=([0.0, 0.0, 1e-3], [2.0, 1.0, 0.5]))
    worst = float(np.max(np.abs(fit.fun)))
    if not fit.success or worst > tolerance:
        raise BenchError(f"no {what} within {tolerance} dB (worst {worst:.3f} dB)")
    return [float(value) for value in fit.x], worst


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

    fitted, _ = fit_knee(error, start, EDGE_FIT_DB, "edge follows the output block")
    return fitted


# The stack edge takes the current gstack softplus(-s - vstack, sstack) off the
# output's draw, with s = Re{D exp(j angle)} the output's excursion less the
# input's, D the difference of their tones.

def stack_fundamental(difference, vstack, gstack, sstack):
    """Tone of the stack edge's current for the stack voltage's tone difference."""
    stack = np.real(difference * np.exp(1j * ANGLES))
    current = gstack * softplus(-stack - vstack, sstack)
    return 2 * np.mean(current * np.exp(-1j * ANGLES))


def stack_gain_db(linear, differences, vstack, gstack, sstack):
    """The drawn current's tone less the stack edge's, in dB against the linear draw."""
    return np.array([20 * np.log10(abs(d - stack_fundamental(x, vstack, gstack, sstack))
                                   / abs(d))
                     for d, x in zip(linear, differences)])


def fit_stack(linear, differences, gain_db):
    """vstack, gstack, sstack and worst error (dB) that give the swung block's lost current.

    A block that loses less than STACK_LEAST_DB shows no edge, and gstack is
    zero. linear is the draw a side that the block would take without the edge,
    differences the tones of the output's excursion less the input's, and
    gain_db the draw measured against linear.
    """
    linear = np.asarray(linear, dtype=complex)
    differences = np.asarray(differences, dtype=complex)
    moved = np.asarray(gain_db, dtype=float)
    if moved.min() > -STACK_LEAST_DB:
        # no edge within the swing: gstack of zero, the knee at the largest swing
        return [float(np.max(np.abs(differences))), 0.0, 0.05, float(np.max(np.abs(moved)))]

    # start at the first step that has lost 0.1 dB
    knee = abs(differences[np.nonzero(moved <= -0.1)[0][0]])
    start = [0.8 * knee, 0.25 * float(np.max(np.abs(linear) / np.abs(differences))), 0.05]

    def error(p):
        return stack_gain_db(linear, differences, *p) - moved

    fitted, worst = fit_knee(error, start, STACK_FIT_DB,
                             "stack edge follows the swung input block")
    return fitted + [worst]


def step_tones(plot, names, step, count, periods=PERIODS, f0=F0):
    time = plot.real("time")
    windows = step_windows(time, step, periods, f0)
    if len(windows) < count:
        raise BenchError(f"{plot.path}: {len(windows)} steps, {count} expected")
    return [np.array([tone(time, plot.real(name), f0, *span) for span in windows[:count]])
            for name in names]


def fit_pole(freq, y, low=WIDE_BAND[0], high=WIDE_BAND[1]):
    """gm, Cm and fp of (gm + jwCm) / (1 + jf/fp) over the wide band.

    Written as y = gm + jwCm - jw tau y, the fit is linear in gm, Cm and tau,
    and each point is weighted by 1/|y|.
    """
    w, y = band(freq, y, low, high)
    weight = np.concatenate([1 / np.abs(y)] * 2)
    matrix = np.vstack([np.column_stack([np.ones_like(w), np.zeros_like(w), w * y.imag]),
                        np.column_stack([np.zeros_like(w), w, -w * y.real])])
    values = np.concatenate([y.real, y.imag])
    (gm, cm, tau), *_ = np.linalg.lstsq(matrix * weight[:, None], values * weight, rcond=None)
    if not tau > 0:
        raise BenchError(f"transadmittance has no pole between {low:.4g} and {high:.4g} Hz")
    return float(gm), float(cm), float(1 / (2 * np.pi * tau))


# Each side of the input block carries a series noise voltage e and a current
# into its pin of Ycor e + iu. With a noiseless source Zs a side, the port sees
# e - (Ycor e + iu) Zs behind 1 + Y11 Zs, so the differential short-circuit
# output noise is 2 |Y21 / (1 + Y11 Zs)|^2 (En2 |1 - Ycor Zs|^2 + Iu2 |Zs|^2).

def noise_quantity(density, y11, y21, zs):
    """En2 |1 - Ycor Zs|^2 + Iu2 |Zs|^2 from the output noise density."""
    return density * abs(1 + y11 * zs) ** 2 / (2 * abs(y21) ** 2)


def output_noise(values, y11, y21, zs, f0=F0):
    """Differential short-circuit output noise density of the input block."""
    ycor = values["gcor"] + 1j * 2 * np.pi * f0 * values["ccor"]
    quantity = values["en2"] * abs(1 - ycor * zs) ** 2 + values["in2"] * abs(zs) ** 2
    return 2 * abs(y21) ** 2 * quantity / abs(1 + y11 * zs) ** 2


def fit_noise(y11, y21, densities, f0=F0):
    """en2, in2, gcor and ccor from output noise densities, keyed by source impedance.

    En2 |1 - Ycor Zs|^2 + Iu2 |Zs|^2 = a - 2 (b R - c X) + d |Zs|^2 with a = En2,
    b + jc = En2 Ycor and d = En2 |Ycor|^2 + Iu2, linear in a, b, c and d.
    """
    impedances = [complex(zs) for zs in densities]
    if len(impedances) < 4 or not any(zs.imag for zs in impedances):
        raise BenchError("a noise fit needs four sources, one of them reactive")
    matrix = np.array([[1.0, -2 * zs.real, 2 * zs.imag, abs(zs) ** 2] for zs in impedances])
    values = np.array([noise_quantity(densities[zs], y11, y21, complex(zs)) for zs in densities])
    (a, b, c, d), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    if not a > 0:
        raise BenchError(f"noise fit gives no series voltage ({a:.4g} V^2/Hz)")
    gcor, bcor = b / a, c / a
    uncorrelated = d - a * (gcor ** 2 + bcor ** 2)
    if uncorrelated < -NOISE_SLACK * d:
        raise BenchError(f"noise fit is no two-port: uncorrelated current {uncorrelated:.4g} A^2/Hz")
    return {"en2": float(a), "in2": float(max(uncorrelated, 0.0)), "gcor": float(gcor),
            "ccor": float(bcor / (2 * np.pi * f0))}


def two_port(values, temp=290.0, f0=F0):
    """Fmin (dB), Rn (ohm) and Yopt (S) a side, referred to a source at temp."""
    four_kt = 4 * 1.380649e-23 * temp
    rn = values["en2"] / four_kt
    gu = values["in2"] / four_kt
    # the model's current is Ycor e into the pin, so the usual Ycor is its negative
    gc = -values["gcor"]
    bc = -2 * np.pi * f0 * values["ccor"]
    gopt = math.sqrt(gu / rn + gc ** 2)
    fmin = 1 + 2 * rn * (gopt + gc)
    return 10 * math.log10(fmin), rn, complex(gopt, -bc)


# The output compresses as x (1 + (x/l)^2)^(-q): small signal below the knee
# l, with a third-order term of -q x^3 / l^2, and rising as x^(1 - 2q) far above
# it; a q of 1/2 saturates at l.

def compress(x, knee, slope):
    return x * (1 + (x * x) / (knee * knee)) ** (-slope)


def limiter_gain_db(amplitudes, knee, slope=0.5):
    """Fundamental gain of the compression, relative to small signal, at each amplitude."""
    return np.array([20 * np.log10(2 * np.mean(compress(a * np.cos(ANGLES), knee, slope)
                                               * np.cos(ANGLES)) / a)
                     for a in np.asarray(amplitudes, dtype=float)])


def fit_limiter(amplitudes, gain_db):
    """Knee, slope and worst error (dB) of the compression that follows a staircase.

    A staircase that compresses by less than FLAT_DB shows no knee, and the
    knee is put 100 times above its largest amplitude.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    moved = np.asarray(gain_db, dtype=float) - gain_db[0]
    if moved.min() > -FLAT_DB:
        return 100 * float(amplitudes.max()), 0.5, float(np.max(np.abs(moved)))

    def error(p):
        fitted = limiter_gain_db(amplitudes, math.exp(p[0]), p[1])
        return fitted - fitted[0] - moved

    start = [math.log(amplitudes[np.argmin(moved)]), 0.3]
    fit = least_squares(error, start, bounds=([math.log(0.1 * amplitudes.min()), 0.01],
                                              [math.log(100 * amplitudes.max()), 0.5]))
    if not fit.success:
        raise BenchError(f"no compression curve follows the input staircase ({fit.message})")
    return float(math.exp(fit.x[0])), float(fit.x[1]), float(np.max(np.abs(fit.fun)))


def logistic(x):
    return 0.5 * (1 + np.tanh(0.5 * x))


def headroom(vdd, vhead, shead, khead, vfit):
    """Bias against the supply, 1 at vfit, as the model holds it."""
    return (logistic((vdd - vhead) / shead) / logistic((vfit - vhead) / shead)
            * softplus(1 + khead * (vdd - vfit), 0.01))


def fit_headroom(vdd, current, vfit):
    """vhead, shead and khead from the bias current against the supply."""
    vdd = np.asarray(vdd, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (vdd[-1] >= vdd.max() and current[-1] > 0):
        raise BenchError("supply sweep does not end at the corner's supply with the bias on")
    relative = current / current[-1]
    if relative.min() > 0.5:
        raise BenchError("bias never falls to half over the supply sweep")
    half = vdd[np.nonzero(relative >= 0.5)[0][0]]

    def error(p):
        return headroom(vdd, p[0], p[1], p[2], vfit) - relative

    fit = least_squares(error, [half, 0.05, 0.0], bounds=([0.0, 1e-3, -5.0], [vfit, 0.5, 5.0]))
    if not fit.success:
        raise BenchError(f"no headroom curve follows the supply sweep ({fit.message})")
    return [float(value) for value in fit.x]


def wake_response(time, twake, poles=WAKE_POLES):
    """Bias after the enable edge, through the model's equal lags."""
    return gammainc(poles, np.maximum(np.asarray(time, dtype=float), 0.0) / twake)


def fit_wake(time, current, edge, settled=10e-9):
    """twake and worst error from the bias current after the enable edge."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time[-1] - edge < 2 * settled:
        raise BenchError("wake record ends too soon after the enable edge")
    final = float(np.mean(current[time >= time[-1] - settled]))
    tail = current[time >= time[-1] - settled]
    if not final > 0 or np.ptp(tail) > 0.01 * final:
        raise BenchError(f"input stage has not settled by the end of the wake record "
                         f"({final:.4g} A, moving {np.ptp(tail):.3g} A)")

    # on an even grid, so that the fit weighs time, not the solver's steps
    grid = np.linspace(0.0, time[-1] - edge, 801)
    relative = np.interp(grid + edge, time, current) / final
    scale = 1e-9

    def error(p):
        return wake_response(grid, p[0] * scale) - relative

    rise = grid[np.nonzero(relative >= 0.5)[0][0]] if relative.max() >= 0.5 else grid[-1]
    fit = least_squares(error, [max(rise / WAKE_POLES / scale, 0.1)], bounds=([1e-3], [1e4]))
    if not fit.success:
        raise BenchError(f"no lag follows the wake record ({fit.message})")
    return float(fit.x[0] * scale), float(np.max(np.abs(fit.fun)))


# =============================================================================
# Parameters
# =============================================================================

def operating_point(folder):
    """ID1, the supply current less the reference, and the reference pin's voltage."""
    plot = raw(folder, "input_op.raw")
    idc = -float(plot.real("i(vop)")[0])
    if not idc > 0:
        raise BenchError(f"input stage draws no current ({idc:.4g} A)")
    supply = float(plot.real("i(vdd)")[0]) - IREF
    if not supply > 0:
        raise BenchError(f"input stage draws no supply current ({supply:.4g} A)")
    return idc, supply, float(plot.real("v(iref)")[0])


def at_f0(freq, values):
    return complex(np.interp(F0, freq, values.real), np.interp(F0, freq, values.imag))


def output_admittance(folder):
    """Y22 of the input block, and the sweep's frequencies."""
    freq, _, y21 = admittances(folder, "input_y1.raw")
    y2 = raw(folder, "input_y2.raw")
    if not np.allclose(y2.scale, freq):
        raise BenchError("input block sweeps differ")
    return freq, (y2.vector("iout") - y21 * y2.vector("vin")) / y2.vector("vout")


def swing_gain(folder):
    """Small-signal gain from the source's EMF to one output in low gain, at F0."""
    freq, y11, y21 = admittances(folder, "input_y1.raw")
    _, y22 = output_admittance(folder)
    tank = raw(folder, "tank_lg.raw")
    if not np.allclose(tank.scale, freq):
        raise BenchError("input block and tank sweeps differ")
    load = tank.vector("iout") / tank.vector("vout")
    return -at_f0(freq, y21) / (at_f0(freq, y22 + load) * (1 + RS / 2 * at_f0(freq, y11)))


def swing_drive(folder):
    gain = swing_gain(folder)
    (folder / "swing_drive.spice").write_text(
        f"* output swing of the input block, written by model/bench.py\n"
        f".param gswing = {abs(gain):.9e}\n.param phswing = {np.angle(gain):.9e}\n")


def stack_parameters(folder, vin_held, iout_held, vdd):
    """The stack edge, from the swung input block against the held one, step by step.

    At each step the draw that the swung block would take without the edge is
    the held block's transadmittance at that step times the swung block's
    input, plus Y22 times its output.
    """
    swing = raw(folder, "input_swing.raw")
    vin, vout, iout = step_tones(swing, ("vin", "vout", "iout"), INPUT_STEP, SWING_STEPS)
    freq, y22 = output_admittance(folder)
    # a step counts while the swung output stays above the floor
    kept = np.nonzero(vdd - np.abs(vout) / 2 >= SWING_FLOOR)[0]
    if kept.size < 4:
        raise BenchError(f"{kept.size} steps of the swung input block stay above "
                         f"{SWING_FLOOR} V, 4 needed")
    held = iout_held[:SWING_STEPS] / vin_held[:SWING_STEPS]
    linear = (held * vin + at_f0(freq, y22) * vout) / 2
    gain_db = 20 * np.log10(np.abs(iout / 2) / np.abs(linear))
    return fit_stack(linear[kept], (vout / 2 - vin / 2)[kept], gain_db[kept])


def admittances(folder, name):
    plot = raw(folder, name)
    return plot.scale, plot.vector("iin") / plot.vector("vin"), plot.vector("iout") / plot.vector("vin")


def parameters(folder, cload, vdd):
    values = {}
    values["idc"], values["ion"], viref = operating_point(folder)
    values["rref"] = viref / IREF
    values["iref0"] = IREF

    # input stage, port referred
    freq, y11, y21 = admittances(folder, "input_y1.raw")
    _, y22 = output_admittance(folder)

    values["gin"], values["cin"], values["lin"], values["rin"] = fit_tank(freq, y11)
    values["g22"], values["c22"] = fit_rc(freq, y22)
    wide = raw(folder, "input_wide.raw")
    values["gm"], values["cm"], values["fp"] = fit_pole(
        wide.scale, wide.vector("iout") / wide.vector("vin"))

    # bias dependence, from the same runs with the reference 20 % low
    low = -float(raw(folder, "input_op_low.raw").real("i(vop)")[0])
    ratio = low / values["idc"]
    if not 0 < ratio < 0.95:
        raise BenchError(f"a 20 % lower reference moves ID1 by a ratio of {ratio:.4g}")
    freq_low, y11_low, y21_low = admittances(folder, "input_y1_low.raw")
    if not np.allclose(freq_low, freq):
        raise BenchError("input block sweeps differ")
    gain_ratio = abs(np.interp(F0, freq, y21_low)) / abs(np.interp(F0, freq, y21))
    values["kgm"] = math.log(gain_ratio) / math.log(ratio)
    values["kgin"] = math.log(fit_tank(freq, y11_low)[0] / values["gin"]) / math.log(ratio)

    # headroom
    supply = raw(folder, "input_supply.raw")
    values["vhead"], values["shead"], values["khead"] = fit_headroom(
        supply.scale * vdd, -supply.real("i(vop)"), vdd)
    values["vfit"] = vdd

    # tank in each range, the mixer load taken off
    for mode in ("hg", "lg"):
        plot = raw(folder, f"tank_{mode}.raw")
        if not np.allclose(plot.scale, freq):
            raise BenchError("tank and input block sweeps differ")
        load = plot.vector("iout") / plot.vector("vout") - 2j * np.pi * freq * cload
        fitted = fit_tank(freq, load)
        for name, value in zip(("gt", "ct", "lt", "rt"), fitted):
            values[f"{name}_{mode}"] = value

    # input noise two-port, from the short-circuit output noise of each source
    y11_f0 = at_f0(freq, y11)
    y21_f0 = at_f0(freq, y21)
    densities = {}
    for name, zs in NOISE_SOURCES.items():
        noise = raw(folder, f"input_noise_{name}.raw")
        densities[zs] = float(np.interp(F0, noise.scale, noise.real("onoise_spectrum") ** 2))
    values.update(fit_noise(y11_f0, y21_f0, densities))

    # output compression, from the input block's staircase
    steps = raw(folder, "input_steps.raw")
    vin, iout = step_tones(steps, ("vin", "iout"), INPUT_STEP, INPUT_STEPS)
    amplitudes = abs(y21_f0) * np.abs(vin) / 2
    values["ilim"], values["qlim"], values["limit_err_db"] = fit_limiter(
        amplitudes, 20 * np.log10(np.abs(iout / vin)))

    # stack edge, from the same block swung along its low-gain load line
    values["vstack"], values["gstack"], values["sstack"], values["stack_err_db"] = \
        stack_parameters(folder, vin, iout, vdd)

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

    # wake-up
    wake = raw(folder, "input_wake.raw")
    time = wake.real("time")
    values["twake"], values["wake_err"] = fit_wake(time, wake.real("idrain"),
                                                   rising_edge(time, wake.real("v(en)")))
    return values


MODEL_KEYS = ("gin", "cin", "lin", "rin", "gm", "cm", "fp", "ilim", "qlim", "g22", "c22",
              "gt_hg", "ct_hg", "lt_hg", "rt_hg", "gt_lg", "ct_lg", "lt_lg", "rt_lg",
              "vedge", "gedge", "sedge", "vstack", "gstack", "sstack",
              "en2", "in2", "gcor", "ccor",
              "ion", "kgm", "kgin", "rref", "iref0", "vhead", "shead", "khead", "vfit", "twake")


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
    """Gain and S11 curves, gain at F0, peak, worst S11 in band and NF from each source."""
    result = {}
    for mode in ("hg", "lg"):
        plot = raw(folder, f"{prefix}_{mode}.raw")
        freq = plot.scale
        gain = 20 * np.log10(np.abs(plot.vector("vout") / plot.vector("vin")))
        # iin is the difference of the two pin currents, twice the loop current
        zin = 2 * plot.vector("vin") / plot.vector("iin")
        result[f"freq_{mode}"] = freq
        result[f"curve_{mode}"] = gain
        result[f"gain_{mode}"] = at(freq, gain, F0)
        result[f"s11_{mode}"] = worst_return_db(freq, (zin - RS) / (zin + RS))
        if mode == "hg":
            result["peak_hg"] = peak_ghz(freq, gain)
    for name, rs in NF_SOURCES.items():
        noise = raw(folder, f"{prefix}_noise_{name}.raw")
        result[f"nf_{name}"] = noise_figure_db(noise.scale, noise.real("inoise_spectrum"), rs)
    return result


def staircase(folder, name):
    plot = raw(folder, name)
    return staircase_gain(plot.real("time"), plot.real("emf"), plot.real("vout"),
                          P1DB_STEP, P1DB_PERIODS)


def model_p1db(folder):
    pin, gain, _ = staircase(folder, "model_p1db.raw")
    return compression_point(pin, gain)


def transistor_p1db(folder):
    plot = raw(folder, "transistors_p1db.raw")
    return p1db_figures(plot.real("time"), plot.real("emf"), plot.real("vout"),
                        plot.real("ibias"), plot.real("isig"), step=P1DB_STEP,
                        periods=P1DB_PERIODS)["ip1db_lg_dbm"]


def model_iip3(folder):
    plot = raw(folder, "model_twotone.raw")
    result = twotone_figures(plot.real("time"), plot.real("emf"), plot.real("vout"),
                             TWOTONE["f1"], TWOTONE["f2"], TWOTONE["step"],
                             TWOTONE["window"], RS)
    return result["iip3_dbm"]


def model_wake(folder):
    plot = raw(folder, "model_wake.raw")
    vectors = [plot.real(name) for name in ("time", "en", "emf", "vout", "on_emf", "on_vout")]
    return wake_figures(*vectors)["wake_ns"]


STAIRCASE = re.compile(r"^(\.param (f0|tstep|pstart|pknee|emf0)\b|Bemf\b|tran\b)")


def staircase_lines(text):
    return [" ".join(line.split()) for line in text.splitlines() if STAIRCASE.match(line)]


def check_staircase():
    """The model's staircase must be the p1db testbench's."""
    ours = staircase_lines((DECKS / "model_p1db.sp").read_text())
    theirs = staircase_lines((BENCHES / "p1db.sp").read_text())
    if ours != theirs or not ours:
        raise BenchError("model_p1db.sp's source, staircase or run differs from benches/p1db.sp's")


def check_swing_staircase():
    """The swung input block's staircase must be the held one's, step for step."""
    def source(name):
        return [line for line in staircase_lines((DECKS / name).read_text())
                if not line.startswith("tran ")]
    ours, theirs = source("input_swing.sp"), source("input_steps.sp")
    if ours != theirs or not ours:
        raise BenchError("input_swing.sp's source or staircase differs from input_steps.sp's")


def fit_blocks(folder, header, netlist, vdd, temp, cload):
    """Parameters of the model at this corner, from the block runs."""
    prepare(folder, header, netlist)
    run(folder, "input.sp")
    idc, _, _ = operating_point(folder)
    output_drive(folder, idc)
    for deck in ("input_steps.sp", "tank.sp", "output.sp", "input_wake.sp"):
        run(folder, deck)
    check_swing_staircase()
    swing_drive(folder)
    run(folder, "input_swing.sp")
    values = parameters(folder, cload, vdd)
    write_model(folder, values, vdd, temp)
    return values


def measure(folder, header, netlist, vdd, temp, cload):
    values = fit_blocks(folder, header, netlist, vdd, temp, cload)
    amplifier = DECKS / "amplifier.sp"
    run(folder, "transistors_amplifier.sp", retarget(amplifier.read_text(), "transistors", False))
    run(folder, "model_amplifier.sp", retarget(amplifier.read_text(), "model", True))
    check_staircase()
    for deck in ("model_twotone.sp", "model_p1db.sp"):
        run(folder, deck)
    run(folder, "model_wake.sp", retarget((BENCHES / "wake.sp").read_text(), "model", True))

    model = small_signal(folder, "model")
    circuit = small_signal(folder, "transistors")
    figures = {
        "gain_err_db":     abs(model["gain_hg"] - circuit["gain_hg"]),
        "gain_hg_db":      model["gain_hg"],
        "peak_hg_ghz":     model["peak_hg"],
        "gain_lg_db":      model["gain_lg"],
        "s11_hg_db":       model["s11_hg"],
        "s11_lg_db":       model["s11_lg"],
        "gain_hg_tr_db":   circuit["gain_hg"],
        "gain_lg_tr_db":   circuit["gain_lg"],
        "s11_hg_tr_db":    circuit["s11_hg"],
        "s11_lg_tr_db":    circuit["s11_lg"],
    }

    # noise figure from each source, the 100 ohm one under its old names
    for name in NF_SOURCES:
        label = "nf_hg" if name == "r100" else f"nf_{name}"
        figures[f"{label}_db"] = model[f"nf_{name}"]
        figures[f"{label}_tr_db"] = circuit[f"nf_{name}"]
    figures["nf_source_err_db"] = max(abs(model[f"nf_{name}"] - circuit[f"nf_{name}"])
                                      for name in NF_SOURCES if name != "r100")

    # gain over the wide band, both ranges
    for mode in ("hg", "lg"):
        if not np.allclose(model[f"freq_{mode}"], circuit[f"freq_{mode}"]):
            raise BenchError("model and transistor sweeps differ")
    error = {mode: model[f"curve_{mode}"] - circuit[f"curve_{mode}"] for mode in ("hg", "lg")}
    freq = model["freq_hg"]
    figures["gain_err_1g_db"] = at(freq, error["hg"], WIDE_BAND[0])
    figures["gain_err_10g_db"] = at(freq, error["hg"], WIDE_BAND[1])
    figures["gain_err_wide_db"] = float(max(np.max(np.abs(error[mode])) for mode in error))

    figures.update(parameter_figures(values))

    # A circuit slip can leave a large-signal figure outside its sweep. Such a
    # figure is left out with its reason, so the rows that the slip must fail
    # are still judged; a missing figure under a row shows as not measured.
    for name, reader in (("iip3_hg_dbm", model_iip3), ("ip1db_lg_dbm", model_p1db),
                         ("wake_ns", model_wake)):
        try:
            figures[name] = reader(folder)
        except MeasureError as error:
            print(f"model.bench: {name} left out: {' '.join(str(error).split())}",
                  file=sys.stderr)
    return figures


def compression(folder, header, netlist, vdd, temp, cload):
    """Low-gain P1dB of the model and the transistors on the p1db testbench's staircase.

    The transistors' staircase takes minutes, so it runs beside the block runs.
    """
    prepare(folder, header, netlist)
    transistors = start(folder, "transistors_p1db.sp",
                        retarget((BENCHES / "p1db.sp").read_text(), "transistors", False))
    try:
        fit_blocks(folder, header, netlist, vdd, temp, cload)
        check_staircase()
        run(folder, "model_p1db.sp")
    finally:
        finish(transistors)

    model = model_p1db(folder)
    circuit = transistor_p1db(folder)
    return {"ip1db_lg_dbm": model, "ip1db_lg_tr_dbm": circuit,
            "ip1db_err_db": abs(model - circuit)}


def parameter_figures(values):
    scale = {
        "gin": ("par_gin_ms", 1e3), "cin": ("par_cin_ff", 1e15), "lin": ("par_lin_nh", 1e9),
        "rin": ("par_rin_ohm", 1.0),
        "gm": ("par_gm_ms", 1e3), "cm": ("par_cm_ff", 1e15), "fp": ("par_fp_ghz", 1e-9),
        "ilim": ("par_ilim_ma", 1e3), "qlim": ("par_qlim", 1.0),
        "limit_err_db": ("par_limit_err_db", 1.0),
        "g22": ("par_g22_us", 1e6), "c22": ("par_c22_ff", 1e15),
        "gt_hg": ("par_gt_hg_us", 1e6), "ct_hg": ("par_ct_hg_ff", 1e15),
        "lt_hg": ("par_lt_hg_nh", 1e9), "rt_hg": ("par_rt_hg_ohm", 1.0),
        "gt_lg": ("par_gt_lg_us", 1e6), "ct_lg": ("par_ct_lg_ff", 1e15),
        "lt_lg": ("par_lt_lg_nh", 1e9), "rt_lg": ("par_rt_lg_ohm", 1.0),
        "vedge": ("par_vedge_v", 1.0), "gedge": ("par_gedge_ms", 1e3),
        "sedge": ("par_sedge_mv", 1e3),
        "vstack": ("par_vstack_v", 1.0), "gstack": ("par_gstack_ms", 1e3),
        "sstack": ("par_sstack_mv", 1e3), "stack_err_db": ("par_stack_err_db", 1.0),
        "gcor": ("par_gcor_ms", 1e3), "ccor": ("par_ccor_ff", 1e15),
        "idc": ("par_idc_ma", 1e3), "ion": ("par_ion_ma", 1e3),
        "kgm": ("par_kgm", 1.0), "kgin": ("par_kgin", 1.0), "rref": ("par_rref_kohm", 1e-3),
        "vhead": ("par_vhead_v", 1.0), "shead": ("par_shead_mv", 1e3),
        "khead": ("par_khead_per_v", 1.0),
        "twake": ("par_twake_ns", 1e9), "wake_err": ("par_wake_err", 1.0),
    }
    result = {name: values[key] * factor for key, (name, factor) in scale.items()}
    result["par_en_nv"] = math.sqrt(values["en2"]) * 1e9
    result["par_in_pa"] = math.sqrt(values["in2"]) * 1e12

    # the two-port a side, and its optimum source as a differential impedance
    fmin, rn, yopt = two_port(values)
    zopt = 2 / yopt
    result.update({"par_nfmin_db": fmin, "par_rn_ohm": 2 * rn,
                   "par_zopt_re_ohm": zopt.real, "par_zopt_im_ohm": zopt.imag})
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
    run_all = compression if args.compression else measure
    return run_all(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                   float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")), CLOAD)


def options(parser):
    parser.add_argument("--compression", action="store_true",
                        help="low-gain P1dB of the model against the transistors' only")


def main(argv=None):
    return command("model.bench", compute, options, argv)


if __name__ == "__main__":
    sys.exit(main())
