# -----------------------------------------------------------------------------
# tests/test_cm.py  measure.cm on kicked rings and RLC impedances
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.cm import decay, impedance, kick_figures, least_real
from support import (assert_failed, figures as printed, raw_plot, run_deck, run_module,
                     truncate, uneven_time)

END         = 12e-9
EDGE        = (5e-9, 5.05e-9)
KICK        = 5.025e-9
RING        = 3e9
FREQ        = np.logspace(8, 10, 401)


# =============================================================================
# Records
# =============================================================================

def ring(time, tau, amplitude=40e-3, level=0.0):
    """Zero until the kick, then a sine at RING whose envelope has time constant tau."""
    after = np.clip(time - KICK, 0.0, None)
    return level + np.where(time > KICK,
                            amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * RING * after),
                            0.0)


def kick_plot(tau_in, tau_out, mode="hg", end=END, seed=7):
    time = np.union1d(uneven_time(end, 2e-12, seed), [*EDGE, KICK])
    kick = np.interp(time, EDGE, [0.0, 0.5])
    inputs = ring(time, tau_in)
    outputs = ring(time, tau_out, amplitude=15e-3, level=1.163)
    return {"time": time, "kick": kick, "inp": inputs, "inn": inputs,
            "outp": outputs, "outn": outputs,
            "hg": np.full(len(time), 1.2 if mode == "hg" else 0.0), "vdd": np.full(len(time), 1.2)}


def parallel(freq, resistance, inductance=10e-9, capacitance=None, series=0.0, f0=10**9.5):
    if capacitance is None:
        capacitance = 1 / ((2 * np.pi * f0) ** 2 * inductance)
    omega = 2 * np.pi * freq
    return series + 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def zin_plot(z, freq=FREQ, current=1.0):
    drive = np.full(len(freq), current, dtype=complex)
    return {"frequency": freq.astype(complex), "inp": z * current, "inn": z * current,
            "iinp": drive, "iinn": drive}


def write_folder(folder, kicks, zins):
    (folder / "kick.raw").write_bytes(b"".join(raw_plot(vectors) for vectors in kicks))
    (folder / "zin.raw").write_bytes(
        b"".join(raw_plot(vectors, plotname="AC Analysis") for vectors in zins))
    return folder


def good_folder(folder):
    return write_folder(folder, [kick_plot(1e-9, 2e-9, "hg"), kick_plot(2e-9, 1e-9, "lg")],
                        [zin_plot(parallel(FREQ, 3e3, series=25)),
                         zin_plot(parallel(FREQ, -3e3, series=25))])


# =============================================================================
# Kick
# =============================================================================

