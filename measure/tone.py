# -----------------------------------------------------------------------------
# measure/tone.py  tone amplitude and window means on transient records
# -----------------------------------------------------------------------------

import numpy as np

from measure import MeasureError

POINTS_PER_PERIOD = 128


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time vector has fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time vector is not increasing")
    if time[-1] <= time[0]:
        raise MeasureError("time vector spans no time")
    return time


def tone(time, signal, f0, t0, t1, points_per_period=POINTS_PER_PERIOD):
    """Complex amplitude A of a cos(2 pi f0 t) component, A = |A| exp(j phase).

    The window [t0, t1] must hold whole periods. Time is absolute, so the phase
    refers to t = 0.
    """
    time = check_time(time)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise MeasureError("signal and time differ in length")

    periods = (t1 - t0) * f0
    whole = int(round(periods))
    if whole < 1 or abs(periods - whole) > 1e-6:
        raise MeasureError(f"window of {periods:.6g} periods is not a whole number of periods")

    slack = 1e-6 / f0
    if t0 < time[0] - slack or t1 > time[-1] + slack:
        raise MeasureError(
            f"window {t0:.6g} to {t1:.6g} s lies outside the record "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    # uniform resampling first, because simulator time steps are uneven
    count = whole * points_per_period
    grid = t0 + (t1 - t0) * np.arange(count) / count
    samples = np.interp(grid, time, signal)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * f0 * grid))


def window(time, signal, t0, t1):
    """Samples inside [t0, t1] with interpolated end points."""
    time = check_time(time)
    signal = np.asarray(signal, dtype=float)
    if not t0 < t1:
        raise MeasureError(f"empty window {t0:.6g} to {t1:.6g} s")
    if t0 < time[0] or t1 > time[-1]:
        raise MeasureError(f"window {t0:.6g} to {t1:.6g} s lies outside the record")

    inside = (time > t0) & (time < t1)
    points = np.concatenate(([t0], time[inside], [t1]))
    values = np.concatenate(([np.interp(t0, time, signal)], signal[inside],
                             [np.interp(t1, time, signal)]))
    return points, values


def window_mean(time, signal, t0, t1):
    """Time-weighted (trapezoid) mean over [t0, t1]."""
    points, values = window(time, signal, t0, t1)
    return np.trapezoid(values, points) / (t1 - t0)


def step_windows(time, step, window, slack=0.0):
    """Analysis window (t0, t1) of every whole step: its last window seconds.

    A record that stops up to slack short of a step's end, as a rounded stop
    time does, still counts that step and ends its window early.
    """
    time = check_time(time)
    if not 0 < window <= step:
        raise MeasureError(f"a {window:.6g} s window does not fit in a {step:.6g} s step")

    count = int(np.floor((time[-1] + slack) / step))
    windows = []
    for index in range(count):
        end = min((index + 1) * step, time[-1])
        if end - window < max(index * step, time[0]):
            raise MeasureError(f"step {index} has no room for a {window:.6g} s window")
        windows.append((end - window, end))
    return windows
