# -----------------------------------------------------------------------------
# tests/test_p1db.py  measure.p1db against a tanh stage
# -----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from measure import MeasureError
from measure.p1db import available_dbm, compression_point, peak_ratio, step_windows
from support import (assert_failed, figures as printed, run_deck, run_module, truncate,
                     uneven_time, write_raw)

F0      = 2.45e9
STEP    = 16.326530612e-9
RS      = 100.0
SLOPE   = 6.0
I0      = 1.5e-3
GM      = 10e-3


# =============================================================================
# Reference answer, worked apart from measure
# =============================================================================

def emf_amplitude(dbm, rs=RS):
    return np.sqrt(8 * rs * 1e-3 * 10 ** (dbm / 10))


def tanh_gain_db(dbm, swing, rs=RS):
    """Fundamental gain vout / emf of swing tanh(SLOPE vin / swing) with vin = emf / 2."""
    drive = SLOPE * emf_amplitude(dbm, rs) / 2 / swing
    integral, _ = quad(lambda angle: np.tanh(drive * np.cos(angle)) * np.cos(angle),
                       0, 2 * np.pi, limit=200, epsabs=1e-13)
    return 20 * np.log10(swing * integral / np.pi / emf_amplitude(dbm, rs))


def reference_p1db(swing, first=-30.0, spacing=0.5, rs=RS):
    small = np.mean([tanh_gain_db(first + index * spacing, swing, rs) for index in range(3)])
    return brentq(lambda dbm: tanh_gain_db(dbm, swing, rs) - (small - 1), first, 30, xtol=1e-9)


# =============================================================================
# Synthetic stepped records
# =============================================================================

def stepped_record(path, swing=1.0, first=-30.0, spacing=0.5, steps=53, linear=False, seed=11,
                   rs=RS):
    time = uneven_time(steps * STEP, 1 / F0 / 100, seed)
    level = first + spacing * np.minimum(np.floor(time / STEP), steps - 1)
    emf = emf_amplitude(level, rs) * np.sin(2 * np.pi * F0 * time + 0.4)
    vin = emf / 2
    vout = SLOPE * vin if linear else swing * np.tanh(SLOPE * vin / swing)
    # the bias vector carries cap currents as well, which its mean drops
    bias = I0 + 3 * GM * vin
    write_raw(path, {"time": time, "emf": emf, "vin": vin, "vout": vout,
                     "ibias": bias, "isig": GM * vin})
    return path


@pytest.mark.parametrize("swing", [1.0, 0.5])
def test_tanh_stage_known_answer(tmp_path, swing):
    stepped_record(tmp_path / "p1db.raw", swing)
    values = printed(run_module("p1db", tmp_path))
    assert values["ip1db_lg_dbm"] == pytest.approx(reference_p1db(swing), abs=0.1)
    assert values["ipk_over_id1"] == pytest.approx(GM * emf_amplitude(-15.0) / 2 / I0, rel=0.01)


def test_double_swing_moves_p1db_by_6_db(tmp_path):
    # the sweep moves with the swing, so that the small-signal steps compress alike
    results = []
    for swing, first in ((0.5, -36.0), (1.0, -36.0 + 20 * np.log10(2))):
        folder = tmp_path / str(swing)
        folder.mkdir()
        stepped_record(folder / "p1db.raw", swing, first=first, steps=65)
        results.append(printed(run_module("p1db", folder))["ip1db_lg_dbm"])
    assert results[1] - results[0] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert results[0] == pytest.approx(reference_p1db(0.5, first=-36.0), abs=0.1)


def test_ngspice_tanh_stage(tmp_path):
    run_deck("p1db_tanh.sp", tmp_path)
    values = printed(run_module("p1db", tmp_path))
    assert values["ip1db_lg_dbm"] == pytest.approx(reference_p1db(1.0), abs=0.1)
    assert values["ipk_over_id1"] == pytest.approx(GM * emf_amplitude(-15.0) / 2 / I0, rel=0.01)


def test_50_ohm_source_known_answer(tmp_path):
    stepped_record(tmp_path / "p1db.raw", first=-25.0, steps=55, rs=50.0)
    expected = reference_p1db(1.0, first=-25.0, rs=50.0)
    values = printed(run_module("p1db", tmp_path, "--rs", "50"))
    assert values["ip1db_lg_dbm"] == pytest.approx(expected, abs=0.1)
    assert values["ipk_over_id1"] == \
        pytest.approx(GM * emf_amplitude(-15.0, 50.0) / 2 / I0, rel=3e-3)

    # read from 100 ohm, the same emf is 3 dB less power
    default = printed(run_module("p1db", tmp_path))["ip1db_lg_dbm"]
    assert default == pytest.approx(expected - 10 * np.log10(2), abs=0.1)


@pytest.mark.parametrize("rs", ["0", "-50", "inf", "fifty"])
def test_bad_source_resistance(tmp_path, rs):
    stepped_record(tmp_path / "p1db.raw", steps=8)
    assert_failed(run_module("p1db", tmp_path, f"--rs={rs}"))


def test_linear_stage_has_no_compression(tmp_path):
    stepped_record(tmp_path / "p1db.raw", linear=True)
    assert "never falls" in assert_failed(run_module("p1db", tmp_path))


