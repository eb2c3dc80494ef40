# -----------------------------------------------------------------------------
# tests/test_startup.py  measure.startup on settling and dead bias records
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.startup import figures
from support import assert_failed, figures as printed, run_module, truncate, uneven_time, write_raw

END     = 200e-9
FINAL   = 1.5e-3


def supply(corners=()):
    """Uneven time holding the given corner points, and vdd reaching 90 % at 9 ns."""
    time = np.union1d(uneven_time(END, 0.05e-9, seed=41), np.asarray(corners, dtype=float))
    return time, 1.2 * np.clip(time / 10e-9, 0.0, 1.0)


def record(time, vdd, id1):
    return {"time": time, "vdd": vdd, "id1": id1}


def test_settles_from_below(tmp_path):
    time, vdd = supply()
    id1 = FINAL * np.where(time > 12e-9, 1 - np.exp(-(time - 12e-9) / 5e-9), 0.0)
    write_raw(tmp_path / "startup.raw", record(time, vdd, id1))
    values = printed(run_module("startup", tmp_path))
    assert values["id1_end_ma"] == pytest.approx(1.5, rel=1e-9)
    assert values["t_start_ns"] == pytest.approx(12 + 5 * np.log(10) - 9, abs=0.01)


def test_settles_from_above_after_overshoot():
    time, vdd = supply([10e-9, 12e-9])
    rise = np.interp(time, [10e-9, 12e-9], [0.0, 1.5 * FINAL])
    decay = FINAL * (1 + 0.5 * np.exp(-(time - 12e-9) / 5e-9))
    values = figures(time, vdd, np.where(time < 12e-9, rise, decay))
    assert values["t_start_ns"] == pytest.approx(12 + 5 * np.log(5) - 9, abs=0.01)


@pytest.mark.parametrize("glitch", [1.0e-3, 2.0e-3])
def test_last_entry_after_a_glitch_either_way(glitch):
    corners = [0, 10e-9, 15e-9, 40e-9, 41e-9, 43e-9, END]
    time, vdd = supply(corners)
    id1 = np.interp(time, corners, [0, 0, FINAL, FINAL, glitch, FINAL, FINAL])
    values = figures(time, vdd, id1)
    assert values["t_start_ns"] == pytest.approx(41 + 2 * 0.35 / 0.5 - 9, abs=1e-6)


def test_already_settled_gives_zero():
    time, vdd = supply()
    values = figures(time, vdd, np.full(len(time), FINAL))
    assert values["t_start_ns"] == 0.0
    assert values["id1_end_ma"] == pytest.approx(1.5, rel=1e-12)


@pytest.mark.parametrize("leakage", [2e-9, 0.0])
def test_bias_that_never_starts_is_a_figure(tmp_path, leakage):
    time, vdd = supply()
    write_raw(tmp_path / "startup.raw", record(time, vdd, leakage * vdd / 1.2))
    values = printed(run_module("startup", tmp_path))
    assert abs(values["id1_end_ma"]) < 1e-5
    assert values["t_start_ns"] == pytest.approx(0.0, abs=0.01)


def test_current_that_never_settles(tmp_path):
    time, vdd = supply()
    id1 = FINAL * (1 + 0.5 * np.sin(2 * np.pi * time / 7e-9))
    write_raw(tmp_path / "startup.raw", record(time, vdd, id1))
    assert "final band" in assert_failed(run_module("startup", tmp_path))


def test_missing_file(tmp_path):
    assert "no such file" in assert_failed(run_module("startup", tmp_path))


@pytest.mark.parametrize("vector", ["vdd", "id1"])
def test_missing_vector(tmp_path, vector):
    time, vdd = supply()
    vectors = record(time, vdd, np.full(len(time), FINAL))
    vectors.pop(vector)
    write_raw(tmp_path / "startup.raw", vectors)
    assert vector in assert_failed(run_module("startup", tmp_path))


def test_truncated(tmp_path):
    time, vdd = supply()
    write_raw(tmp_path / "startup.raw", record(time, vdd, np.full(len(time), FINAL)))
    truncate(tmp_path / "startup.raw", 0.5)
    assert "truncated" in assert_failed(run_module("startup", tmp_path))
