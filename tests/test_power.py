# -----------------------------------------------------------------------------
# tests/test_power.py  measure.power on resistive loads and ramps
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.power import figures
from support import (assert_failed, figures as printed, run_deck, run_module, truncate,
                     uneven_time, write_raw)


def ramp_record(seed=31, id2=True):
    """Junk until 90 ns, then ramps whose means from 100 to 200 ns are known."""
    time = uneven_time(200e-9, 0.7e-9, seed)
    late = time >= 90e-9
    share = (time - 100e-9) / 100e-9
    record = {
        "time":  time,
        "vdd":   np.where(late, 1.2, 0.3),
        "ivdd":  np.where(late, 4e-3 + 2e-3 * share, 50e-3),
        "id1":   np.where(late, 1.4e-3 + 0.4e-3 * share, 9e-3),
        "viref": np.where(late, 0.8 - 0.3 * share, 0.1),
        "id2":   np.where(late, 1.8e-3 + 0.2e-3 * share, 0.2e-3),
    }
    if not id2:
        record.pop("id2")
    return record


@pytest.fixture(scope="module")
def loads(tmp_path_factory):
    folder = tmp_path_factory.mktemp("power")
    run_deck("power_load.sp", folder)
    return folder


def test_ngspice_resistive_load(loads):
    values = printed(run_module("power", loads))
    assert set(values) == {"p_hg_mw", "id1_ma", "bias_err_pct", "iref_headroom_v"}
    drawn = 1.2 / 240 + 1.2 / 800 + 1.2 / 600 + 50e-6
    assert values["p_hg_mw"] == pytest.approx(1.2 * drawn * 1e3, rel=1e-6)
    assert values["id1_ma"] == pytest.approx(1.5, rel=1e-6)
    assert values["bias_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["iref_headroom_v"] == pytest.approx(1.2 - 50e-6 * 14.6e3, rel=1e-6)


def test_ngspice_second_branch(loads):
    values = printed(run_module("power", loads, "--id2"))
    assert values["id1_ma"] == pytest.approx(1.5, rel=1e-6)
    assert values["id2_ma"] == pytest.approx(2.0, rel=1e-6)
    assert values["bias_err2_pct"] == pytest.approx(100 / 3, rel=1e-6)
    assert values["bias_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_spice_sign_of_the_supply_current_is_refused(loads, tmp_path):
    (tmp_path / "power.raw").write_bytes((loads / "power_spice_sign.raw").read_bytes())
    assert "not positive" in assert_failed(run_module("power", tmp_path))


def test_means_over_the_last_half():
    values = figures(**ramp_record())
    assert values["p_hg_mw"] == pytest.approx(6.0, rel=1e-9)
    assert values["id1_ma"] == pytest.approx(1.6, rel=1e-9)
    assert values["bias_err_pct"] == pytest.approx(100 * 0.1 / 1.5, rel=1e-9)
    # vdd - viref runs from 0.4 to 0.7 V, while viref alone averages 0.65 V
    assert values["iref_headroom_v"] == pytest.approx(0.55, rel=1e-9)
    assert values["id2_ma"] == pytest.approx(1.9, rel=1e-9)
    assert values["bias_err2_pct"] == pytest.approx(100 * 0.4 / 1.5, rel=1e-9)


def test_second_drain_is_optional():
    values = figures(**ramp_record(id2=False))
    assert set(values) == {"p_hg_mw", "id1_ma", "bias_err_pct", "iref_headroom_v"}


@pytest.mark.parametrize("viref, expected", [(1.5, -0.3), (0.2, 1.0)])
def test_headroom_sign(viref, expected):
    time = np.linspace(0.0, 2.0, 201)
    values = figures(time, np.full(201, 1.2), np.full(201, 1e-3), np.full(201, 1e-3),
                     np.full(201, viref))
    assert values["iref_headroom_v"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("nominal, expected, expected2", [("1.6", 0.0, 18.75),
                                                           ("2.0", -20.0, -5.0)])
def test_nominal_current_option(tmp_path, nominal, expected, expected2):
    write_raw(tmp_path / "power.raw", ramp_record())
    values = printed(run_module("power", tmp_path, "--nominal-ma", nominal, "--id2"))
    assert values["bias_err_pct"] == pytest.approx(expected, abs=1e-9)
    assert values["bias_err2_pct"] == pytest.approx(expected2, abs=1e-9)


def test_power_is_the_mean_of_the_product():
    time = np.linspace(0.0, 2.0, 2001)
    vdd = np.where(time < 1.5, 1.0, 2.0)
    ivdd = np.where(time < 1.5, 2.0, 1.0)
    values = figures(time, vdd, ivdd, np.ones(len(time)), np.zeros(len(time)))
    # the product is 2 W everywhere, while the product of the means is 2.25 W
    assert values["p_hg_mw"] == pytest.approx(2000.0, rel=1e-9)


def test_missing_file(tmp_path):
    assert "no such file" in assert_failed(run_module("power", tmp_path))


@pytest.mark.parametrize("vector", ["vdd", "ivdd", "id1", "viref"])
def test_missing_vector(tmp_path, vector):
    record = ramp_record()
    record.pop(vector)
    write_raw(tmp_path / "power.raw", record)
    assert vector in assert_failed(run_module("power", tmp_path))


def test_missing_second_drain(tmp_path):
    write_raw(tmp_path / "power.raw", ramp_record(id2=False))
    assert "id2" in assert_failed(run_module("power", tmp_path, "--id2"))
    assert "id2_ma" not in printed(run_module("power", tmp_path))


def test_truncated(tmp_path):
    write_raw(tmp_path / "power.raw", ramp_record(), binary=False)
    truncate(tmp_path / "power.raw", 0.8)
    assert "truncated" in assert_failed(run_module("power", tmp_path))


def test_bad_nominal(tmp_path):
    write_raw(tmp_path / "power.raw", ramp_record())
    assert_failed(run_module("power", tmp_path, "--nominal-ma", "0"))
    assert_failed(run_module("power", tmp_path, "--nominal-ma", "many"))
