# -----------------------------------------------------------------------------
# tests/test_noise.py  measure.noise against matched resistive pads
# -----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from measure import MeasureError
from measure.noise import BOLTZMANN, noise_figure_db
from support import assert_failed, figures as printed, run_deck, run_module, truncate, write_raw

FOUR_K_T0 = 4 * BOLTZMANN * 290.0


@pytest.fixture(scope="module")
def pads(tmp_path_factory):
    folders = {}
    for deck, loss in (("pad_pi_10db.sp", 10.0), ("pad_t_6db.sp", 6.0)):
        folder = tmp_path_factory.mktemp(deck.removesuffix(".sp"))
        run_deck(deck, folder)
        folders[loss] = folder
    return folders


@pytest.mark.parametrize("loss", [10.0, 6.0])
def test_pad_noise_figure_is_its_loss(pads, loss):
    values = printed(run_module("noise", pads[loss]))
    assert set(values) == {"nf_hg_db"}
    assert values["nf_hg_db"] == pytest.approx(loss, abs=0.05)


def noise_raw(path, density, freq=np.linspace(2.3e9, 2.6e9, 31), drop=None):
    vectors = {"frequency": freq, "inoise_spectrum": density,
               "onoise_spectrum": 0.5 * np.asarray(density)}
    vectors.pop(drop, None)
    write_raw(path, vectors, plotname="Noise Spectral Density Curves")


def test_noise_equal_to_the_source_is_3_db():
    freq = np.linspace(2.0e9, 3.0e9, 11)
    density = np.full(11, np.sqrt(FOUR_K_T0 * 100.0))
    assert noise_figure_db(freq, density) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_interpolates_to_2p45_ghz():
    freq = np.array([2.4e9, 2.5e9])
    power = FOUR_K_T0 * 100.0 * np.array([1.0, 3.0])
    assert noise_figure_db(freq, np.sqrt(power)) == pytest.approx(10 * np.log10(3), abs=1e-9)


def test_source_resistance_option(tmp_path):
    noise_raw(tmp_path / "noise.raw", np.full(31, np.sqrt(FOUR_K_T0 * 100.0)))
    assert printed(run_module("noise", tmp_path))["nf_hg_db"] == \
        pytest.approx(10 * np.log10(2), abs=1e-9)
    assert printed(run_module("noise", tmp_path, "--rs", "50"))["nf_hg_db"] == \
        pytest.approx(10 * np.log10(3), abs=1e-9)


def test_50_ohm_source_known_answer(tmp_path):
    # 3.9 dB from 50 ohm at 2.45 GHz, which lies between sweep points
    freq = np.linspace(2.3e9, 2.6e9, 31) + 3e6
    excess = (10 ** 0.39 - 1) * FOUR_K_T0 * 50.0
    power = excess * (1 + 4 * (freq - 2.45e9) / 1e9)
    noise_raw(tmp_path / "noise.raw", np.sqrt(power), freq)

    assert printed(run_module("noise", tmp_path, "--rs", "50"))["nf_hg_db"] == \
        pytest.approx(3.9, abs=1e-6)

    # the same record read from 100 ohm halves F - 1
    default = printed(run_module("noise", tmp_path))["nf_hg_db"]
    assert default == pytest.approx(10 * np.log10(1 + (10 ** 0.39 - 1) / 2), abs=1e-6)
    assert default < 3.9 - 1.0


@pytest.mark.parametrize("rs", ["0", "-50", "fifty"])
def test_bad_source_resistance(tmp_path, rs):
    noise_raw(tmp_path / "noise.raw", np.full(31, np.sqrt(FOUR_K_T0 * 50.0)))
    assert_failed(run_module("noise", tmp_path, f"--rs={rs}"))


def test_2p45_ghz_outside_the_sweep():
    freq = np.linspace(2.5e9, 3.0e9, 11)
    with pytest.raises(MeasureError, match="outside"):
        noise_figure_db(freq, np.full(11, 1e-9))


def test_missing_file(tmp_path):
    assert "no such file" in assert_failed(run_module("noise", tmp_path))


def test_missing_vector(tmp_path):
    noise_raw(tmp_path / "noise.raw", np.full(31, 1e-9), drop="inoise_spectrum")
    assert "inoise_spectrum" in assert_failed(run_module("noise", tmp_path))


def test_truncated(pads, tmp_path):
    shutil.copy(pads[10.0] / "noise.raw", tmp_path / "noise.raw")
    truncate(tmp_path / "noise.raw", 0.9)
    assert "truncated" in assert_failed(run_module("noise", tmp_path))


def test_nan_density(tmp_path):
    density = np.full(31, 1e-9)
    density[15] = np.nan
    noise_raw(tmp_path / "noise.raw", density)
    assert "NaN" in assert_failed(run_module("noise", tmp_path))
