# -----------------------------------------------------------------------------
# measure/noise.py  noise figure from noise.raw
# -----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, command
from measure.rawfile import read_plot

F0          = 2.45e9
RS          = 100.0
T0          = 290.0
BOLTZMANN   = 1.380649e-23


def noise_figure_db(freq, inoise, rs=RS, f0=F0):
    """NF at f0 from the input-referred EMF noise (V/sqrt(Hz)) of a noiseless source."""
    freq = np.asarray(freq, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency sweep is not increasing")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0:.6g} Hz is outside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    if not rs > 0:
        raise MeasureError(f"source resistance {rs} is not positive")

    density = float(np.interp(f0, freq, inoise ** 2))
    return 10.0 * np.log10(1.0 + density / (4.0 * BOLTZMANN * T0 * rs))


def options(parser):
    parser.add_argument("--rs", type=float, default=RS,
                        help="differential source resistance (ohm)")


def compute(folder, args):
    plot = read_plot(folder / "noise.raw")
    if plot.scale_name.lower() != "frequency":
        raise MeasureError(f"{plot.path}: scale is {plot.scale_name}, not frequency")
    return {"nf_hg_db": noise_figure_db(plot.scale, plot.real("inoise_spectrum"), args.rs)}


def main(argv=None):
    return command("measure.noise", compute, options, argv)


if __name__ == "__main__":
    sys.exit(main())