def test_no_step_near_minus_15_dbm(tmp_path):
    # steps at -15.75 and -14.25 dBm, each 0.75 dB away
    stepped_record(tmp_path / "p1db.raw", first=-30.75, spacing=1.5, steps=24)
    assert "-15" in assert_failed(run_module("p1db", tmp_path))


def test_step_and_period_options(tmp_path):
    stepped_record(tmp_path / "p1db.raw")
    default = printed(run_module("p1db", tmp_path))
    explicit = printed(run_module("p1db", tmp_path, "--step", str(STEP), "--f0", str(F0),
                                  "--periods", "10"))
    assert explicit["ip1db_lg_dbm"] == pytest.approx(default["ip1db_lg_dbm"], abs=0.01)
    assert_failed(run_module("p1db", tmp_path, "--periods", "41"))


# =============================================================================
# Pieces
# =============================================================================

def test_available_power_of_a_100_ohm_source():
    # 0.894 V peak into a matched 100 ohm load is 1 mW
    assert available_dbm(np.sqrt(0.8)) == pytest.approx(0.0, abs=1e-12)
    assert available_dbm(np.sqrt(0.8) / 10) == pytest.approx(-20.0, abs=1e-12)


def test_available_power_of_a_50_ohm_source():
    # 0.632 V peak into a matched 50 ohm load is 1 mW, and 3 dB less from 100 ohm
    assert available_dbm(np.sqrt(0.4), 50.0) == pytest.approx(0.0, abs=1e-12)
    assert available_dbm(np.sqrt(0.4)) == pytest.approx(-10 * np.log10(2), abs=1e-12)


def test_small_signal_gain_is_the_mean_of_three_steps():
    pin = np.arange(5.0)
    gain = np.array([10.2, 10.0, 9.8, 9.5, 8.5])
    assert compression_point(pin, gain) == pytest.approx(3.5, abs=1e-12)


def test_first_crossing_is_taken():
    pin = np.arange(8.0)
    gain = np.array([10.0, 10.0, 10.0, 9.5, 8.8, 9.5, 8.0, 7.0])
    assert compression_point(pin, gain) == pytest.approx(3 + 0.5 / 0.7, abs=1e-12)
    gain = np.array([10.0, 10.0, 10.0, 9.5, 9.2, 9.5, 8.0, 7.0])
    assert compression_point(pin, gain) == pytest.approx(5 + 0.5 / 1.5, abs=1e-12)


def test_input_power_must_rise():
    with pytest.raises(MeasureError, match="does not rise"):
        compression_point(np.array([0.0, 1.0, 3.0, 2.0, 4.0]), np.array([10, 10, 10, 9, 8.0]))


def test_too_few_steps():
    with pytest.raises(MeasureError, match="steps"):
        compression_point(np.arange(3.0), np.array([10.0, 9.0, 8.0]))


@pytest.mark.parametrize("pin, expected", [([-30, -20, -15.3, -14.8], 0.3),
                                           ([-30, -20, -15.2, -14.7], 0.2)])
def test_peak_ratio_takes_the_step_nearest_minus_15_dbm(pin, expected):
    time = np.linspace(0.0, 4.0, 40001)
    swing = np.array([0.0, 0.1, 0.2, 0.3])[np.minimum(time.astype(int), 3)]
    signal = 2.0 * swing * np.sin(2 * np.pi * 10 * time) + 0.7
    bias = 2.0 + 0.5 * np.sin(2 * np.pi * 10 * time)
    windows = [(0.0, 1.0), (1.0, 2.0), (2.0, 3.0), (3.0, 4.0)]
    assert peak_ratio(time, signal, bias, windows, np.array(pin, dtype=float)) == \
        pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("short, count", [(0.0, 4), (0.1e-9, 4), (0.3e-9, 3)])
def test_rounded_stop_time_keeps_the_last_step(short, count):
    time = np.linspace(0.0, 4 * STEP - short, 1001)
    windows = step_windows(time)
    assert len(windows) == count
    assert windows[-1][1] == pytest.approx(min(count * STEP, time[-1]), rel=1e-12)
    assert windows[-1][0] >= (count - 1) * STEP


def test_windows_are_the_last_periods_of_each_step():
    time = np.linspace(0.0, 4 * STEP, 1001)
    windows = step_windows(time)
    assert len(windows) == 4
    for index, (start, stop) in enumerate(windows):
        assert stop == pytest.approx((index + 1) * STEP, rel=1e-12)
        assert (stop - start) * F0 == pytest.approx(20.0, rel=1e-12)


# =============================================================================
# Command failures
# =============================================================================

def test_missing_file(tmp_path):
    assert "no such file" in assert_failed(run_module("p1db", tmp_path))


@pytest.mark.parametrize("vector", ["emf", "vout", "ibias", "isig"])
def test_missing_vector(tmp_path, vector):
    time = uneven_time(6 * STEP, 1 / F0 / 50, seed=2)
    vectors = {"time": time, "emf": np.sin(2 * np.pi * F0 * time), "vin": 0.5 * time,
               "vout": time, "ibias": time, "isig": time}
    vectors.pop(vector)
    write_raw(tmp_path / "p1db.raw", vectors)
    assert vector in assert_failed(run_module("p1db", tmp_path))


def test_truncated(tmp_path):
    stepped_record(tmp_path / "p1db.raw", steps=8)
    truncate(tmp_path / "p1db.raw", 0.95)
    assert "truncated" in assert_failed(run_module("p1db", tmp_path))
