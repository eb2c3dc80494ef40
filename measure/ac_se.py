# -----------------------------------------------------------------------------
# measure/ac_se.py  gain and balance figures from ac_se.raw
# -----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, command
from measure.ac import F0, at, check_sweep, db, flatness_db, peak_ghz, ratio, read_ac

SWEEP       = (1.0e9, 4.0e9)
PINS        = ("rfin", "inp", "inn", "outp", "outn")

# a linear sweep's end points can land a rounding step inside the nominal span
ROUNDING    = 1e-9


# =============================================================================
# Figures
# =============================================================================

def balance(freq, plus, minus, f0=F0):
    """Amplitude (dB) and phase (degrees from 180) of plus against minus at f0.

    Both are distances from a perfect balance, so neither has a sign. The phase
    is unwrapped over the sweep before it is interpolated, so a pair that
    passes through opposition between two points reads near 0 and not near 360.
    """
    quotient = ratio(plus, minus)
    if not np.all(np.isfinite(quotient)) or not np.all(quotient != 0):
        raise MeasureError("a side of the pair is zero or not finite over the sweep")

    amplitude = at(freq, db(quotient), f0)
    offset = np.degrees(np.unwrap(np.angle(-quotient)))
    phase = (at(freq, offset, f0) + 180.0) % 360.0 - 180.0
    return abs(amplitude), abs(phase)


def gain_db(dut):
    return db(ratio(dut["outp"] - dut["outn"], dut["rfin"]))


def figures(freq, high, low):
    """Figures from the HG and LG vector sets (dicts of complex arrays by pin)."""
    freq = check_sweep(freq, SWEEP[0] * (1 + ROUNDING), SWEEP[1] * (1 - ROUNDING))

    gain_hg = gain_db(high)
    gain_lg = gain_db(low)
    for name, values in (("HG gain", gain_hg), ("LG gain", gain_lg)):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} is not finite over the sweep")

    result = {
        "gain_hg_db":   at(freq, gain_hg, F0),
        "flat_hg_db":   flatness_db(freq, gain_hg),
        "gain_lg_db":   at(freq, gain_lg, F0),
    }
    result["step_db"] = result["gain_hg_db"] - result["gain_lg_db"]
    result["f0_ghz"] = peak_ghz(freq, gain_hg)

    for prefix, plus, minus in (("", "outp", "outn"), ("in_", "inp", "inn")):
        for name, dut in (("hg", high), ("lg", low)):
            try:
                amplitude, phase = balance(freq, dut[plus], dut[minus])
            except MeasureError as error:
                raise MeasureError(f"{plus} against {minus}, {name}: {error}") from None
            result[f"{prefix}balance_amp_{name}_db"] = amplitude
            result[f"{prefix}balance_phase_{name}_deg"] = phase
    return result


# =============================================================================
# Command
# =============================================================================

def compute(folder, args):
    plot = read_ac(folder / "ac_se.raw")

    # h_irfin and l_irfin are in the contract but no figure uses them
    high = {pin: plot.vector(f"h_{pin}") for pin in PINS}
    low = {pin: plot.vector(f"l_{pin}") for pin in PINS}
    return figures(plot.scale, high, low)


def main(argv=None):
    return command("measure.ac_se", compute, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
