# -----------------------------------------------------------------------------
# measure/twotone.py  input third-order intercept from stepped tones
# -----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, command
from measure.p1db import available_dbm
from measure.rawfile import read_plot
from measure.tone import step_windows, tone

F1              = 2.44e9
F2              = 2.46e9
STEP            = 60e-9
WINDOW          = 50e-9
RS              = 100.0
IM3_SLOPE       = 3.0
IM3_TOLERANCE   = 0.3
FUND_SLOPE      = 1.0
FUND_TOLERANCE  = 0.1
BALANCE_DB      = 0.1
FLOOR_MARGIN_DB = 20.0


# =============================================================================
# Steps and tones
# =============================================================================

def product_frequencies(f1, f2):
    return 2 * f1 - f2, 2 * f2 - f1


def check_tones(f1, f2, window):
    if not (f1 > 0 and f2 > 0 and window > 0):
        raise MeasureError("tone frequencies and window must be positive")
    if f1 == f2:
        raise MeasureError(f"both tones are at {f1:.6g} Hz")
    lower, upper = product_frequencies(f1, f2)
    if min(lower, upper) <= 0:
        raise MeasureError(f"tones {f1:.6g} and {f2:.6g} Hz put a third-order product at "
                           f"or below 0 Hz")

    for frequency in (f1, f2, lower, upper):
        periods = window * frequency
        if abs(periods - round(periods)) > 1e-6:
            raise MeasureError(f"window of {window:.6g} s holds {periods:.6g} periods of "
                               f"{frequency:.6g} Hz, not a whole number")


def decibels(amplitude):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(amplitude))


def step_levels(time, emf, vout, f1=F1, f2=F2, step=STEP, window=WINDOW, rs=RS):
    """Per-step input power per tone (dBm), output fundamental and product (dB V).

    floor_db is the product a linear stage would show, from the source's own
    content at the product frequencies.
    """
    check_tones(f1, f2, window)
    windows = step_windows(time, step, window, 0.5 / max(f1, f2))
    if len(windows) < 2:
        raise MeasureError(f"{len(windows)} whole steps in the record, at least 2 needed")

    frequencies = (f1, f2) + product_frequencies(f1, f2)
    source = np.array([[tone(time, emf, frequency, *span) for frequency in frequencies]
                       for span in windows])
    output = np.array([[tone(time, vout, frequency, *span) for frequency in frequencies]
                       for span in windows])

    # tone balance
    if np.any(source[:, :2] == 0):
        raise MeasureError("a step has no source tone")
    source_db = decibels(source)
    output_db = decibels(output)
    imbalance = np.abs(source_db[:, 0] - source_db[:, 1])
    worst = int(np.argmax(imbalance))
    if imbalance[worst] > BALANCE_DB:
        raise MeasureError(f"source tones differ by {imbalance[worst]:.3g} dB in step {worst}, "
                           f"more than {BALANCE_DB} dB")

    fund = output_db[:, :2].mean(axis=1)
    im3 = output_db[:, 2:].max(axis=1)
    floor = fund + source_db[:, 2:].max(axis=1) - source_db[:, :2].mean(axis=1)
    return {
        "pin_dbm": available_dbm(source[:, 0], rs),
        "fund_db": fund,
        "im3_db": im3,
        "floor_db": floor,
    }


# =============================================================================
# Intercept
# =============================================================================

def intercept(pin_dbm, fund_db, im3_db, tolerance=IM3_TOLERANCE, floor_db=None):
    """Input intercept (dBm) from the lowest step pair with slopes of 3 and 1.

    Steps whose product is within FLOOR_MARGIN_DB of floor_db are not used.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    fund = np.asarray(fund_db, dtype=float)
    im3 = np.asarray(im3_db, dtype=float)
    if pin.ndim != 1 or fund.shape != pin.shape or im3.shape != pin.shape:
        raise MeasureError("input power, fundamental and product differ in length")
    if pin.size < 2:
        raise MeasureError(f"{pin.size} steps, at least 2 needed")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input power does not rise from step to step")

    # products at the resampling floor wander by a few dB from step to step and
    # can show a slope of 3 by chance, so steps close to the floor are skipped
    usable = np.isfinite(fund) & np.isfinite(im3)
    if floor_db is not None:
        floor = np.asarray(floor_db, dtype=float)
        if floor.shape != pin.shape:
            raise MeasureError("floor and input power differ in length")
        usable &= ~(im3 < floor + FLOOR_MARGIN_DB)
        if not np.any(usable):
            raise MeasureError(f"third-order products are within {FLOOR_MARGIN_DB:g} dB of "
                               f"the numerical floor in every step")

    # slopes of consecutive pairs
    rise = np.diff(pin)
    with np.errstate(invalid="ignore"):
        im3_slope = np.diff(im3) / rise
        fund_slope = np.diff(fund) / rise
    for index in range(pin.size - 1):
        if not (usable[index] and usable[index + 1]):
            continue
        if (abs(im3_slope[index] - IM3_SLOPE) <= tolerance
                and abs(fund_slope[index] - FUND_SLOPE) <= FUND_TOLERANCE):
            pair = slice(index, index + 2)
            return float(np.mean(pin[pair] + (fund[pair] - im3[pair]) / 2))

    raise MeasureError(f"no step pair has a third-order slope of {IM3_SLOPE:g} +- {tolerance:g} "
                       f"and a fundamental slope of {FUND_SLOPE:g} +- {FUND_TOLERANCE:g}")


# =============================================================================
# Figures
# =============================================================================

def figures(time, emf, vout, f1=F1, f2=F2, step=STEP, window=WINDOW, rs=RS):
    levels = step_levels(time, emf, vout, f1, f2, step, window, rs)
    return {"iip3_dbm": intercept(levels["pin_dbm"], levels["fund_db"], levels["im3_db"],
                                  floor_db=levels["floor_db"])}


# =============================================================================
# Command
# =============================================================================

def options(parser):
    parser.add_argument("--f1", type=float, default=F1, help="first tone (Hz)")
    parser.add_argument("--f2", type=float, default=F2, help="second tone (Hz)")
    parser.add_argument("--step", type=float, default=STEP, help="amplitude step length (s)")
    parser.add_argument("--window", type=float, default=WINDOW,
                        help="analysis window at the end of each step (s)")
    parser.add_argument("--rs", type=float, default=RS, help="differential source resistance (ohm)")


def compute(folder, args):
    if not (args.step > 0 and args.window > 0 and args.rs > 0):
        raise MeasureError("--step, --window and --rs must be positive")
    plot = read_plot(folder / "twotone.raw")
    return figures(plot.real("time"), plot.real("emf"), plot.real("vout"), args.f1, args.f2,
                   args.step, args.window, args.rs)


def main(argv=None):
    return command("measure.twotone", compute, options, argv)


if __name__ == "__main__":
    sys.exit(main())
