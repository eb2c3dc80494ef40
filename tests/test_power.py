# -----------------------------------------------------------------------------
# tests/test_power.py  measure.power on resistive loads and ramps
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.power import figures
from support import (assert_failed, figures as printed, run_deck, run_module, truncate,
                     uneven_time, write_raw)


def ramp_record(seed=31):
    """Junk until 90 ns, then ramps whose means from 100 to 200 ns are known."""
    time = uneven_time(200e-9, 0.7e-9, seed)
    late = time >= 90e-9
    share = (time - 100e-9) / 100e-9
    vdd = np.where(late, 1.2, 0.3)
    ivdd = np.where(late, 4e-3 + 2e-3 * share, 50e-3)
    id1 = np.where(late, 1.4e-3 + 0.4e-3 * share, 9e-3)
    return {"time": time, "vdd": vdd, "ivdd": ivdd, "id1": id1}


def test_ngspice_resistive_load(tmp_path):
    run_deck("power_load.sp", tmp_path)
    values = printed(run_module("power", tmp_path))
    assert values["p_hg_mw"] == pytest.approx(1.2 * (1.2 / 240 + 1.2 / 800) * 1e3, rel=1e-6)
    assert values["id1_ma"] == pytest.approx(1.5, rel=1e-6)
    assert values["bias_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_spice_sign_of_the_supply_current_is_refused(tmp_path):
    run_deck("power_load.sp", tmp_path)
    (tmp_path / "power_spice_sign.raw").replace(tmp_path / "power.raw")
    assert "not positive" in assert_failed(run_module("power", tmp_path))


def test_means_over_the_last_half():
    values = figures(**ramp_record())
    assert values["p_hg_mw"] == pytest.approx(6.0, rel=1e-9)
    assert values["id1_ma"] == pytest.approx(1.6, rel=1e-9)
    assert values["bias_err_pct"] == pytest.approx(100 * 0.1 / 1.5, rel=1e-9)


@pytest.mark.parametrize("nominal, expected", [("1.6", 0.0), ("2.0", -20.0)])
def test_nominal_current_option(tmp_path, nominal, expected):
    write_raw(tmp_path / "power.raw", ramp_record())
    values = printed(run_module("power", tmp_path, "--nominal-ma", nominal))
    assert values["bias_err_pct"] == pytest.approx(expected, abs=1e-9)


def test_power_is_the_mean_of_the_product():
    time = np.linspace(0.0, 2.0, 2001)
    vdd = np.where(time < 1.5, 1.0, 2.0)
    ivdd = np.where(time < 1.5, 2.0, 1.0)
    values = figures(time, vdd, ivdd, np.ones(len(time)))
    # the product is 2 W everywhere, while the product of the means is 2.25 W
    assert values["p_hg_mw"] == pytest.approx(2000.0, rel=1e-9)


def test_missing_file(tmp_path):
    assert "no such file" in assert_failed(run_module("power", tmp_path))


@pytest.mark.parametrize("vector", ["vdd", "ivdd", "id1"])
def test_missing_vector(tmp_path, vector):
    record = ramp_record()
    record.pop(vector)
    write_raw(tmp_path / "power.raw", record)
    assert vector in assert_failed(run_module("power", tmp_path))


def test_truncated(tmp_path):
    write_raw(tmp_path / "power.raw", ramp_record(), binary=False)
    truncate(tmp_path / "power.raw", 0.8)
    assert "truncated" in assert_failed(run_module("power", tmp_path))


def test_bad_nominal(tmp_path):
    write_raw(tmp_path / "power.raw", ramp_record())
    assert_failed(run_module("power", tmp_path, "--nominal-ma", "0"))
    assert_failed(run_module("power", tmp_path, "--nominal-ma", "many"))
