# -----------------------------------------------------------------------------
# tests/test_ac_se.py  measure.ac_se against lattice baluns and synthetic sweeps
# -----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest
from scipy.optimize import minimize_scalar

from measure import MeasureError
from measure.ac_se import balance, figures
from support import assert_failed, figures as printed, run_deck, run_module, truncate, write_raw

# element values of tests/cases/ac_se_lattice.sp
LB, CB, RB      = 4.5935e-9, 0.91870e-12, 7.0711
RLOAD, RLOAD_LG = 50.0, 60.0
GMH, GML        = 20e-3, 6.32455532e-3
RT, LT, CT      = 500.0, 2e-9, 2.09e-12
DETUNE, SKEW    = 1.01, 1.1
DETUNE_LG       = 0.995
PINS            = ("rfin", "inp", "inn", "outp", "outn", "irfin")


# =============================================================================
# Reference answer, worked apart from measure
# =============================================================================

def tank(freq, capacitance=CT):
    omega = 2 * np.pi * freq
    return 1.0 / (1.0 / RT + 1.0 / (1j * omega * LT) + 1j * omega * capacitance)


def lattice(freq, load_n):
    """Node voltages rfin, inp, inn from a 1 V emf behind 50 ohm."""
    omega = 2 * np.pi * freq
    arm_l = 1.0 / (1j * omega * LB + RB)
    arm_c = 1j * omega * CB
    matrix = np.array([
        [1 / 50 + arm_l + arm_c, -arm_l,                     -arm_c],
        [-arm_l,                 arm_l + arm_c + 1 / RLOAD,  0.0],
        [-arm_c,                 0.0,                        arm_c + arm_l + 1 / load_n],
    ])
    return np.linalg.solve(matrix, np.array([1 / 50, 0.0, 0.0]))


def reference(freq, gain):
    rfin, inp, inn = lattice(freq, RLOAD if gain == "hg" else RLOAD_LG)
    if gain == "hg":
        outp, outn = GMH * inp * tank(freq), GMH * inn * tank(freq, CT * DETUNE)
    else:
        outp, outn = GML * inp * tank(freq), GML * SKEW * inn * tank(freq, CT * DETUNE_LG)
    return {"rfin": rfin, "inp": inp, "inn": inn, "outp": outp, "outn": outn}


def reference_gain_db(freq, gain):
    nodes = reference(freq, gain)
    return 20 * np.log10(abs((nodes["outp"] - nodes["outn"]) / nodes["rfin"]))


def reference_balance(plus, minus):
    quotient = plus / minus
    return abs(20 * np.log10(abs(quotient))), 180 - abs(np.degrees(np.angle(quotient)))


