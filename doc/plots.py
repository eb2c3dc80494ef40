# -----------------------------------------------------------------------------
# doc/plots.py  datasheet plots from the typical corner's runs
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError                                      # noqa: E402
from measure.ac import db, ratio                                     # noqa: E402
from measure.noise import RS, noise_figure_db                         # noqa: E402
from measure.p1db import staircase_gain                               # noqa: E402
from measure.rawfile import read_plot                                 # noqa: E402
from measure.sp import BAND, edwards_sinsky_mu, gamma_in, load, rollett_k  # noqa: E402
from measure.tran import rising_edge                                  # noqa: E402
from measure.twotone import intercept, step_levels                    # noqa: E402
from measure.wake import gap_db                                       # noqa: E402
from model.bench import P1DB_PERIODS, P1DB_STEP, TWOTONE              # noqa: E402

SPEC         = ROOT / "build/signoff/lna/spec"
TRANSISTORS  = ROOT / "build/signoff/twotone.sim.twotone/spec/twotone/tt/twotone.raw"
OUT          = ROOT / "doc"
CORNER       = "tt"

F0           = 2.45e9
AC_SWEEP     = (1e9, 4e9)
GAIN_SWEEP   = (1e9, 10e9)

# staircase of benches/p1db.sp and step of records/twotone.toml
STEP         = 19.591836735e-9
PERIODS      = 20
TWOTONE_STEP = 70e-9

SIZE         = (6.4, 3.6)
DPI          = 100


# =============================================================================
# Data
# =============================================================================

def run_folder(spec, bench):
    folder = Path(spec) / bench / CORNER
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def model_gain(spec, prefix):
    """Gain curves of the model bench's small-signal run, model or transistors."""
    folder = run_folder(spec, "model")
    curves = {}
    for mode in ("hg", "lg"):
        plot = read_plot(folder / f"{prefix}_{mode}.raw")
        curves[mode] = db(ratio(plot.vector("vout"), plot.vector("vin")))
    return plot.scale, curves


def wake_gap(path, names):
    """Time after the enable edge and the gain gap to the always-on amplifier, per period."""
    plot = read_plot(path)
    time = plot.real("time")
    edge = rising_edge(time, plot.real(names[0]))
    count = int(np.floor((time[-1] - edge) * F0))
    vectors = [plot.real(name) for name in names[1:]]
    gap, _ = gap_db(time, vectors, F0, edge, count)
    return (np.arange(count) + 0.5) / F0, gap


def noise_figure(spec):
    plot = read_plot(run_folder(spec, "noise") / "noise.raw")
    freq, inoise = plot.scale, plot.real("inoise_spectrum")
    return freq, np.array([noise_figure_db(freq, inoise, RS, f) for f in freq])


def s_parameters(spec):
    folder = run_folder(spec, "sp")
    return {mode: load(folder / f"{mode}.s2p") for mode in ("hg", "lg")}


def staircase(path, step, periods):
    plot = read_plot(path)
    pin, gain, _ = staircase_gain(plot.real("time"), plot.real("emf"), plot.real("vout"),
                                  step, periods, F0, RS)
    return pin, gain


def two_tone(path, step):
    plot = read_plot(path)
    levels = step_levels(plot.real("time"), plot.real("emf"), plot.real("vout"),
                         TWOTONE["f1"], TWOTONE["f2"], step, TWOTONE["window"], RS)
    levels["iip3_dbm"] = intercept(levels["pin_dbm"], levels["fund_db"], levels["im3_db"],
                                   floor_db=levels["floor_db"])
    return levels


