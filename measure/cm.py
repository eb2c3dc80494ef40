# -----------------------------------------------------------------------------
# measure/cm.py  common-mode kick decay and input impedance
# -----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, command
from measure.ac import F0, at
from measure.rawfile import read
from measure.tone import check_time, window, window_mean

# Windows in seconds after the kick's 50 % point. The pair's common-mode modes
# lie at 2 to 6 GHz, so the early window holds two periods of the slowest.
# Four ns on, a mode of quality factor Q at 2.45 GHz has fallen to
# exp(-pi f 4 ns / Q), which is 0.1 at Q = 13 and 0.05 at the inductors' own
# Q of 10. A mode that rings longer reads above 0.1, and one that grows above 1.
# The early peak must reach RESPONSE, because a dead record would read near 0.
QUIET       = (-1.0e-9, -0.1e-9)
EARLY       = (0.0, 1.0e-9)
LATE        = (4.0e-9, 5.0e-9)
RESPONSE    = 1e-6
SWEEP       = (0.1e9, 10e9)
RANGES      = ("hg", "lg")


# =============================================================================
# Kick
# =============================================================================

def kick_time(time, kick):
    """First time the kick source crosses half its swing, interpolated."""
    time = check_time(time)
    kick = np.asarray(kick, dtype=float)
    start, end = kick[0], kick[-1]
    if not abs(end - start) > 1e-6:
        raise MeasureError("the kick source makes no step")

    level = 0.5 * (start + end)
    beyond = (kick - level) * np.sign(end - start) >= 0
    index = int(np.argmax(beyond))
    if index == 0:
        raise MeasureError("the kick source steps before the record starts")
    fraction = (level - kick[index - 1]) / (kick[index] - kick[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def peak_deviation(time, signal, baseline, start, end):
    _, values = window(time, signal, start, end)
    return float(np.max(np.abs(values - baseline)))


def decay(time, signal, t_kick):
    """Peak deviation in the late window over that in the early window."""
    time = check_time(time)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise MeasureError("signal and time differ in length")
    if time[0] > t_kick + QUIET[0]:
        raise MeasureError(
            f"record starts at {time[0] * 1e9:.6g} ns, less than "
            f"{-QUIET[0] * 1e9:g} ns before the kick")
    if time[-1] < t_kick + LATE[1]:
        raise MeasureError(
            f"record ends at {time[-1] * 1e9:.6g} ns, before the late window "
            f"ends at {(t_kick + LATE[1]) * 1e9:.6g} ns")

    baseline = window_mean(time, signal, t_kick + QUIET[0], t_kick + QUIET[1])
    early = peak_deviation(time, signal, baseline, t_kick + EARLY[0], t_kick + EARLY[1])
    late = peak_deviation(time, signal, baseline, t_kick + LATE[0], t_kick + LATE[1])
    if not early >= RESPONSE:
        raise MeasureError(
            f"no response to the kick: {early:.3g} V in the early window, under {RESPONSE:g} V")
    return late / early


def kick_figures(time, kick, inp, inn, outp, outn):
    t_kick = kick_time(time, kick)
    inputs = decay(time, 0.5 * (np.asarray(inp) + np.asarray(inn)), t_kick)
    outputs = decay(time, 0.5 * (np.asarray(outp) + np.asarray(outn)), t_kick)
    return {"in": inputs, "out": outputs, "worst": max(inputs, outputs)}


# =============================================================================
# Impedance
# =============================================================================

def impedance(v_inp, v_inn, i_inp, i_inn):
    """Common-mode voltage over the current driven into each input."""
    i_inp = np.asarray(i_inp, dtype=complex)
    i_inn = np.asarray(i_inn, dtype=complex)
    drive = 0.5 * (i_inp + i_inn)
    if not np.all(np.abs(drive) > 0):
        raise MeasureError("no common-mode drive current")
    if np.any(np.abs(i_inp - i_inn) > 1e-6 * np.abs(drive)):
        raise MeasureError("the two inputs are not driven by equal currents")
    return 0.5 * (np.asarray(v_inp) + np.asarray(v_inn)) / drive


def least_real(freq, z, low=SWEEP[0], high=SWEEP[1]):
    """Least real part over [low, high] and its frequency."""
    freq = np.asarray(freq, dtype=float)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency sweep is not increasing")
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise MeasureError(
            f"sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz does not cover "
            f"{low:.6g} to {high:.6g} Hz")

    inside = (freq >= low * (1 - 1e-6)) & (freq <= high * (1 + 1e-6))
    real = np.asarray(z)[inside].real
    if not np.all(np.isfinite(real)):
        raise MeasureError("common-mode impedance is not finite")
    index = int(np.argmin(real))
    return float(real[index]), float(freq[inside][index])


# =============================================================================
# Command
# =============================================================================

def plots_of(path, kind):
    plots = read(path)
    if len(plots) != len(RANGES):
        raise MeasureError(f"{path}: {len(plots)} plots, one for each range expected")
    for plot in plots:
        if not plot.name.lower().startswith(kind):
            raise MeasureError(f"{path}: plot '{plot.name}' is no {kind} analysis")
    return dict(zip(RANGES, plots))


def check_range(path, name, plot):
    hg, vdd = plot.real("hg"), plot.real("vdd")
    high = np.all(hg > 0.5 * vdd)
    low = np.all(hg < 0.5 * vdd)
    if (name == "hg" and not high) or (name == "lg" and not low):
        raise MeasureError(f"{path}: the mode pin of the {name} plot is not in that range")


def compute(folder, args):
    result = {}
    path = folder / "kick.raw"
    for name, plot in plots_of(path, "transient").items():
        check_range(path, name, plot)
        try:
            kick = kick_figures(*(plot.real(vector) for vector in
                                  ("time", "kick", "inp", "inn", "outp", "outn")))
        except MeasureError as error:
            raise MeasureError(f"{path}, {name}: {error}") from None
        result[f"cm_decay_{name}"] = kick["worst"]
        result[f"cm_decay_in_{name}"] = kick["in"]
        result[f"cm_decay_out_{name}"] = kick["out"]

    path = folder / "zin.raw"
    for name, plot in plots_of(path, "ac").items():
        try:
            z = impedance(*(plot.vector(vector) for vector in ("inp", "inn", "iinp", "iinn")))
            least, where = least_real(plot.scale, z)
            real, imaginary = at(plot.scale, z.real, F0), at(plot.scale, z.imag, F0)
        except MeasureError as error:
            raise MeasureError(f"{path}, {name}: {error}") from None
        result[f"cm_zin_re_min_{name}_ohm"] = least
        result[f"cm_zin_re_min_{name}_ghz"] = where / 1e9
        result[f"cm_zin_{name}_re_ohm"] = real
        result[f"cm_zin_{name}_im_ohm"] = imaginary
    return result


def main(argv=None):
    return command("measure.cm", compute, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
