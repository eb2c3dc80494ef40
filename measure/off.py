# -----------------------------------------------------------------------------
# measure/off.py  off current, supply plus reference, from off.raw
# -----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, command
from measure.rawfile import read_plot
from measure.tone import check_time, window_mean

TAIL        = 0.25
SETTLE_REL  = 0.10
SETTLE_ABS  = 1e-9


def settled_current(time, ivdd, iref, last, before, slack, where):
    """Supply plus reference current over the window last, and both parts.

    The record must be flat from the window before to the window last, or the
    figure would be read while a node still drifts.
    """
    parts = {}
    for name, current in (("ivdd", ivdd), ("iref", iref)):
        mean = window_mean(time, current, *last)
        # both sources only deliver current into the amplifier
        if mean < 0:
            raise MeasureError(
                f"{name} mean {mean:.6g} A is negative; it must be the current delivered")
        parts[name] = mean

    total = parts["ivdd"] + parts["iref"]
    earlier = window_mean(time, ivdd + iref, *before)
    if abs(total - earlier) > SETTLE_REL * abs(total) + slack:
        raise MeasureError(
            f"off current has not settled: {earlier:.6g} A, then {total:.6g} A "
            f"over {where}")
    return total, parts


def figures(time, ivdd, iref, tail=TAIL):
    time = check_time(time)
    ivdd = np.asarray(ivdd, dtype=float)
    iref = np.asarray(iref, dtype=float)
    span = tail * (time[-1] - time[0])
    last = (time[-1] - span, time[-1])
    before = (time[-1] - 2 * span, time[-1] - span)

    total, parts = settled_current(time, ivdd, iref, last, before, SETTLE_ABS,
                                   f"the last {tail:.0%} of the record")
    return {
        "off_ua":  total * 1e6,
        "ivdd_ua": parts["ivdd"] * 1e6,
        "iref_ua": parts["iref"] * 1e6,
    }


def compute(folder, args):
    plot = read_plot(folder / "off.raw")
    return figures(plot.real("time"), plot.real("ivdd"), plot.real("iref"))


def main(argv=None):
    return command("measure.off", compute, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