@pytest.fixture(scope="module")
def lattices(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac_se")
    run_deck("ac_se_lattice.sp", folder)
    return folder


# =============================================================================
# Against ngspice
# =============================================================================

def test_lattice_duts(lattices):
    values = printed(run_module("ac_se", lattices))
    assert len(values) == 13

    high, low = reference_gain_db(2.45e9, "hg"), reference_gain_db(2.45e9, "lg")
    assert values["gain_hg_db"] == pytest.approx(high, abs=1e-4)
    assert values["gain_lg_db"] == pytest.approx(low, abs=1e-4)
    assert values["step_db"] == pytest.approx(high - low, abs=1e-4)

    band = np.arange(2.40e9, 2.50e9 + 0.5e6, 1e6)
    flat = [reference_gain_db(f, "hg") for f in band]
    assert values["flat_hg_db"] == pytest.approx(max(flat) - min(flat), abs=1e-3)
    peak = minimize_scalar(lambda ghz: -reference_gain_db(ghz * 1e9, "hg"),
                           bounds=(2.0, 3.0), method="bounded", options={"xatol": 1e-7})
    assert values["f0_ghz"] == pytest.approx(peak.x, abs=1e-4)

    for gain in ("hg", "lg"):
        nodes = reference(2.45e9, gain)
        amplitude, phase = reference_balance(nodes["outp"], nodes["outn"])
        assert values[f"balance_amp_{gain}_db"] == pytest.approx(amplitude, abs=1e-3)
        assert values[f"balance_phase_{gain}_deg"] == pytest.approx(phase, abs=1e-2)
        amplitude, phase = reference_balance(nodes["inp"], nodes["inn"])
        assert values[f"in_balance_amp_{gain}_db"] == pytest.approx(amplitude, abs=1e-3)
        assert values[f"in_balance_phase_{gain}_deg"] == pytest.approx(phase, abs=1e-2)


def test_lattice_reference_is_not_trivial():
    # every balance figure of the deck differs from zero and from its neighbours
    high, low = reference(2.45e9, "hg"), reference(2.45e9, "lg")
    values = [*reference_balance(high["outp"], high["outn"]),
                *reference_balance(low["outp"], low["outn"]),
                *reference_balance(high["inp"], high["inn"]),
                *reference_balance(low["inp"], low["inn"])]
    assert min(values) > 0.02
    assert len({round(value, 3) for value in values}) == len(values)


# =============================================================================
# Synthetic sweeps
# =============================================================================

def sweep(count=601):
    return np.linspace(1.0e9, 4.0e9, count)


def peaked(freq, scale=1.0):
    """Gain with its peak at 2.45 GHz, so that f0_ghz exists."""
    return scale * 10 ** ((20.0 - 30.0 * ((freq - 2.45e9) / 1e9) ** 2) / 20)


def dut(freq, gain, out_db=0.0, out_deg=180.0, in_db=0.0, in_deg=180.0):
    """Vectors with outp / outn and inp / inn of the given amplitude and phase."""
    rfin = np.full(len(freq), 0.5 + 0.1j)
    inp = 0.7 * np.exp(0.3j) * rfin
    inn = inp / (10 ** (in_db / 20) * np.exp(1j * np.radians(in_deg)))
    quotient = 10 ** (out_db / 20) * np.exp(1j * np.radians(out_deg))
    # outp - outn = gain rfin, whatever the balance
    outn = gain * rfin / (quotient - 1)
    return {"rfin": rfin, "inp": inp, "inn": inn, "outp": quotient * outn, "outn": outn,
            "irfin": rfin / 50}


def test_gain_and_step_both_orders():
    freq = sweep()
    loud, quiet = dut(freq, peaked(freq, 5.0)), dut(freq, peaked(freq, 1.6))
    expected = 20 * np.log10(5.0 / 1.6)
    result = figures(freq, loud, quiet)
    assert result["gain_hg_db"] == pytest.approx(20 + 20 * np.log10(5.0), abs=1e-9)
    assert result["gain_lg_db"] == pytest.approx(20 + 20 * np.log10(1.6), abs=1e-9)
    assert result["step_db"] == pytest.approx(expected, abs=1e-9)
    assert result["f0_ghz"] == pytest.approx(2.45, abs=1e-9)
    assert figures(freq, quiet, loud)["step_db"] == pytest.approx(-expected, abs=1e-9)


def test_gain_is_referred_to_rfin_not_to_the_lattice():
    freq = sweep()
    vectors = dut(freq, peaked(freq))
    vectors["inp"] = 3.0 * vectors["inp"]
    vectors["inn"] = 3.0 * vectors["inn"]
    assert figures(freq, vectors, vectors)["gain_hg_db"] == pytest.approx(20.0, abs=1e-9)


def test_flatness_over_the_band():
    freq = sweep()
    # 30 (f - 2.45)^2 dB is 0.075 dB at either band edge
    assert figures(freq, dut(freq, peaked(freq)), dut(freq, peaked(freq)))["flat_hg_db"] == \
        pytest.approx(0.075, abs=1e-3)


@pytest.mark.parametrize("out_db, in_db", [(1.5, 0.4), (-1.5, -0.4)])
def test_amplitude_balance_either_side_larger(out_db, in_db):
    freq = sweep()
    high = dut(freq, peaked(freq), out_db=out_db, in_db=in_db)
    low = dut(freq, peaked(freq, 0.3), out_db=2 * out_db, in_db=3 * in_db)
    result = figures(freq, high, low)
    assert result["balance_amp_hg_db"] == pytest.approx(1.5, abs=1e-9)
    assert result["balance_amp_lg_db"] == pytest.approx(3.0, abs=1e-9)
    assert result["in_balance_amp_hg_db"] == pytest.approx(0.4, abs=1e-9)
    assert result["in_balance_amp_lg_db"] == pytest.approx(1.2, abs=1e-9)
    for name in ("balance_phase_hg_deg", "balance_phase_lg_deg",
                 "in_balance_phase_hg_deg", "in_balance_phase_lg_deg"):
        assert result[name] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("out_deg, in_deg, expected_out, expected_in", [
    (172.0, 186.0, 8.0, 6.0),
    (193.0, 175.0, 13.0, 5.0),
    (-170.0, 10.0, 10.0, 170.0),
])
def test_phase_balance_short_of_and_beyond_180(out_deg, in_deg, expected_out, expected_in):
    freq = sweep()
    high = dut(freq, peaked(freq), out_deg=out_deg, in_deg=in_deg)
    low = dut(freq, peaked(freq, 0.3), out_deg=180.0, in_deg=180.0 + 2 * (in_deg - 180.0))
    result = figures(freq, high, low)
    assert result["balance_phase_hg_deg"] == pytest.approx(expected_out, abs=1e-9)
    assert result["in_balance_phase_hg_deg"] == pytest.approx(expected_in, abs=1e-9)
    assert result["balance_phase_lg_deg"] == pytest.approx(0.0, abs=1e-9)
    assert result["in_balance_phase_lg_deg"] == \
        pytest.approx(min(2 * expected_in, 360 - 2 * expected_in), abs=1e-9)
    assert result["balance_amp_hg_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("direction", [1, -1])
def test_phase_crossing_opposition_between_points(direction):
    # the phase sweeps through 180 degrees, and 2.45 GHz lies between sweep points
    freq = np.linspace(1.0e9, 4.0e9, 602)
    degrees = 180.0 + direction * (5.0 + 40.0 * (freq - 2.45e9) / 1e9)
    quotient = np.exp(1j * np.radians(degrees))
    plus, minus = quotient, np.ones(len(freq))
    amplitude, phase = balance(freq, plus, minus)
    assert phase == pytest.approx(5.0, abs=1e-9)
    assert amplitude == pytest.approx(0.0, abs=1e-12)

    degrees = 180.0 + direction * 40.0 * (freq - 2.44e9) / 1e9
    _, phase = balance(freq, np.exp(1j * np.radians(degrees)), minus)
    assert phase == pytest.approx(0.4, abs=1e-9)


def test_balance_interpolates_in_db():
    freq = np.array([2.4e9, 2.5e9])
    plus = np.array([1.0, 10 ** (2 / 20)]) * -1
    amplitude, phase = balance(freq, plus, np.ones(2), f0=2.45e9)
    assert amplitude == pytest.approx(1.0, abs=1e-12)
    assert phase == pytest.approx(0.0, abs=1e-12)


def test_dead_side_is_refused():
    freq = sweep()
    vectors = dut(freq, peaked(freq))
    vectors["inn"] = np.zeros(len(freq), dtype=complex)
    with pytest.raises(MeasureError, match="inp against inn, hg"):
        figures(freq, vectors, dut(freq, peaked(freq)))


@pytest.mark.parametrize("low, high", [(1.1e9, 4.0e9), (1.0e9, 3.9e9)])
def test_sweep_must_cover_1_to_4_ghz(low, high):
    freq = np.linspace(low, high, 301)
    vectors = dut(freq, peaked(freq))
    with pytest.raises(MeasureError, match="does not cover"):
        figures(freq, vectors, vectors)


# =============================================================================
# Command failures
# =============================================================================

def synthetic_raw(path, drop=None, binary=True):
    freq = sweep()
    vectors = {"frequency": freq.astype(complex)}
    for prefix, gain in (("h", peaked(freq)), ("l", peaked(freq, 1 / 3))):
        for pin, values in dut(freq, gain, out_db=0.5, out_deg=177.0).items():
            vectors[f"{prefix}_{pin}"] = values
    vectors.pop(drop, None)
    write_raw(path, vectors, plotname="AC Analysis", binary=binary)


def test_synthetic_raw_gives_figures(tmp_path):
    synthetic_raw(tmp_path / "ac_se.raw", binary=False)
    values = printed(run_module("ac_se", tmp_path))
    assert values["step_db"] == pytest.approx(20 * np.log10(3), abs=1e-9)
    assert values["balance_amp_lg_db"] == pytest.approx(0.5, abs=1e-9)
    assert values["balance_phase_hg_deg"] == pytest.approx(3.0, abs=1e-9)


def test_missing_file(tmp_path):
    assert "no such file" in assert_failed(run_module("ac_se", tmp_path))


@pytest.mark.parametrize("vector", ["h_rfin", "h_outn", "l_inp", "l_inn"])
def test_missing_vector(tmp_path, vector):
    synthetic_raw(tmp_path / "ac_se.raw", drop=vector)
    assert vector in assert_failed(run_module("ac_se", tmp_path))


def test_truncated(lattices, tmp_path):
    shutil.copy(lattices / "ac_se.raw", tmp_path / "ac_se.raw")
    truncate(tmp_path / "ac_se.raw", 0.97)
    assert "truncated" in assert_failed(run_module("ac_se", tmp_path))


def test_garbled(tmp_path):
    (tmp_path / "ac_se.raw").write_text("Title: x\nthis is no raw file\n")
    assert "ac_se.raw" in assert_failed(run_module("ac_se", tmp_path))


def test_real_plot_is_refused(tmp_path):
    freq = sweep()
    write_raw(tmp_path / "ac_se.raw", {"frequency": freq, "h_rfin": np.ones(len(freq))})
    assert "not complex" in assert_failed(run_module("ac_se", tmp_path))


def test_differential_ac_raw_is_refused(tmp_path):
    freq = sweep()
    vectors = {"frequency": freq.astype(complex)}
    for prefix in ("h", "l"):
        for pin in ("inp", "inn", "outp", "outn", "iinp", "iinn"):
            vectors[f"{prefix}_{pin}"] = np.ones(len(freq), dtype=complex)
    write_raw(tmp_path / "ac_se.raw", vectors, plotname="AC Analysis")
    assert "rfin" in assert_failed(run_module("ac_se", tmp_path))
