# -----------------------------------------------------------------------------
# tests/test_ac.py  measure.ac against RLC tanks and synthetic sweeps
# -----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from measure import MeasureError
from measure.ac import at, figures, flatness_db, peak_ghz
from support import assert_failed, figures as printed, run_deck, run_module, truncate, write_raw

# element values of tests/cases/ac_duts.sp
GMH, GML    = 20e-3, 6.32455532e-3
RIN, BOOST  = 200.0, 2.0
RT, LT, CT  = 500.0, 2e-9, 2.09e-12
SKEW        = 0.9
PINS        = ("inp", "inn", "outp", "outn", "iinp", "iinn", "gp", "gn")


def tank(freq):
    omega = 2 * np.pi * freq
    return 1.0 / (1.0 / RT + 1.0 / (1j * omega * LT) + 1j * omega * CT)


def tank_gain_db(freq, gm):
    return 20 * np.log10(gm * np.abs(tank(freq)) * (1 + SKEW) / 2)


@pytest.fixture(scope="module")
def duts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    run_deck("ac_duts.sp", folder)
    return folder


# =============================================================================
# Against ngspice
# =============================================================================

def test_tank_duts(duts):
    values = printed(run_module("ac", env_folder=duts))
    sweep = np.linspace(2.0e9, 2.9e9, 181)
    band = sweep[(sweep >= 2.4e9 - 1) & (sweep <= 2.5e9 + 1)]
    assert len(band) == 21

    assert values["gain_hg_db"] == pytest.approx(tank_gain_db(2.45e9, GMH), abs=1e-4)
    assert values["gain_lg_db"] == pytest.approx(tank_gain_db(2.45e9, GML), abs=1e-4)
    assert values["step_db"] == pytest.approx(10.0, abs=1e-4)
    flat = tank_gain_db(band, GMH)
    assert values["flat_hg_db"] == pytest.approx(flat.max() - flat.min(), abs=1e-4)
    assert values["imbalance_hg_db"] == pytest.approx(-20 * np.log10(SKEW), abs=1e-6)
    assert values["zin_ohm"] == pytest.approx(RIN, rel=1e-6)
    assert values["a_boost"] == pytest.approx(BOOST, rel=1e-6)
    side = (1 + SKEW) / 2 * np.abs(tank(2.45e9)) * RIN
    assert values["rl_hg_ohm"] == pytest.approx(GMH * side, rel=1e-6)
    assert values["rl_lg_ohm"] == pytest.approx(GML * side, rel=1e-6)
    assert values["f0_ghz"] == pytest.approx(1 / (2 * np.pi * np.sqrt(LT * CT)) / 1e9, abs=1e-4)
    assert len(values) == 10


# =============================================================================
# Synthetic sweeps
# =============================================================================

def dut(freq, gain_p, gain_n=None, zin=RIN, boost=BOOST):
    """Vectors of a DUT with the given per-side gains, inp = 0.5 and inn = -0.5."""
    gain_n = gain_p if gain_n is None else gain_n
    ones = np.ones(len(freq), dtype=complex)
    inp, inn = 0.5 * ones, -0.5 * ones
    return {"inp": inp, "inn": inn, "outp": gain_p * inp, "outn": gain_n * inn,
            "iinp": inp / zin, "iinn": inn / zin, "gp": -boost * inp, "gn": -boost * inn}


def sweep(step=5e6):
    return np.arange(2.0e9, 2.9e9 + step / 2, step)


def peaked(freq, scale=1.0):
    """Gain with its peak at 2.45 GHz, so that f0_ghz exists."""
    return scale * 10 ** ((20.0 - 30.0 * ((freq - 2.45e9) / 1e9) ** 2) / 20)


def test_step_sign_both_orders():
    freq = sweep()
    loud, quiet = dut(freq, peaked(freq, 5.0)), dut(freq, peaked(freq, 1.6))
    expected = 20 * np.log10(5.0 / 1.6)
    assert figures(freq, loud, quiet)["step_db"] == pytest.approx(expected, abs=1e-9)
    assert figures(freq, quiet, loud)["step_db"] == pytest.approx(-expected, abs=1e-9)


def test_imbalance_is_p_less_n():
    freq = sweep()
    gain = peaked(freq)
    lg = dut(freq, gain)
    expected = 20 * np.log10(1.1)
    assert figures(freq, dut(freq, 1.1 * gain, gain), lg)["imbalance_hg_db"] == \
        pytest.approx(expected, abs=1e-9)
    assert figures(freq, dut(freq, gain, 1.1 * gain), lg)["imbalance_hg_db"] == \
        pytest.approx(-expected, abs=1e-9)