def read_all(spec, transistors):
    if not Path(transistors).is_file():
        raise MeasureError(f"{transistors}: no such file")
    return {
        "model_tr":      model_gain(spec, "transistors"),
        "model_ac":      model_gain(spec, "model"),
        "wake":          wake_gap(run_folder(spec, "wake") / "wake.raw",
                                  ("en", "emf", "vout", "on_emf", "on_vout")),
        "model_wake":    wake_gap(run_folder(spec, "model") / "model_wake.raw",
                                  ("en", "emf", "vout", "on_emf", "on_vout")),
        "noise":         noise_figure(spec),
        "sp":            s_parameters(spec),
        "p1db":          staircase(run_folder(spec, "p1db") / "p1db.raw", STEP, PERIODS),
        "model_p1db":    staircase(run_folder(spec, "model") / "model_p1db.raw",
                                   P1DB_STEP, P1DB_PERIODS),
        "twotone":       two_tone(transistors, TWOTONE_STEP),
        "model_twotone": two_tone(run_folder(spec, "model") / "model_twotone.raw",
                                  TWOTONE["step"]),
    }


# =============================================================================
# Figures
# =============================================================================

LABELS       = {"hg": "high gain", "lg": "low gain"}
COLOURS      = {"hg": "tab:blue", "lg": "tab:orange"}
SOURCES      = {"transistors": "tab:blue", "model": "0.3"}


