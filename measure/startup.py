# -----------------------------------------------------------------------------
# measure/startup.py  bias start-up time and final drain current
# -----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, command
from measure.rawfile import read_plot
from measure.tone import check_time, window_mean

TAIL        = 0.10
SUPPLY_MARK = 0.90
BAND        = 0.10


def first_reach(time, values, level):
    """First time values rise to level, interpolated."""
    above = np.nonzero(values >= level)[0]
    if above.size == 0:
        raise MeasureError(f"never reaches {level:.6g}")
    index = int(above[0])
    if index == 0:
        return float(time[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def settle_time(time, values, final, band=BAND):
    """Time values last enter, and then stay within, band * |final| of final."""
    limit = band * abs(final)
    outside = np.nonzero(np.abs(values - final) > limit)[0]
    if outside.size == 0:
        return float(time[0])
    index = int(outside[-1])
    if index == len(values) - 1:
        raise MeasureError("drain current is outside its final band at the end of the record")

    # entry through the upper or the lower edge of the band
    edge = final + limit if values[index] > final else final - limit
    fraction = (edge - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def figures(time, vdd, id1):
    time = check_time(time)
    vdd = np.asarray(vdd, dtype=float)
    id1 = np.asarray(id1, dtype=float)
    tail = (time[-1] - TAIL * (time[-1] - time[0]), time[-1])

    supply = window_mean(time, vdd, *tail)
    if not supply > 0:
        raise MeasureError(f"final supply {supply:.6g} V is not positive")
    try:
        powered = first_reach(time, vdd, SUPPLY_MARK * supply)
    except MeasureError:
        raise MeasureError("supply never reaches 90 % of its final value") from None

    final = window_mean(time, id1, *tail)
    settled = settle_time(time, id1, final)
    return {
        "id1_end_ma": final * 1e3,
        "t_start_ns": max(0.0, settled - powered) * 1e9,
    }


def compute(folder, args):
    plot = read_plot(folder / "startup.raw")
    return figures(plot.real("time"), plot.real("vdd"), plot.real("id1"))


def main(argv=None):
    return command("measure.startup", compute, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
