# -----------------------------------------------------------------------------
# measure/tran.py  gain before and after the mode-pin step
# -----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, command
from measure.rawfile import read_plot
from measure.tone import check_time, tone, window, window_mean

F0          = 2.45e9
PERIODS     = 20
GUARD       = 1e-9
KICK_SPAN   = 5e-9
KICK_TAIL   = 0.1


def rising_edge(time, mode):
    """Time of the first rise of mode through half its final value."""
    time = check_time(time)
    mode = np.asarray(mode, dtype=float)
    half = 0.5 * mode[-1]
    if not mode[-1] > mode[0]:
        raise MeasureError("mode pin has no rising edge, as it does not end above its start")

    rising = np.nonzero((mode[:-1] < half) & (mode[1:] >= half))[0]
    if rising.size == 0:
        raise MeasureError("mode pin has no rising edge")
    index = int(rising[0])
    fraction = (half - mode[index]) / (mode[index + 1] - mode[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def gain_db(time, vin, vout, f0, t0, t1):
    source = tone(time, vin, f0, t0, t1)
    if source == 0:
        raise MeasureError("no input tone in the window")
    output = tone(time, vout, f0, t0, t1)
    if output == 0:
        raise MeasureError("no output tone in the window")
    return float(20.0 * np.log10(abs(output / source)))


def common_mode_kick(time, vcm, edge, reference_start, reference_end, span=KICK_SPAN,
                     tail=KICK_TAIL):
    """Peak output common-mode step after the edge, and how long it lasts.

    The deviation is taken from the mean before the edge; the duration runs
    from the edge to the last time the deviation exceeds tail of its peak.
    """
    points, values = window(time, vcm, edge, edge + span)
    deviation = values - window_mean(time, vcm, reference_start, reference_end)
    peak = float(np.max(np.abs(deviation)))
    if peak == 0:
        return 0.0, 0.0
    last = points[np.nonzero(np.abs(deviation) > tail * peak)[0][-1]]
    return peak, float(last - edge)


def figures(time, vin, vout, mode, vcm, f0=F0, periods=PERIODS, guard=GUARD):
    time = check_time(time)
    edge = rising_edge(time, mode)
    span = periods / f0

    low_end = edge - guard
    if low_end - span < time[0]:
        raise MeasureError(f"{periods} periods do not fit before the mode edge at {edge:.6g} s")
    high_end = time[-1]
    if high_end - span < edge:
        raise MeasureError(f"{periods} periods do not fit after the mode edge at {edge:.6g} s")

    kick, lasts = common_mode_kick(time, vcm, edge, low_end - span, low_end)
    return {
        "gain_lg_db": gain_db(time, vin, vout, f0, low_end - span, low_end),
        "gain_hg_db": gain_db(time, vin, vout, f0, high_end - span, high_end),
        "cm_kick_mv": kick * 1e3,
        "cm_kick_ns": lasts * 1e9,
    }


def options(parser):
    parser.add_argument("--f0", type=float, default=F0, help="tone frequency (Hz)")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help="periods in each analysis window")


def compute(folder, args):
    if not (args.f0 > 0 and args.periods > 0):
        raise MeasureError("--f0 and --periods must be positive")
    plot = read_plot(folder / "tran.raw")
    return figures(plot.real("time"), plot.real("vin"), plot.real("vout"), plot.real("hg"),
                   plot.real("vcm"), args.f0, args.periods)


def main(argv=None):
    return command("measure.tran", compute, options, argv)


if __name__ == "__main__":
    sys.exit(main())