@pytest.mark.parametrize("tau_in, tau_out", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_worst_of_inputs_and_outputs(tau_in, tau_out):
    vectors = kick_plot(tau_in, tau_out)
    values = kick_figures(*(vectors[name] for name in ("time", "kick", "inp", "inn", "outp", "outn")))

    # 4 ns is twelve periods at 3 GHz, so each window's peak sits at the same phase
    assert values["in"] == pytest.approx(np.exp(-4e-9 / tau_in), rel=5e-3)
    assert values["out"] == pytest.approx(np.exp(-4e-9 / tau_out), rel=5e-3)
    assert values["worst"] == pytest.approx(np.exp(-2), rel=5e-3)


def test_growing_ring_reads_above_one():
    time = np.union1d(uneven_time(END, 2e-12, seed=3), [*EDGE, KICK])
    assert decay(time, ring(time, -3e-9), KICK) == pytest.approx(np.exp(4 / 3), rel=5e-3)


def test_lasting_ring_reads_one():
    time = np.union1d(uneven_time(END, 2e-12, seed=5), [*EDGE, KICK])
    assert decay(time, ring(time, np.inf, level=0.7), KICK) == pytest.approx(1.0, rel=5e-3)


def test_falling_kick_is_found():
    vectors = kick_plot(1e-9, 1e-9)
    vectors["kick"] = 0.5 - vectors["kick"]
    values = kick_figures(*(vectors[name] for name in ("time", "kick", "inp", "inn", "outp", "outn")))
    assert values["worst"] == pytest.approx(np.exp(-4), rel=5e-3)


def test_record_that_ends_before_the_late_window():
    vectors = kick_plot(1e-9, 1e-9, end=KICK + 4.5e-9)
    with pytest.raises(MeasureError, match="before the late window"):
        kick_figures(*(vectors[name] for name in ("time", "kick", "inp", "inn", "outp", "outn")))


def test_kick_that_never_steps():
    vectors = kick_plot(1e-9, 1e-9)
    with pytest.raises(MeasureError, match="no step"):
        kick_figures(vectors["time"], np.zeros(len(vectors["time"])), *(
            vectors[name] for name in ("inp", "inn", "outp", "outn")))


def test_no_response():
    time = np.union1d(uneven_time(END, 2e-12, seed=9), [*EDGE, KICK])
    with pytest.raises(MeasureError, match="no response"):
        decay(time, np.full(len(time), 1.1), KICK)


# =============================================================================
# Impedance
# =============================================================================

def test_per_side_impedance_of_a_known_network():
    z = parallel(FREQ, 3e3, series=25)
    least, where = least_real(FREQ, impedance(z * 2e-3, z * 2e-3, np.full(401, 2e-3),
                                              np.full(401, 2e-3)))
    # 25 ohm plus G / (G^2 + B^2) of 3 kohm || 10 nH || C at 0.1 GHz
    b = 2 * np.pi * 1e8 * 253.30296e-15 - 1 / (2 * np.pi * 1e8 * 10e-9)
    assert least == pytest.approx(25 + (1 / 3e3) / ((1 / 3e3) ** 2 + b ** 2), rel=1e-6)
    assert where == pytest.approx(1e8)


def test_negative_resistance_reads_negative():
    least, where = least_real(FREQ, parallel(FREQ, -300.0))
    assert least == pytest.approx(-300.0, rel=1e-6)
    assert where == pytest.approx(10**9.5, rel=1e-6)


@pytest.mark.parametrize("z, low_end", [
    (lambda freq: 1 / (1 / 200 + 2j * np.pi * freq * 1e-12), False),
    (lambda freq: 1 / (1 / 200 + 1 / (2j * np.pi * freq * 10e-9)), True),
])
def test_least_at_either_end(z, low_end):
    least, where = least_real(FREQ, z(FREQ))
    assert where == pytest.approx(1e8 if low_end else 1e10)
    assert least == pytest.approx(z(np.array([where]))[0].real, rel=1e-9)
    assert least < 0.5 * np.median(z(FREQ).real)


@pytest.mark.parametrize("freq", [np.logspace(np.log10(2e8), 10, 301), np.logspace(8, 9.9, 301)])
def test_sweep_that_misses_the_range(freq):
    with pytest.raises(MeasureError, match="does not cover"):
        least_real(freq, parallel(freq, 300.0))


def test_unequal_drive_is_refused():
    z = parallel(FREQ, 300.0)
    with pytest.raises(MeasureError, match="equal currents"):
        impedance(z, z, np.ones(401), np.full(401, 0.5))


# =============================================================================
# Command
# =============================================================================

def test_ngspice_rlc(tmp_path):
    run_deck("cm_rlc.sp", tmp_path)
    values = printed(run_module("cm", tmp_path))

    # 2RC with the 20 fF kick capacitor beside the 253 fF tank; the windows'
    # peaks fall at slightly different phases, hence the looser tolerance
    tau = 2 * 3e3 * (253.3e-15 + 20e-15)
    assert values["cm_decay_hg"] == pytest.approx(np.exp(-4e-9 / tau), rel=0.12)
    assert values["cm_decay_lg"] == pytest.approx(np.exp(4e-9 / tau), rel=0.12)
    assert values["cm_decay_lg"] > 1
    assert values["cm_decay_out_hg"] == pytest.approx(values["cm_decay_in_hg"], rel=1e-6)

    assert values["cm_zin_re_min_hg_ohm"] == pytest.approx(25.013186, rel=1e-5)
    assert values["cm_zin_re_min_lg_ohm"] == pytest.approx(-2975.0, rel=1e-6)
    assert values["cm_zin_re_min_lg_ghz"] == pytest.approx(10**0.5, rel=1e-6)

    # read on the deck's 200 points a decade, interpolated as the command does
    grid = np.logspace(8, 10, 401)
    for name, resistance in (("hg", 3e3), ("lg", -3e3)):
        z = parallel(grid, resistance, capacitance=253.30296e-15, series=25)
        assert values[f"cm_zin_{name}_re_ohm"] == \
            pytest.approx(np.interp(2.45e9, grid, z.real), rel=1e-6)
        assert values[f"cm_zin_{name}_im_ohm"] == \
            pytest.approx(np.interp(2.45e9, grid, z.imag), rel=1e-6)


def test_command_prints_each_range(tmp_path):
    values = printed(run_module("cm", good_folder(tmp_path)))
    assert values["cm_decay_hg"] == pytest.approx(np.exp(-2), rel=5e-3)
    assert values["cm_decay_in_lg"] == pytest.approx(np.exp(-2), rel=5e-3)
    assert values["cm_decay_out_lg"] == pytest.approx(np.exp(-4), rel=5e-3)
    assert values["cm_zin_re_min_lg_ohm"] == pytest.approx(25 - 3e3, rel=1e-6)
    assert len(values) == 14


def test_impedance_at_2p45_ghz(tmp_path):
    # about 28 + j35 ohm in high gain and 167 - j134 ohm in low gain, the second
    # read between sweep points; the low-gain pass has the larger real part
    inductance = 35 / (2 * np.pi * 2.45e9)
    capacitance = 1 / (2 * np.pi * 2.45e9 * 134)
    high = 28 + 2j * np.pi * FREQ * inductance
    low = 167 + 1 / (2j * np.pi * FREQ * capacitance)
    write_folder(tmp_path, [kick_plot(1e-9, 2e-9, "hg"), kick_plot(2e-9, 1e-9, "lg")],
                 [zin_plot(high, current=2e-3), zin_plot(low, current=2e-3)])
    values = printed(run_module("cm", tmp_path))
    assert values["cm_zin_hg_re_ohm"] == pytest.approx(28.0, rel=1e-9)
    assert values["cm_zin_hg_im_ohm"] == pytest.approx(35.0, rel=1e-9)
    assert values["cm_zin_lg_re_ohm"] == pytest.approx(167.0, rel=1e-9)
    # 1 / f interpolated linearly over a 1.2 % step is within 2e-5 of the answer
    assert values["cm_zin_lg_im_ohm"] == pytest.approx(-134.0, rel=2e-5)


def test_ranges_in_the_wrong_order(tmp_path):
    write_folder(tmp_path, [kick_plot(1e-9, 1e-9, "lg"), kick_plot(1e-9, 1e-9, "hg")],
                 [zin_plot(parallel(FREQ, 300.0))] * 2)
    assert "mode pin" in assert_failed(run_module("cm", tmp_path))


def test_one_range_only(tmp_path):
    write_folder(tmp_path, [kick_plot(1e-9, 1e-9)], [zin_plot(parallel(FREQ, 300.0))] * 2)
    assert "1 plots" in assert_failed(run_module("cm", tmp_path))


def test_short_record(tmp_path):
    write_folder(tmp_path, [kick_plot(1e-9, 1e-9, "hg", end=8e-9), kick_plot(1e-9, 1e-9, "lg")],
                 [zin_plot(parallel(FREQ, 300.0))] * 2)
    assert "before the late window" in assert_failed(run_module("cm", tmp_path))


def test_narrow_sweep(tmp_path):
    narrow = np.logspace(8, 9.5, 301)
    good_folder(tmp_path)
    write_folder(tmp_path, [kick_plot(1e-9, 1e-9, "hg"), kick_plot(1e-9, 1e-9, "lg")],
                 [zin_plot(parallel(narrow, 300.0), narrow)] * 2)
    assert "does not cover" in assert_failed(run_module("cm", tmp_path))


@pytest.mark.parametrize("name", ["kick.raw", "zin.raw"])
def test_missing_file(tmp_path, name):
    (good_folder(tmp_path) / name).unlink()
    assert f"{name}: no such file" in assert_failed(run_module("cm", tmp_path))


@pytest.mark.parametrize("name", ["kick.raw", "zin.raw"])
def test_truncated(tmp_path, name):
    truncate(good_folder(tmp_path) / name, 0.7)
    assert "truncated" in assert_failed(run_module("cm", tmp_path))


@pytest.mark.parametrize("name", ["kick.raw", "zin.raw"])
def test_garbled(tmp_path, name):
    (good_folder(tmp_path) / name).write_text("Title: x\nthis is no raw file\n")
    assert name in assert_failed(run_module("cm", tmp_path))


def test_missing_vector(tmp_path):
    vectors = kick_plot(1e-9, 1e-9)
    vectors.pop("outn")
    write_folder(tmp_path, [vectors, kick_plot(1e-9, 1e-9, "lg")],
                 [zin_plot(parallel(FREQ, 300.0))] * 2)
    assert "outn" in assert_failed(run_module("cm", tmp_path))


def test_impedance_plot_in_place_of_the_kick(tmp_path):
    write_folder(tmp_path, [], [zin_plot(parallel(FREQ, 300.0))] * 2)
    (tmp_path / "kick.raw").write_bytes((tmp_path / "zin.raw").read_bytes())
    assert "no transient analysis" in assert_failed(run_module("cm", tmp_path))
