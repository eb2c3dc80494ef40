# -----------------------------------------------------------------------------
# tests/test_tran.py  measure.tran on mode-switched gain stages
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.tran import figures, rising_edge
from support import (assert_failed, figures as printed, run_deck, run_module, truncate,
                     uneven_time, write_raw)

F0      = 2.45e9
PERIOD  = 1 / F0
VDD     = 1.2


def switched_record(before, after, edge=20e-9, end=40e-9, change=None, seed=21, kick=0.0,
                    tau=0.2e-9):
    """vout = before * vin until change (default: the mode edge), after * vin from then.

    The output common mode sits at 0.9 V and steps by kick at the edge, decaying with tau.
    """
    time = uneven_time(end, PERIOD / 80, seed)
    change = edge if change is None else change
    vin = 0.1 * np.sin(2 * np.pi * F0 * time + 0.2)
    vout = np.where(time < change, before, after) * vin
    mode = VDD * np.clip((time - edge) / 100e-12 + 0.5, 0.0, 1.0)
    vcm = 0.9 + np.where(time >= edge, kick * np.exp(-(time - edge) / tau), 0.0)
    return {"time": time, "emf": 2 * vin, "vin": vin, "vout": vout, "hg": mode, "vcm": vcm}


def run_record(folder, vectors, *arguments):
    write_raw(folder / "tran.raw", vectors)
    return run_module("tran", folder, *arguments)


def test_ngspice_mode_step(tmp_path):
    run_deck("tran_mode.sp", tmp_path)
    values = printed(run_module("tran", tmp_path))
    assert values["gain_lg_db"] == pytest.approx(0.0, abs=0.01)
    assert values["gain_hg_db"] == pytest.approx(20 * np.log10(3), abs=0.01)
    assert values["cm_kick_mv"] == pytest.approx(30.0, abs=0.5)


@pytest.mark.parametrize("before, after", [(1.0, 3.0), (3.0, 1.0)])
def test_step_sign_both_orders(tmp_path, before, after):
    values = printed(run_record(tmp_path, switched_record(before, after)))
    assert values["gain_lg_db"] == pytest.approx(20 * np.log10(before), abs=1e-3)
    assert values["gain_hg_db"] == pytest.approx(20 * np.log10(after), abs=1e-3)


@pytest.mark.parametrize("kick", [0.061, -0.025])
def test_common_mode_kick_either_sign(tmp_path, kick):
    values = printed(run_record(tmp_path, switched_record(1.0, 3.0, kick=kick, tau=0.2e-9)))
    assert values["cm_kick_mv"] == pytest.approx(abs(kick) * 1e3, rel=0.02)
    assert values["cm_kick_ns"] == pytest.approx(0.2 * np.log(10), rel=0.05)


def test_no_common_mode_kick(tmp_path):
    values = printed(run_record(tmp_path, switched_record(1.0, 3.0)))
    assert values["cm_kick_mv"] == pytest.approx(0.0, abs=1e-9)


def test_low_gain_window_ends_1_ns_before_the_edge():
    record = switched_record(1.0, 3.0, change=20e-9 - 0.5e-9)
    values = figures(record["time"], record["vin"], record["vout"], record["hg"], record["vcm"])
    assert values["gain_lg_db"] == pytest.approx(0.0, abs=1e-3)


def test_edge_is_the_half_way_crossing():
    time = np.array([0.0, 20e-9, 20.1e-9, 40e-9])
    mode = np.array([0.0, 0.0, VDD, VDD])
    assert rising_edge(time, mode) == pytest.approx(20.05e-9, rel=1e-12)


def test_first_rising_edge_is_taken():
    time = np.array([0.0, 10e-9, 10.1e-9, 15e-9, 15.1e-9, 20e-9, 20.1e-9, 40e-9])
    mode = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD])
    assert rising_edge(time, mode) == pytest.approx(10.05e-9, rel=1e-12)


@pytest.mark.parametrize("mode", ["flat", "falling"])
def test_no_rising_edge(tmp_path, mode):
    record = switched_record(1.0, 3.0)
    record["hg"] = np.zeros(len(record["time"])) if mode == "flat" else VDD - record["hg"]
    assert "no rising edge" in assert_failed(run_record(tmp_path, record))
    with pytest.raises(MeasureError):
        rising_edge(record["time"], record["hg"])


@pytest.mark.parametrize("edge", [6e-9, 35e-9])
def test_window_does_not_fit(tmp_path, edge):
    assert "do not fit" in assert_failed(run_record(tmp_path, switched_record(1.0, 3.0, edge)))


def test_periods_option(tmp_path):
    record = switched_record(1.0, 3.0, edge=6e-9)
    values = printed(run_record(tmp_path, record, "--periods", "10"))
    assert values["gain_hg_db"] == pytest.approx(20 * np.log10(3), abs=1e-3)


def test_missing_file(tmp_path):
    assert "no such file" in assert_failed(run_module("tran", tmp_path))


@pytest.mark.parametrize("vector", ["vin", "vout", "hg", "vcm"])
def test_missing_vector(tmp_path, vector):
    record = switched_record(1.0, 3.0)
    record.pop(vector)
    assert vector in assert_failed(run_record(tmp_path, record))


def test_truncated(tmp_path):
    write_raw(tmp_path / "tran.raw", switched_record(1.0, 3.0))
    truncate(tmp_path / "tran.raw", 0.99)
    assert "truncated" in assert_failed(run_module("tran", tmp_path))
