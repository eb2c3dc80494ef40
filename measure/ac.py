# -----------------------------------------------------------------------------
# measure/ac.py  gain, flatness, step and port figures from ac.raw
# -----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, command
from measure.rawfile import read_plot

F0         = 2.45e9
BAND       = (2.40e9, 2.50e9)
SWEEP      = (2.0e9, 2.9e9)
PINS       = ("inp", "inn", "outp", "outn", "iinp", "iinn")


# =============================================================================
# Figures
# =============================================================================

def check_sweep(freq, low=SWEEP[0], high=SWEEP[1]):
    freq = np.asarray(freq, dtype=float)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency sweep is not increasing")
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(
            f"sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz does not cover "
            f"{low:.6g} to {high:.6g} Hz")
    return freq


def at(freq, values, f):
    """Linear interpolation in frequency, refusing to extrapolate."""
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:.6g} Hz is outside the sweep")
    return float(np.interp(f, freq, values))


def db(values):
    with np.errstate(divide="ignore", invalid="ignore"):
        return 20.0 * np.log10(np.abs(values))


def ratio(numerator, denominator):
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / denominator


def gain_db(dut):
    return db(ratio(dut["outp"] - dut["outn"], dut["inp"] - dut["inn"]))


def flatness_db(freq, gain, low=BAND[0], high=BAND[1]):
    """Largest less smallest gain over [low, high], band edges interpolated."""
    inside = (freq >= low) & (freq <= high)
    values = np.concatenate(([at(freq, gain, low)], gain[inside], [at(freq, gain, high)]))
    return float(values.max() - values.min())


def peak_ghz(freq, gain):
    """Frequency of the largest gain, refined by a parabola through three points."""
    top = int(np.argmax(gain))
    if top == 0 or top == len(gain) - 1:
        raise MeasureError("gain peak lies at the end of the sweep")

    ghz = freq[top - 1:top + 2] / 1e9
    a, b, _ = np.polyfit(ghz - ghz[1], gain[top - 1:top + 2], 2)
    if not a < 0:
        raise MeasureError("gain peak is not a maximum")
    return float(ghz[1] - b / (2.0 * a))


def figures(freq, high, low):
    """Figures from the HG and LG vector sets (dicts of complex arrays by pin)."""
    freq = check_sweep(freq)

    gain_hg = gain_db(high)
    gain_lg = gain_db(low)
    imbalance = db(ratio(high["outp"], high["inp"])) - db(ratio(high["outn"], high["inn"]))
    zin = ratio(high["inp"], high["iinp"]).real
    boost = ratio(-high["gp"], high["inp"]).real
    rl_hg = np.abs(ratio(high["outp"] - high["outn"], high["iinp"] - high["iinn"]))
    rl_lg = np.abs(ratio(low["outp"] - low["outn"], low["iinp"] - low["iinn"]))

    for name, values in (("HG gain", gain_hg), ("LG gain", gain_lg)):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} is not finite over the sweep")

    result = {
        "gain_hg_db":      at(freq, gain_hg, F0),
        "flat_hg_db":      flatness_db(freq, gain_hg),
        "gain_lg_db":      at(freq, gain_lg, F0),
    }
    result["step_db"] = result["gain_hg_db"] - result["gain_lg_db"]
    result.update({
        "imbalance_hg_db": at(freq, imbalance, F0),
        "zin_ohm":         at(freq, zin, F0),
        "a_boost":         at(freq, boost, F0),
        "rl_hg_ohm":       at(freq, rl_hg, F0),
        "rl_lg_ohm":       at(freq, rl_lg, F0),
        "f0_ghz":          peak_ghz(freq, gain_hg),
    })
    return result


# =============================================================================
# Command
# =============================================================================

def read_ac(path):
    """The complex frequency plot of an ac testbench's raw file."""
    plot = read_plot(path)
    if not plot.is_complex:
        raise MeasureError(f"{plot.path}: plot '{plot.name}' is not complex")
    if plot.scale_name.lower() != "frequency":
        raise MeasureError(f"{plot.path}: scale is {plot.scale_name}, not frequency")
    return plot


def compute(folder, args):
    plot = read_ac(folder / "ac.raw")

    # h_gn and l_gp, l_gn are in the contract but no figure uses them
    high = {pin: plot.vector(f"h_{pin}") for pin in PINS + ("gp",)}
    low = {pin: plot.vector(f"l_{pin}") for pin in PINS}
    return figures(plot.scale, high, low)


def main(argv=None):
    return command("measure.ac", compute, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