def test_port_figures_take_real_parts():
    freq = sweep()
    gain = peaked(freq)
    high = dut(freq, gain, zin=150 + 40j, boost=1.3 + 0.5j)
    result = figures(freq, high, dut(freq, gain))
    assert result["zin_ohm"] == pytest.approx(150.0, rel=1e-12)
    assert result["a_boost"] == pytest.approx(1.3, rel=1e-12)
    assert result["rl_hg_ohm"] == pytest.approx(10.0 * abs(150 + 40j), rel=1e-12)


@pytest.mark.parametrize("slope", [1.5, -1.5])
def test_flatness_interpolates_band_edges(slope):
    # 7 MHz steps put neither band edge on a sweep point
    freq = sweep(7e6)
    level = 12.0 + slope * (freq - 2.45e9) / 0.1e9
    assert flatness_db(freq, level) == pytest.approx(abs(slope), abs=1e-9)
    assert at(freq, level, 2.45e9) == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("dip_at", [2.41e9, 2.49e9])
def test_flatness_finds_inner_dip(dip_at):
    freq = sweep()
    level = np.where(np.isclose(freq, dip_at), 9.0, 12.0)
    assert flatness_db(freq, level) == pytest.approx(3.0, abs=1e-12)


@pytest.mark.parametrize("peak", [2.0513e9, 2.437e9, 2.8461e9])
def test_peak_from_parabola(peak):
    freq = sweep()
    level = 20.0 - 30.0 * ((freq - peak) / 1e9) ** 2
    assert peak_ghz(freq, level) == pytest.approx(peak / 1e9, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_at_sweep_end_is_an_error(sign):
    freq = sweep()
    with pytest.raises(MeasureError, match="end of the sweep"):
        peak_ghz(freq, sign * freq / 1e9)


@pytest.mark.parametrize("low, high", [(2.1e9, 2.9e9), (2.0e9, 2.8e9)])
def test_sweep_must_cover_2_to_2p9_ghz(low, high):
    freq = np.linspace(low, high, 101)
    gain = peaked(freq)
    with pytest.raises(MeasureError, match="does not cover"):
        figures(freq, dut(freq, gain), dut(freq, gain))


# =============================================================================
# Command failures
# =============================================================================

def synthetic_raw(path, drop=None, binary=True):
    freq = sweep()
    vectors = {"frequency": freq.astype(complex)}
    for prefix, gain in (("h", peaked(freq)), ("l", peaked(freq, 1 / 3))):
        for pin, values in dut(freq, gain).items():
            vectors[f"{prefix}_{pin}"] = values
    vectors.pop(drop, None)
    write_raw(path, vectors, plotname="AC Analysis", binary=binary)


def test_synthetic_raw_gives_figures(tmp_path):
    synthetic_raw(tmp_path / "ac.raw", binary=False)
    values = printed(run_module("ac", tmp_path))
    assert values["step_db"] == pytest.approx(20 * np.log10(3), abs=1e-9)
    assert values["f0_ghz"] == pytest.approx(2.45, abs=1e-9)


def test_missing_file(tmp_path):
    assert "no such file" in assert_failed(run_module("ac", tmp_path))


@pytest.mark.parametrize("vector", ["h_gp", "h_iinn", "l_outn", "l_iinp"])
def test_missing_vector(tmp_path, vector):
    synthetic_raw(tmp_path / "ac.raw", drop=vector)
    assert vector in assert_failed(run_module("ac", tmp_path))


def test_truncated(duts, tmp_path):
    shutil.copy(duts / "ac.raw", tmp_path / "ac.raw")
    truncate(tmp_path / "ac.raw", 0.97)
    assert "truncated" in assert_failed(run_module("ac", tmp_path))


def test_real_plot_is_refused(tmp_path):
    freq = sweep()
    write_raw(tmp_path / "ac.raw", {"frequency": freq, "h_inp": np.ones(len(freq))})
    assert "not complex" in assert_failed(run_module("ac", tmp_path))


def test_no_run_folder():
    assert "SIGNOFF_DIR" in assert_failed(run_module("ac"))


def test_run_folder_that_does_not_exist(tmp_path):
    assert "does not exist" in assert_failed(run_module("ac", tmp_path / "absent"))