def shade_band(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.88", label="2.40 to 2.50 GHz")


def gain_figure(plt, data):
    figure, axes = plt.subplots(figsize=SIZE)
    shade_band(axes)
    for key, style, source in (("model_tr", "-", "transistors"), ("model_ac", "--", "model")):
        freq, curves = data[key]
        for mode in ("hg", "lg"):
            axes.plot(freq / 1e9, curves[mode], style, color=COLOURS[mode],
                      label=f"{LABELS[mode]}, {source}")
    axes.set_xlim(GAIN_SWEEP[0] / 1e9, GAIN_SWEEP[1] / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Voltage gain (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return figure


def match_noise_figure(plt, data):
    figure, (match, noise) = plt.subplots(1, 2, figsize=SIZE)
    shade_band(match)
    for mode in ("hg", "lg"):
        freq, s = data["sp"][mode]
        inside = (freq >= AC_SWEEP[0]) & (freq <= AC_SWEEP[1])
        match.plot(freq[inside] / 1e9, db(gamma_in(s[inside])), color=COLOURS[mode],
                   label=LABELS[mode])
    match.set_xlim(AC_SWEEP[0] / 1e9, AC_SWEEP[1] / 1e9)
    match.set_xlabel("Frequency (GHz)")
    match.set_ylabel("S11 (dB)")
    match.legend(fontsize=8)

    freq, nf = data["noise"]
    shade_band(noise)
    noise.plot(freq / 1e9, nf, color=COLOURS["hg"], label=LABELS["hg"])
    noise.set_xlim(freq[0] / 1e9, freq[-1] / 1e9)
    noise.set_ylim(0, np.ceil(nf.max() + 1))
    noise.set_xlabel("Frequency (GHz)")
    noise.set_ylabel("Noise figure (dB)")
    noise.legend(fontsize=8)

    for axes in (match, noise):
        axes.grid(alpha=0.3)
    return figure


def stability_figure(plt, data):
    figure, axes = plt.subplots(figsize=SIZE)
    for mode in ("hg", "lg"):
        freq, s = data["sp"][mode]
        axes.plot(freq / 1e9, rollett_k(s), color=COLOURS[mode], label=f"K, {LABELS[mode]}")
        axes.plot(freq / 1e9, edwards_sinsky_mu(s), "--", color=COLOURS[mode],
                  label=f"mu, {LABELS[mode]}")
    axes.axhline(1.0, color="black", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(freq[0] / 1e9, freq[-1] / 1e9)
    ticks = [0.1, 0.2, 0.5, 1, 2, 5, 10]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Stability factor")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    return figure


def intercept_lines(levels):
    """Slope-1 and slope-3 lines from the lowest step to the intercept."""
    pin = np.array([levels["pin_dbm"][0], levels["iip3_dbm"]])
    fundamental = levels["fund_db"][0] + pin - pin[0]
    return pin, fundamental, fundamental[-1] + 3 * (pin - pin[-1])


def compression_figure(plt, data):
    figure, (gain, output) = plt.subplots(1, 2, figsize=SIZE)
    for key, style, source in (("p1db", ".-", "transistors"), ("model_p1db", "--", "model")):
        pin, curve = data[key]
        gain.plot(pin, curve, style, color=COLOURS["lg"], label=f"low gain, {source}")
    gain.set_xlabel("Available input power (dBm)")
    gain.set_ylabel("Output over source EMF (dB)")
    gain.legend(fontsize=8)

    for key, source, style in (("twotone", "transistors", {"linestyle": "", "marker": "o"}),
                               ("model_twotone", "model", {"linestyle": "--"})):
        levels = data[key]
        label = f"{source}, IIP3 {levels['iip3_dbm']:+.1f} dBm"
        output.plot(levels["pin_dbm"], levels["fund_db"], color=SOURCES[source], label=label,
                    **style)
        output.plot(levels["pin_dbm"], levels["im3_db"], color=SOURCES[source], **style)
        pin, fundamental, product = intercept_lines(levels)
        for line in (fundamental, product):
            output.plot(pin, line, ":", color="0.5", linewidth=1.0)
    output.plot([], [], ":", color="0.5", linewidth=1.0, label="slopes 1 and 3")

    # curve names beside the model's lowest steps
    model = data["model_twotone"]
    output.text(model["pin_dbm"][0], model["fund_db"][0] + 20, "fundamental", fontsize=8)
    output.text(model["pin_dbm"][2] - 2, model["im3_db"][2] + 12, "IM3", fontsize=8, ha="right")
    output.set_xlabel("Input power per tone (dBm)")
    output.set_ylabel("High-gain output amplitude (dBV)")
    output.legend(fontsize=7, loc="lower right")

    for axes in (gain, output):
        axes.grid(alpha=0.3)
    return figure


def wake_figure(plt, data):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhspan(-0.5, 0.5, color="0.88", label="within 0.5 dB")
    for key, style, source in (("wake", "-", "transistors"), ("model_wake", "--", "model")):
        time, gap = data[key]
        axes.plot(time * 1e9, gap, style, color=SOURCES[source], label=source)
    axes.set_xlim(0, 300)
    axes.set_ylim(-40, 5)
    axes.set_xlabel("Time after the enable edge (ns)")
    axes.set_ylabel("Gain less the always-on gain (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return figure


def draw(data, out, sources):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures = {
        "gain.png":        (gain_figure, sources["spec"]),
        "match_noise.png": (match_noise_figure, sources["spec"]),
        "stability.png":   (stability_figure, sources["spec"]),
        "compression.png": (compression_figure, f"{sources['spec']} and {sources['twotone']}"),
        "wake.png":        (wake_figure, sources["spec"]),
    }
    for name, (build, source) in figures.items():
        figure = build(plt, data)
        figure.set_layout_engine("constrained")
        path = Path(out) / name
        figure.savefig(path, dpi=DPI, metadata={
            "Comment": f"generated by doc/plots.py from {source}; do not edit"})
        plt.close(figure)
        print(f"wrote {display_path(path)}")


# =============================================================================
# Command
# =============================================================================

def display_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the typical corner")
    parser.add_argument("--spec", default=SPEC, metavar="DIR",
                        help="sign-off folder holding BENCH/tt run folders")
    parser.add_argument("--twotone", default=TRANSISTORS, metavar="FILE",
                        help="raw file of the transistors' two-tone run")
    args = parser.parse_args(argv)

    try:
        data = read_all(args.spec, args.twotone)
        draw(data, OUT, {"spec": display_path(args.spec),
                         "twotone": display_path(args.twotone)})
    except (OSError, ValueError) as error:
        print(f"plots: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
