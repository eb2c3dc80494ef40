# -----------------------------------------------------------------------------
# measure/wake.py  wake-up time against an always-on amplifier
# -----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, command
from measure.rawfile import read_plot
from measure.tone import check_time, tone
from measure.tran import rising_edge

F0          = 2.45e9
WITHIN      = 0.5
LEAST_RUN   = 1000e-9
OFF_MARGIN  = 10.0
OFF_PERIODS = 4
GUARD       = 1e-9


def period_amplitudes(time, signal, f0, start, count):
    """Amplitude of the f0 component in each of count periods from start."""
    if start < time[0] or start + count / f0 > time[-1] * (1 + 1e-12):
        raise MeasureError(f"{count} periods from {start:.6g} s do not fit in the record")
    return np.array([abs(tone(time, signal, f0, start + index / f0, start + (index + 1) / f0))
                     for index in range(count)])


def gain_db(time, emf, vout, f0, start, count):
    """Output over source EMF, so that each amplifier's input match is part of it."""
    source = period_amplitudes(time, emf, f0, start, count)
    if np.any(source == 0):
        raise MeasureError("no input tone in a period")
    output = period_amplitudes(time, vout, f0, start, count)
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(output / source)


def gap_db(time, vectors, f0, start, count):
    """Gain of the amplifier less the always-on one's, period by period."""
    emf, vout, on_emf, on_vout = vectors
    reference = gain_db(time, on_emf, on_vout, f0, start, count)
    if not np.all(np.isfinite(reference)):
        raise MeasureError("always-on amplifier has no output in a period")
    return gain_db(time, emf, vout, f0, start, count) - reference, reference


def figures(time, en, emf, vout, on_emf, on_vout, f0=F0, within=WITHIN, least_run=LEAST_RUN):
    time = check_time(time)
    edge = rising_edge(time, en)
    period = 1.0 / f0

    run = time[-1] - edge
    if run < least_run:
        raise MeasureError(
            f"record ends {run * 1e9:.6g} ns after the enable edge, "
            f"short of {least_run * 1e9:.6g} ns")

    # off state, just before the edge
    vectors = (emf, vout, on_emf, on_vout)
    start = edge - GUARD - OFF_PERIODS * period
    if start < time[0]:
        raise MeasureError(f"{OFF_PERIODS} periods do not fit before the enable edge")
    off, _ = gap_db(time, vectors, f0, start, OFF_PERIODS)
    if not np.all(off < -OFF_MARGIN):
        raise MeasureError(
            f"amplifier is not off before the enable edge: its gain is "
            f"{np.max(off):.3g} dB against the always-on amplifier")

    # every whole period from the edge to the end
    count = int(np.floor(run * f0 * (1 + 1e-12)))
    difference, reference = gap_db(time, vectors, f0, edge, count)

    # A gain still outside in the last period reads as the whole run, so a bias
    # that never starts fails rather than reading short.
    outside = np.nonzero(~(np.abs(difference) <= within))[0]
    if outside.size == 0:
        wake = 0.0
    elif outside[-1] == count - 1:
        wake = run
    else:
        wake = (outside[-1] + 1) * period

    return {
        "wake_ns":     wake * 1e9,
        "gain_on_db":  float(reference[-1]),
        "gap_end_db":  float(difference[-1]),
        "gap_off_db":  float(np.max(off)),
    }


def options(parser):
    parser.add_argument("--f0", type=float, default=F0, help="tone frequency (Hz)")
    parser.add_argument("--within", type=float, default=WITHIN,
                        help="gain difference that counts as awake (dB)")
    parser.add_argument("--least-run-ns", type=float, default=LEAST_RUN * 1e9,
                        help="shortest record after the enable edge (ns)")


def compute(folder, args):
    if not (args.f0 > 0 and args.within > 0 and args.least_run_ns > 0):
        raise MeasureError("--f0, --within and --least-run-ns must be positive")
    plot = read_plot(folder / "wake.raw")
    vectors = [plot.real(name) for name in ("time", "en", "emf", "vout", "on_emf", "on_vout")]
    return figures(*vectors, args.f0, args.within, args.least_run_ns * 1e-9)


def main(argv=None):
    return command("measure.wake", compute, options, argv)


if __name__ == "__main__":
    sys.exit(main())
