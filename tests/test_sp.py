# -----------------------------------------------------------------------------
# tests/test_sp.py  measure.sp on ngspice Touchstone and built networks
# -----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest
import skrf

from measure import MeasureError
from measure.sp import edwards_sinsky_mu, gamma_in, least_factor, load, rollett_k, worst_return_db
from support import assert_failed, figures as printed, run_deck, run_module

FULL = np.linspace(0.1e9, 10e9, 991)


def write_s2p(path, freq, s, reference=100):
    lines = ["!2-port S-parameter file", f"# Hz S RI R {reference}"]
    for f, matrix in zip(freq, s):
        cells = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f" {f:e}" + "".join(f"  {value.real: e}  {value.imag: e}" for value in cells))
    path.write_text("\n".join(lines) + "\n")
    return path


def network(s11, s21, s12, s22, count=len(FULL)):
    """(n, 2, 2) array from scalars or arrays of length count."""
    s = np.empty((count, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def shunt(resistance, z0=100.0):
    s11 = -z0 / (2 * resistance + z0)
    s21 = 2 * resistance / (2 * resistance + z0)
    return network(s11, s21, s21, s11)


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sp")
    run_deck("sp_shunt.sp", folder)
    run_deck("sp_ladder.sp", folder)
    return folder


# =============================================================================
# Against ngspice
# =============================================================================

def test_ngspice_touchstone(ngspice_files):
    values = printed(run_module("sp", ngspice_files))

    # port 2 open leaves the 150 ohm shunt alone: (150 - 100) / (150 + 100) = 0.2
    assert values["s11_hg_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)
    assert values["k_hg_min"] == pytest.approx(1.0, abs=1e-5)
    # (1 - 0.0625) / (|-0.25 - 0.125| + 0.5625) for the same shunt
    assert values["mu_hg_min"] == pytest.approx(1.0, abs=1e-5)

    # the ladder, worked by scikit-rf's own cascade and stability
    ladder = skrf.Network(str(ngspice_files / "lg.s2p"))
    open_end = skrf.Network(frequency=ladder.frequency, s=np.ones(len(ladder.f)), z0=100)
    gin = skrf.network.connect(ladder, 1, open_end, 0).s[:, 0, 0]
    band = (ladder.f >= 2.4e9 - 1) & (ladder.f <= 2.5e9 + 1)
    assert band.sum() == 11
    assert values["s11_lg_db"] == pytest.approx(20 * np.log10(np.abs(gin[band])).max(), abs=1e-6)
    assert values["k_lg_min"] == pytest.approx(ladder.stability.min(), rel=1e-9)
    assert values["mu_lg_min"] == pytest.approx(edwards_sinsky_mu(ladder.s).min(), rel=1e-9)
    assert len(values) == 6


def test_load_reads_ngspice_layout(ngspice_files):
    freq, s = load(ngspice_files / "hg.s2p")
    assert freq[0] == 0.1e9 and freq[-1] == 10e9 and len(freq) == 991
    assert np.allclose(s[0], [[-0.25, 0.75], [0.75, -0.25]])


# =============================================================================
# Known networks
# =============================================================================

def test_unilateral_return_loss():
    s = network(0.2 * np.exp(0.7j), 3.0, 0.0, 0.6)
    level = worst_return_db(FULL, gamma_in(s))
    assert level == pytest.approx(-13.979400, abs=1e-5)


def test_open_port_two_sets_the_load():
    s = shunt(150.0)
    assert np.allclose(gamma_in(s), 0.2)
    # an ignored load would read -12.04 dB and a shorted port 2 would read 0 dB
    assert np.allclose(np.abs(s[:, 0, 0]), 0.25)
    assert np.allclose(gamma_in(s, -1.0), -1.0)
    assert worst_return_db(FULL, gamma_in(s)) == pytest.approx(-13.979400, abs=1e-5)


def test_rollett_k_known_values():
    pad = network(0.0, 10 ** (-10 / 20), 10 ** (-10 / 20), 0.0)
    assert rollett_k(pad) == pytest.approx(5.05, rel=1e-9)

    amplifier = network(0.0, 2.0, 0.1, 0.0)
    assert rollett_k(amplifier) == pytest.approx(2.6, rel=1e-12)

    general = network(0.3 + 0.2j, 2.5 - 1j, 0.05 + 0.02j, -0.4 + 0.1j)
    built = skrf.Network(frequency=skrf.Frequency.from_f(FULL, unit="hz"), s=general, z0=100)
    assert np.allclose(rollett_k(general), built.stability, rtol=1e-12)


def test_mu_known_values():
    pad = network(0.0, 10 ** (-10 / 20), 10 ** (-10 / 20), 0.0)
    assert edwards_sinsky_mu(pad) == pytest.approx(10.0, rel=1e-9)

    amplifier = network(0.0, 2.0, 0.1, 0.0)
    assert edwards_sinsky_mu(amplifier) == pytest.approx(5.0, rel=1e-12)

    # K = 1.25 with |Delta| = 2: K alone passes, mu = 1 / 2 does not
    unstable = network(0.0, 4.0, 0.5, 0.0)
    assert rollett_k(unstable) == pytest.approx(1.25, rel=1e-12)
    assert edwards_sinsky_mu(unstable) == pytest.approx(0.5, rel=1e-12)

    # input and output swapped: mu uses S11 and is not symmetric in the ports
    general = network(0.3 + 0.2j, 2.5 - 1j, 0.05 + 0.02j, -0.4 + 0.1j)
    delta = (0.3 + 0.2j) * (-0.4 + 0.1j) - (0.05 + 0.02j) * (2.5 - 1j)
    expected = (1 - abs(0.3 + 0.2j) ** 2) / (
        abs(-0.4 + 0.1j - delta * np.conj(0.3 + 0.2j)) + abs((0.05 + 0.02j) * (2.5 - 1j)))
    assert edwards_sinsky_mu(general) == pytest.approx(expected, rel=1e-12)
    swapped = network(-0.4 + 0.1j, 0.05 + 0.02j, 2.5 - 1j, 0.3 + 0.2j)
    assert not np.allclose(edwards_sinsky_mu(swapped), expected)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_k_at_either_end(reverse):
    k_values = np.linspace(0.8, 3.0, len(FULL))
    if reverse:
        k_values = k_values[::-1]
    assert least_factor(FULL, k_values, "K") == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_reflection_at_either_band_edge(reverse):
    # 7 MHz steps keep both band edges between sweep points
    freq = np.arange(0.1e9, 10.0e9 + 1, 7e6)
    level = -20.0 + 4.0 * (freq - 2.45e9) / 0.1e9
    if reverse:
        level = -20.0 - 4.0 * (freq - 2.45e9) / 0.1e9
    gamma = 10 ** (level / 20)
    assert worst_return_db(freq, gamma) == pytest.approx(-18.0, abs=1e-9)


def test_worst_reflection_inside_the_band():
    gamma = np.full(len(FULL), 0.1)
    gamma[np.argmin(np.abs(FULL - 2.45e9))] = 0.3
    assert worst_return_db(FULL, gamma) == pytest.approx(20 * np.log10(0.3), abs=1e-12)


def test_k_sweep_must_reach_both_ends():
    with pytest.raises(MeasureError, match="does not cover"):
        least_factor(FULL[FULL <= 9e9], np.full(np.sum(FULL <= 9e9), 2.0), "K")
    with pytest.raises(MeasureError, match="does not cover"):
        least_factor(FULL[FULL >= 0.2e9], np.full(np.sum(FULL >= 0.2e9), 2.0), "K")


def test_zero_reverse_gain_gives_no_k():
    with pytest.raises(MeasureError, match="not finite"):
        least_factor(FULL, rollett_k(network(0.1, 2.0, 0.0, 0.1)), "K")


# =============================================================================
# Files and the command
# =============================================================================

def pair(folder, hg=None, lg=None):
    write_s2p(folder / "hg.s2p", FULL, shunt(150.0) if hg is None else hg)
    write_s2p(folder / "lg.s2p", FULL, shunt(300.0) if lg is None else lg)


def test_written_pair(tmp_path):
    pair(tmp_path)
    values = printed(run_module("sp", tmp_path))
    assert values["s11_hg_db"] == pytest.approx(20 * np.log10(50 / 250), abs=1e-4)
    assert values["s11_lg_db"] == pytest.approx(20 * np.log10(200 / 400), abs=1e-4)


def garble(path, how):
    lines = path.read_text().split("\n")
    if how == "word":
        lines[5] = lines[5].replace("e-01", "e-O1", 1)
    elif how == "short row":
        lines[5] = " ".join(lines[5].split()[:7])
    elif how == "long row":
        lines[5] = lines[5] + " 0.5"
    elif how == "no option line":
        lines = [line for line in lines if not line.startswith("#")]
    elif how == "two option lines":
        lines.insert(2, "# GHz S MA R 50")
    elif how == "50 ohm":
        lines[1] = "# Hz S RI R 50"
    elif how == "z-parameters":
        lines[1] = "# Hz Z RI R 100"
    elif how == "cut at a line":
        lines = lines[:len(lines) // 2]
    elif how == "cut in a line":
        text = "\n".join(lines)
        path.write_text(text[:len(text) // 2])
        return
    elif how == "empty":
        lines = []
    path.write_text("\n".join(lines))


@pytest.mark.parametrize("how", ["word", "short row", "long row", "no option line",
                                 "two option lines", "50 ohm", "z-parameters", "cut at a line",
                                 "cut in a line", "empty"])
@pytest.mark.parametrize("name", ["hg.s2p", "lg.s2p"])
def test_garbled_touchstone(tmp_path, how, name):
    pair(tmp_path)
    garble(tmp_path / name, how)
    assert name in assert_failed(run_module("sp", tmp_path))


def test_garbled_ngspice_file(ngspice_files, tmp_path):
    shutil.copy(ngspice_files / "hg.s2p", tmp_path / "hg.s2p")
    shutil.copy(ngspice_files / "lg.s2p", tmp_path / "lg.s2p")
    text = (tmp_path / "lg.s2p").read_text()
    (tmp_path / "lg.s2p").write_text(text.replace("e-01", "e-0l", 3))
    assert "lg.s2p" in assert_failed(run_module("sp", tmp_path))


@pytest.mark.parametrize("name", ["hg.s2p", "lg.s2p"])
def test_missing_file(tmp_path, name):
    pair(tmp_path)
    (tmp_path / name).unlink()
    assert "no such file" in assert_failed(run_module("sp", tmp_path))


def test_band_not_in_sweep(tmp_path):
    low = FULL[FULL < 2.45e9]
    write_s2p(tmp_path / "hg.s2p", low, shunt(150.0)[:len(low)])
    write_s2p(tmp_path / "lg.s2p", FULL, shunt(300.0))
    assert "misses the band" in assert_failed(run_module("sp", tmp_path))


def test_other_reference_on_request(tmp_path):
    write_s2p(tmp_path / "hg.s2p", FULL, shunt(150.0, 50.0), reference=50)
    write_s2p(tmp_path / "lg.s2p", FULL, shunt(300.0, 50.0), reference=50)
    assert_failed(run_module("sp", tmp_path))
    values = printed(run_module("sp", tmp_path, "--z0", "50"))
    assert values["s11_hg_db"] == pytest.approx(20 * np.log10(100 / 200), abs=1e-4)
