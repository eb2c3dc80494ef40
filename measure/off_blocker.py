# -----------------------------------------------------------------------------
# measure/off_blocker.py  off current and isolation under a strong input
# -----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, command
from measure.off import settled_current
from measure.rawfile import read_plot
from measure.tone import check_time, tone

F0          = 2.45e9
WINDOW      = 20e-9
SETTLE_ABS  = 10e-9


def figures(time, ivdd, iref, vin, vout, f0=F0, span=WINDOW):
    time = check_time(time)
    ivdd = np.asarray(ivdd, dtype=float)
    iref = np.asarray(iref, dtype=float)
    last = (time[-1] - span, time[-1])
    before = (time[-1] - 2 * span, time[-1] - span)
    if before[0] < time[0]:
        raise MeasureError(
            f"record of {(time[-1] - time[0]) * 1e9:.6g} ns is shorter than two "
            f"{span * 1e9:.6g} ns windows")

    total, parts = settled_current(time, ivdd, iref, last, before, SETTLE_ABS,
                                   f"the last two {span * 1e9:.6g} ns windows")

    # isolation, differential output over differential input at the tone
    source = abs(tone(time, vin, f0, *last))
    if not source > 0:
        raise MeasureError("no input tone in the last window")
    output = abs(tone(time, vout, f0, *last))
    if not output > 0:
        raise MeasureError("no output tone in the last window")

    return {
        "off_blocker_ua":   total * 1e6,
        "off_isolation_db": 20.0 * np.log10(output / source),
        "ivdd_ua":          parts["ivdd"] * 1e6,
        "iref_ua":          parts["iref"] * 1e6,
        "vin_mv":           source * 1e3,
    }


def options(parser):
    parser.add_argument("--f0", type=float, default=F0, help="tone frequency (Hz)")
    parser.add_argument("--window-ns", type=float, default=WINDOW * 1e9,
                        help="last part of the record that the figures come from (ns)")


def compute(folder, args):
    if not (args.f0 > 0 and args.window_ns > 0):
        raise MeasureError("--f0 and --window-ns must be positive")
    plot = read_plot(folder / "off_blocker.raw")
    vectors = [plot.real(name) for name in ("time", "ivdd", "iref", "vin", "vout")]
    return figures(*vectors, args.f0, args.window_ns * 1e-9)


def main(argv=None):
    return command("measure.off_blocker", compute, options, argv)


if __name__ == "__main__":
    sys.exit(main())
