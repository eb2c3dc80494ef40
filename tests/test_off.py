# -----------------------------------------------------------------------------
# tests/test_off.py  measure.off on leakage records
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.off import figures
from support import (assert_failed, figures as printed, run_deck, run_module, truncate,
                     uneven_time, write_raw)

END = 2e-6


def leakage_record(ivdd, iref, seed=51):
    """A switching glitch in the first 100 ns, then ramps with known late means."""
    time = uneven_time(END, 2e-9, seed)
    share = (time - 1.5e-6) / 0.5e-6
    glitch = np.where(time < 100e-9, 40e-6, 0.0)
    return {"time": time,
            "vdd": np.full(len(time), 1.2),
            "ivdd": glitch + ivdd * (1 + 0.02 * (share - 0.5)),
            "iref": glitch + iref * (1 - 0.02 * (share - 0.5))}


def run_record(folder, vectors):
    write_raw(folder / "off.raw", vectors)
    return run_module("off", folder)


def test_ngspice_resistive_leakage(tmp_path):
    run_deck("off_leak.sp", tmp_path)
    values = printed(run_module("off", tmp_path))
    assert values["ivdd_ua"] == pytest.approx(1.0, rel=1e-6)
    assert values["iref_ua"] == pytest.approx(50.0, rel=1e-6)
    assert values["off_ua"] == pytest.approx(51.0, rel=1e-6)


def test_sum_of_the_two_parts(tmp_path):
    values = printed(run_record(tmp_path, leakage_record(17.8e-9, 0.6e-9)))
    assert values["off_ua"] == pytest.approx(0.0184, rel=1e-6)
    assert values["ivdd_ua"] == pytest.approx(0.0178, rel=1e-6)
    assert values["iref_ua"] == pytest.approx(0.0006, rel=1e-6)


@pytest.mark.parametrize("ivdd, iref", [(2e-6, 50e-6), (50e-6, 2e-6)])
def test_parts_are_not_swapped(ivdd, iref):
    record = leakage_record(ivdd, iref)
    values = figures(record["time"], record["ivdd"], record["iref"])
    assert values["ivdd_ua"] == pytest.approx(ivdd * 1e6, rel=1e-6)
    assert values["iref_ua"] == pytest.approx(iref * 1e6, rel=1e-6)
    assert values["off_ua"] == pytest.approx(52.0, rel=1e-6)


def test_mean_of_the_last_quarter():
    time = np.linspace(0.0, 2e-6, 2001)
    current = np.where(time < 1.4e-6, 1e-6, 1.02e-6)
    values = figures(time, current, np.zeros(len(time)))
    assert values["off_ua"] == pytest.approx(1.02, rel=1e-6)


@pytest.mark.parametrize("vector", ["ivdd", "iref"])
def test_current_with_the_spice_sign_is_refused(tmp_path, vector):
    record = leakage_record(1e-6, 1e-6)
    record[vector] = -record[vector]
    assert "negative" in assert_failed(run_record(tmp_path, record))


def test_drifting_current_is_refused(tmp_path):
    record = leakage_record(0.0, 0.0)
    record["ivdd"] = 1e-6 * np.exp(-record["time"] / 1e-6)
    assert "not settled" in assert_failed(run_record(tmp_path, record))


def test_settled_within_tolerance():
    time = np.linspace(0.0, 2e-6, 2001)
    current = np.where(time < 1.4e-6, 1.05e-6, 1e-6)
    values = figures(time, current, np.zeros(len(time)))
    assert values["off_ua"] == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(MeasureError, match="not settled"):
        figures(time, np.where(time < 1.4e-6, 1.2e-6, 1e-6), np.zeros(len(time)))


def test_missing_file(tmp_path):
    assert "no such file" in assert_failed(run_module("off", tmp_path))


@pytest.mark.parametrize("vector", ["ivdd", "iref"])
def test_missing_vector(tmp_path, vector):
    record = leakage_record(1e-6, 1e-6)
    record.pop(vector)
    assert vector in assert_failed(run_record(tmp_path, record))


@pytest.mark.parametrize("binary", [True, False])
def test_truncated(tmp_path, binary):
    write_raw(tmp_path / "off.raw", leakage_record(1e-6, 1e-6), binary=binary)
    truncate(tmp_path / "off.raw", 0.7)
    assert "truncated" in assert_failed(run_module("off", tmp_path))
