# -----------------------------------------------------------------------------
# tests/test_tone.py  tone amplitude and window means on uneven grids
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.tone import tone, window, window_mean
from support import uneven_time

F0 = 2.45e9
PERIOD = 1 / F0


@pytest.mark.parametrize("amplitude, phase", [(0.3, 0.0), (1.7, 2.0), (0.02, -1.1)])
def test_known_sine_on_uneven_grid(amplitude, phase):
    time = uneven_time(60 * PERIOD, PERIOD / 150, seed=3)
    signal = (amplitude * np.cos(2 * np.pi * F0 * time + phase) + 0.4
              + 0.5 * amplitude * np.cos(3 * 2 * np.pi * F0 * time + 0.3))
    result = tone(time, signal, F0, 17 * PERIOD, 57 * PERIOD)
    assert abs(abs(result) - amplitude) < 1e-3 * amplitude
    assert abs(np.angle(result) - phase) < 1e-3


def test_sine_phase_refers_to_time_zero():
    time = uneven_time(30 * PERIOD, PERIOD / 200, seed=4)
    signal = np.sin(2 * np.pi * F0 * time)
    result = tone(time, signal, F0, 10 * PERIOD, 30 * PERIOD)
    assert abs(result - (-1j)) < 1e-3


def test_other_frequency_is_rejected():
    time = uneven_time(40 * PERIOD, PERIOD / 150, seed=5)
    signal = np.cos(2 * np.pi * 2 * F0 * time) + np.cos(2 * np.pi * 0.5 * F0 * time)
    assert abs(tone(time, signal, F0, 0, 40 * PERIOD)) < 1e-3


def test_window_must_hold_whole_periods():
    time = uneven_time(40 * PERIOD, PERIOD / 100, seed=6)
    with pytest.raises(MeasureError, match="whole number"):
        tone(time, np.cos(2 * np.pi * F0 * time), F0, 0, 20.5 * PERIOD)


@pytest.mark.parametrize("start, stop", [(-5 * PERIOD, 15 * PERIOD), (30 * PERIOD, 50 * PERIOD)])
def test_window_outside_record(start, stop):
    time = uneven_time(40 * PERIOD, PERIOD / 100, seed=7)
    with pytest.raises(MeasureError, match="outside"):
        tone(time, np.cos(2 * np.pi * F0 * time), F0, start, stop)


def test_time_must_increase():
    time = np.array([0.0, 2.0, 1.0, 3.0]) * PERIOD
    with pytest.raises(MeasureError, match="increasing"):
        tone(time, np.zeros(4), F0, 0, PERIOD)


def test_window_mean_is_time_weighted():
    # a short high stretch sampled densely must not outweigh a long low one
    time = np.concatenate((np.linspace(0, 1, 101), np.linspace(2, 10, 3)))
    signal = np.concatenate((np.full(101, 5.0), np.full(3, 1.0)))
    expected = (5.0 * 1 + 3.0 * 1 + 1.0 * 8) / 10
    assert window_mean(time, signal, 0, 10) == pytest.approx(expected, rel=1e-12)


def test_window_mean_interpolates_edges():
    time = np.array([0.0, 4.0, 8.0])
    ramp = np.array([0.0, 4.0, 8.0])
    assert window_mean(time, ramp, 1.0, 3.0) == pytest.approx(2.0, rel=1e-12)
    points, values = window(time, ramp, 1.0, 5.0)
    assert list(points) == [1.0, 4.0, 5.0] and list(values) == [1.0, 4.0, 5.0]
