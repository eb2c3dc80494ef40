# -----------------------------------------------------------------------------
# tests/test_off_blocker.py  measure.off_blocker on tones and leakage records
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.off_blocker import figures
from support import (assert_failed, figures as printed, run_deck, run_module, truncate,
                     uneven_time, write_raw)

F0   = 2.45e9
END  = 120e-9
VIN  = 0.6


def blocker_record(ivdd, iref, isolation_db, seed=73):
    """Rectified supply current under a tone, with a switching glitch first.

    The supply carries a ripple at the tone and its second harmonic, which
    the 49-period window must average out.
    """
    time = uneven_time(END, 1 / F0 / 60, seed)
    phase = 2 * np.pi * F0 * time
    glitch = np.where(time < 20e-9, 30e-6, 0.0)
    ripple = 1.5 * ivdd * np.sin(phase + 0.4) + 0.5 * ivdd * np.cos(2 * phase)
    gain = 10 ** (isolation_db / 20)
    return {"time": time,
            "ivdd": glitch + ivdd + ripple,
            "iref": iref + 0.0 * time,
            "vin": VIN * np.sin(phase),
            "vout": gain * VIN * np.sin(phase - 1.3) + 0.02 * np.sin(2 * phase)}


def run_record(folder, vectors, *arguments):
    write_raw(folder / "off_blocker.raw", vectors)
    return run_module("off_blocker", folder, *arguments)


def calculate(record, **options):
    names = ("time", "ivdd", "iref", "vin", "vout")
    return figures(*(record[name] for name in names), **options)


def test_ngspice_divider(tmp_path):
    run_deck("off_blocker_divider.sp", tmp_path)
    values = printed(run_module("off_blocker", tmp_path))
    assert values["ivdd_ua"] == pytest.approx(1.0, rel=1e-4)
    assert values["iref_ua"] == pytest.approx(50.0, rel=1e-4)
    assert values["off_blocker_ua"] == pytest.approx(51.0, rel=1e-4)
    assert values["off_isolation_db"] == pytest.approx(20 * np.log10(0.05), abs=0.01)
    # 1 kohm across a 100 ohm source takes 10/11 of the EMF
    assert values["vin_mv"] == pytest.approx(894.427 * 10 / 11, rel=1e-3)


def test_known_current_and_isolation(tmp_path):
    values = printed(run_record(tmp_path, blocker_record(3.2e-6, 0.4e-6, -34.0)))
    assert values["off_blocker_ua"] == pytest.approx(3.6, rel=1e-3)
    assert values["off_isolation_db"] == pytest.approx(-34.0, abs=0.01)
    assert values["vin_mv"] == pytest.approx(600.0, rel=5e-3)


@pytest.mark.parametrize("ivdd, iref", [(8e-6, 1e-6), (1e-6, 8e-6)])
def test_parts_are_not_swapped(ivdd, iref):
    values = calculate(blocker_record(ivdd, iref, -30.0))
    assert values["ivdd_ua"] == pytest.approx(ivdd * 1e6, rel=1e-3)
    assert values["iref_ua"] == pytest.approx(iref * 1e6, rel=1e-3)
    assert values["off_blocker_ua"] == pytest.approx(9.0, rel=1e-3)


def test_input_and_output_are_not_swapped():
    record = blocker_record(1e-6, 0.0, -30.0)
    record["vin"], record["vout"] = record["vout"], record["vin"]
    assert calculate(record)["off_isolation_db"] == pytest.approx(30.0, abs=0.01)


def test_figures_come_from_the_last_window():
    record = blocker_record(2e-6, 0.0, -40.0)
    time = record["time"]
    early = time < END - 40e-9
    record["ivdd"] = np.where(early, 5e-6, record["ivdd"])
    record["vout"] = np.where(early, record["vin"], record["vout"])
    values = calculate(record)
    assert values["off_blocker_ua"] == pytest.approx(2.0, rel=1e-3)
    assert values["off_isolation_db"] == pytest.approx(-40.0, abs=0.01)


def test_other_frequency_is_not_the_tone():
    record = blocker_record(1e-6, 0.0, -30.0)
    record["vout"] = 0.1 * np.sin(2 * np.pi * 2.5e9 * record["time"])
    values = calculate(record)
    assert values["off_isolation_db"] < -40.0


@pytest.mark.parametrize("vector", ["ivdd", "iref"])
def test_current_with_the_spice_sign_is_refused(tmp_path, vector):
    record = blocker_record(1e-6, 1e-6, -30.0)
    record[vector] = -record[vector]
    assert "negative" in assert_failed(run_record(tmp_path, record))


def test_drifting_current_is_refused(tmp_path):
    record = blocker_record(0.0, 0.0, -30.0)
    record["ivdd"] = 4e-6 * np.exp(-record["time"] / 40e-9)
    assert "not settled" in assert_failed(run_record(tmp_path, record))


def test_no_input_tone_is_refused(tmp_path):
    record = blocker_record(1e-6, 0.0, -30.0)
    record["vin"] = np.zeros(len(record["time"]))
    assert "no input tone" in assert_failed(run_record(tmp_path, record))


def test_short_record_is_refused():
    record = blocker_record(1e-6, 0.0, -30.0)
    with pytest.raises(MeasureError, match="shorter"):
        calculate(record, span=70e-9)


def test_window_of_broken_periods_is_refused(tmp_path):
    result = run_record(tmp_path, blocker_record(1e-6, 0.0, -30.0), "--window-ns", "19.9")
    assert "whole number of periods" in assert_failed(result)


def test_missing_file(tmp_path):
    assert "no such file" in assert_failed(run_module("off_blocker", tmp_path))


@pytest.mark.parametrize("vector", ["ivdd", "iref", "vin", "vout"])
def test_missing_vector(tmp_path, vector):
    record = blocker_record(1e-6, 1e-6, -30.0)
    record.pop(vector)
    assert vector in assert_failed(run_record(tmp_path, record))


@pytest.mark.parametrize("binary", [True, False])
def test_truncated(tmp_path, binary):
    write_raw(tmp_path / "off_blocker.raw", blocker_record(1e-6, 1e-6, -30.0), binary=binary)
    truncate(tmp_path / "off_blocker.raw", 0.7)
    assert "truncated" in assert_failed(run_module("off_blocker", tmp_path))


def test_garbled_header(tmp_path):
    path = write_raw(tmp_path / "off_blocker.raw", blocker_record(1e-6, 1e-6, -30.0))
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))
    assert_failed(run_module("off_blocker", tmp_path))
