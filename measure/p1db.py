# -----------------------------------------------------------------------------
# measure/p1db.py  input 1 dB compression from a stepped tone
# -----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, command
from measure.rawfile import read_plot
from measure.tone import step_windows as stepped_windows, tone, window, window_mean

F0              = 2.45e9
STEP            = 16.326530612e-9
PERIODS         = 20
RS              = 100.0
SMALL_STEPS     = 3
PEAK_AT_DBM     = -15.0
PEAK_SPAN_DB    = 0.5


# =============================================================================
# Steps
# =============================================================================

def step_windows(time, step=STEP, periods=PERIODS, f0=F0):
    """Analysis window (t0, t1) of every whole step: its last periods of f0."""
    if not 0 < periods / f0 <= step:
        raise MeasureError(f"{periods} periods do not fit in a {step:.6g} s step")
    return stepped_windows(time, step, periods / f0, slack=0.5 / f0)


def available_dbm(amplitude, rs=RS):
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.abs(amplitude) ** 2 / (8.0 * rs) / 1e-3)


def compression_point(pin, gain, small_steps=SMALL_STEPS):
    """Input power where the gain first falls 1 dB below its small-signal value."""
    pin = np.asarray(pin, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(gain) <= small_steps:
        raise MeasureError(f"{len(gain)} steps, more than {small_steps} needed")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input power does not rise from step to step")

    target = np.mean(gain[:small_steps]) - 1.0
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasureError("gain never falls 1 dB below its small-signal value in the sweep")
    index = int(below[0])
    if index == 0:
        raise MeasureError("gain of the first step is already 1 dB compressed")

    fraction = (target - gain[index - 1]) / (gain[index] - gain[index - 1])
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))


def peak_ratio(time, signal, bias, windows, pin, level=PEAK_AT_DBM, span=PEAK_SPAN_DB):
    """Peak signal current over I0 in the step nearest level dBm.

    I0 is the mean bias current of the first step, and the peak is taken about
    the signal current's own mean in the step.
    """
    pin = np.asarray(pin, dtype=float)
    nearest = int(np.argmin(np.abs(pin - level)))
    if abs(pin[nearest] - level) > span:
        raise MeasureError(f"no step within {span} dB of {level} dBm (nearest {pin[nearest]:.3f})")

    quiescent = window_mean(time, bias, *windows[0])
    if not quiescent > 0:
        raise MeasureError(f"quiescent drain current {quiescent:.6g} A is not positive")

    # the step is half open, so the point at its end belongs to the next one;
    # the centre is time-weighted, because a plain mean of uneven steps is off by 1 %
    centre = window_mean(time, signal, *windows[nearest])
    _, values = window(time, signal, *windows[nearest])
    values = values[:-1]
    return float(np.max(np.abs(values - centre)) / quiescent)


# =============================================================================
# Figures
# =============================================================================

def staircase_gain(time, emf, vout, step=STEP, periods=PERIODS, f0=F0, rs=RS):
    """Available input power (dBm) and gain vout / emf (dB) of every whole step."""
    windows = step_windows(time, step, periods, f0)
    source = np.array([tone(time, emf, f0, *span) for span in windows])
    output = np.array([tone(time, vout, f0, *span) for span in windows])
    if np.any(source == 0):
        raise MeasureError("a step has no source tone")

    with np.errstate(divide="ignore"):
        gain = 20.0 * np.log10(np.abs(output / source))
    return available_dbm(source, rs), gain, windows


def figures(time, emf, vout, ibias, isig, f0=F0, step=STEP, periods=PERIODS, rs=RS):
    pin, gain, windows = staircase_gain(time, emf, vout, step, periods, f0, rs)
    return {
        "ip1db_lg_dbm": compression_point(pin, gain),
        "ipk_over_id1": peak_ratio(time, isig, ibias, windows, pin),
    }


# =============================================================================
# Command
# =============================================================================

def options(parser):
    parser.add_argument("--step", type=float, default=STEP, help="amplitude step length (s)")
    parser.add_argument("--f0", type=float, default=F0, help="tone frequency (Hz)")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help="periods analysed at the end of each step")
    parser.add_argument("--rs", type=float, default=RS,
                        help="source resistance for the available power (ohm)")


def compute(folder, args):
    if not (args.step > 0 and args.f0 > 0 and args.periods > 0):
        raise MeasureError("--step, --f0 and --periods must be positive")
    if not 0 < args.rs < np.inf:
        raise MeasureError(f"--rs {args.rs} is not a positive source resistance")
    plot = read_plot(folder / "p1db.raw")
    return figures(plot.real("time"), plot.real("emf"), plot.real("vout"), plot.real("ibias"),
                   plot.real("isig"), args.f0, args.step, args.periods, args.rs)


def main(argv=None):
    return command("measure.p1db", compute, options, argv)


if __name__ == "__main__":
    sys.exit(main())
