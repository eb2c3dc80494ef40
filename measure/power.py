# -----------------------------------------------------------------------------
# measure/power.py  supply power and bias current from power.raw
# -----------------------------------------------------------------------------

import sys

from measure import MeasureError, command
from measure.rawfile import read_plot
from measure.tone import check_time, window_mean

NOMINAL_MA = 1.5


def figures(time, vdd, ivdd, id1, viref, nominal_ma=NOMINAL_MA, id2=None):
    time = check_time(time)
    start, end = 0.5 * (time[0] + time[-1]), time[-1]

    power = window_mean(time, vdd * ivdd, start, end)
    # a negative mean means the bench saved the source current with its SPICE sign
    if not power > 0:
        raise MeasureError(
            f"supply power {power:.6g} W is not positive; ivdd must be the current drawn")
    drain = window_mean(time, id1, start, end)
    result = {
        "p_hg_mw":          power * 1e3,
        "id1_ma":           drain * 1e3,
        "bias_err_pct":     100.0 * (drain * 1e3 - nominal_ma) / nominal_ma,
        "iref_headroom_v":  window_mean(time, vdd - viref, start, end),
    }

    if id2 is not None:
        drain = window_mean(time, id2, start, end)
        result["id2_ma"] = drain * 1e3
        result["bias_err2_pct"] = 100.0 * (drain * 1e3 - nominal_ma) / nominal_ma
    return result


def options(parser):
    parser.add_argument("--nominal-ma", type=float, default=NOMINAL_MA,
                        help="nominal M1 drain current (mA)")
    parser.add_argument("--id2", action="store_true",
                        help="also read M2's drain current id2 against the same nominal")


def compute(folder, args):
    if not args.nominal_ma > 0:
        raise MeasureError("--nominal-ma must be positive")
    plot = read_plot(folder / "power.raw")
    id2 = plot.real("id2") if args.id2 else None
    return figures(plot.real("time"), plot.real("vdd"), plot.real("ivdd"), plot.real("id1"),
                   plot.real("viref"), args.nominal_ma, id2)


def main(argv=None):
    return command("measure.power", compute, options, argv)


if __name__ == "__main__":
    sys.exit(main())
