# -----------------------------------------------------------------------------
# tests/test_model.py  model fits, block cutting and the Verilog-A model
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from model.bench import (NOISE_SOURCES, BenchError, block_netlist, check_staircase,
                         check_swing_staircase, edge_gain_db,
                         failure_in, fit_edge, fit_headroom, fit_limiter, fit_noise, fit_pole,
                         fit_rc, fit_stack, fit_tank, fit_wake, headroom, limiter_gain_db,
                         output_noise, parameters, retarget, softplus, stack_gain_db,
                         staircase_lines, subckt_body, two_port, wake_response)
from support import ROOT

F0 = 2.45e9


# =============================================================================
# Admittance fits
# =============================================================================

def tank_admittance(freq, g, c, l, r):
    w = 2 * np.pi * freq
    return g + 1j * w * c + 1 / (r + 1j * w * l)


@pytest.mark.parametrize("g, c, l, r", [(1.06e-3, 32e-15, 15.2e-9, 19.6),
                                        (24.8e-3, 463e-15, 14.8e-9, 17.5),
                                        (4.3e-3, -2e-15, 15.1e-9, 23.2)])
def test_tank_fit_recovers_its_elements(g, c, l, r):
    freq = np.linspace(2.0e9, 2.9e9, 46)
    fitted = fit_tank(freq, tank_admittance(freq, g, c, l, r))
    assert fitted[0] == pytest.approx(g, rel=1e-4)
    assert fitted[1] == pytest.approx(c, abs=1e-17)
    assert fitted[2] == pytest.approx(l, rel=1e-4)
    assert fitted[3] == pytest.approx(r, rel=1e-3)


def test_capacitive_admittance_has_no_tank():
    freq = np.linspace(2.0e9, 2.9e9, 46)
    with pytest.raises(BenchError, match="not inductive"):
        fit_tank(freq, 1e-3 + 2j * np.pi * freq * 1e-12)


def test_rc_fit():
    freq = np.linspace(2.0e9, 2.9e9, 46)
    gm, cm = fit_rc(freq, -24e-3 + 2j * np.pi * freq * 270e-15)
    assert gm == pytest.approx(-24e-3, rel=1e-9)
    assert cm == pytest.approx(270e-15, rel=1e-9)


def test_pole_fit_recovers_its_elements():
    freq = np.linspace(1.0e9, 10.0e9, 91)
    w = 2 * np.pi * freq
    y21 = (-24e-3 + 1j * w * 66e-15) / (1 + 1j * freq / 18e9)
    gm, cm, fp = fit_pole(freq, y21)
    assert gm == pytest.approx(-24e-3, rel=1e-6)
    assert cm == pytest.approx(66e-15, rel=1e-6)
    assert fp == pytest.approx(18e9, rel=1e-6)


def test_pole_fit_needs_a_pole():
    freq = np.linspace(1.0e9, 10.0e9, 91)
    with pytest.raises(BenchError, match="no pole"):
        fit_pole(freq, -24e-3 + 2j * np.pi * freq * 66e-15 * (1 + freq / 1e10))


def test_fit_needs_points_in_band():
    freq = np.linspace(1.0e9, 2.0e9, 46)
    with pytest.raises(BenchError, match="fewer than five"):
        fit_rc(freq, np.ones(46, dtype=complex))


# =============================================================================
# Noise two-port
# =============================================================================

BOLTZMANN = 1.380649e-23
Y11 = 24.9e-3 + 3.8e-3j
Y21 = -23.7e-3 + 4.2e-3j


def model_noise(fmin_db, rn, yopt, temp=290.0, f0=F0):
    """The model's en2, in2, gcor and ccor of a two-port of known Fmin, Rn and Yopt."""
    four_kt = 4 * BOLTZMANN * temp
    gcor_usual = (10 ** (fmin_db / 10) - 1) / (2 * rn) - yopt.real
    gu = rn * (yopt.real ** 2 - gcor_usual ** 2)
    return {"en2": four_kt * rn, "in2": four_kt * gu, "gcor": -gcor_usual,
            "ccor": yopt.imag / (2 * np.pi * f0)}


@pytest.mark.parametrize("fmin_db, rn, yopt", [(1.14, 17.3, 7.5e-3 - 3.9e-3j),
                                                (0.6, 8.0, 12e-3 + 2e-3j),
                                                (2.0, 40.0, 4e-3 - 1e-3j)])
def test_noise_fit_reads_back_a_known_two_port(fmin_db, rn, yopt):
    known = model_noise(fmin_db, rn, yopt)
    densities = {zs: output_noise(known, Y11, Y21, zs) for zs in NOISE_SOURCES.values()}
    fitted = two_port(fit_noise(Y11, Y21, densities))
    assert fitted[0] == pytest.approx(fmin_db, abs=1e-6)
    assert fitted[1] == pytest.approx(rn, rel=1e-6)
    assert fitted[2] == pytest.approx(yopt, rel=1e-6)


def test_noise_fit_needs_a_reactive_source():
    known = model_noise(1.14, 17.3, 7.5e-3 - 3.9e-3j)
    densities = {zs: output_noise(known, Y11, Y21, zs) for zs in (25.0, 50.0, 100.0, 200.0)}
    with pytest.raises(BenchError, match="reactive"):
        fit_noise(Y11, Y21, densities)


def test_noise_fit_refuses_what_no_two_port_gives():
    known = model_noise(1.14, 17.3, 7.5e-3 - 3.9e-3j)
    densities = {zs: output_noise(known, Y11, Y21, zs) for zs in NOISE_SOURCES.values()}
    # less noise from the 100 ohm source than a noiseless current allows
    densities[100.0] *= 0.2
    with pytest.raises(BenchError, match="no two-port|no series"):
        fit_noise(Y11, Y21, densities)


# =============================================================================
# Limiter
# =============================================================================

def hard_clipper_db(ratio):
    """Describing function of an ideal clipper at amplitude limit * ratio, ratio > 1."""
    x = 1 / ratio
    return 20 * np.log10(2 / np.pi * (np.arcsin(x) + x * np.sqrt(1 - x * x)))


def test_saturating_limiter_of_known_compression():
    # q = 1/2 is x / sqrt(1 + x^2), whose fundamental at amplitude A is
    # 1 - 3 A^2 / 8 + 15 A^4 / 64 - ... of small signal
    amplitudes = np.array([0.05, 0.1, 0.2])
    expected = 20 * np.log10(1 - 3 * amplitudes ** 2 / 8 + 15 * amplitudes ** 4 / 64)
    assert limiter_gain_db(amplitudes, 1.0, 0.5) == pytest.approx(expected, abs=2e-4)


def test_saturating_limiter_far_above_its_knee():
    # x / sqrt(1 + x^2) nears the sign function, whose fundamental is 4 / pi
    gain = limiter_gain_db([1e3], 1.0, 0.5)
    assert gain[0] == pytest.approx(20 * np.log10(4 / np.pi / 1e3), abs=0.01)


def test_slow_limiter_keeps_rising():
    # q = 0.2: the output rises as x^0.6 far above the knee
    gain = limiter_gain_db([1e2, 1e3], 1.0, 0.2)
    assert gain[1] - gain[0] == pytest.approx(-8.0, abs=0.05)


@pytest.mark.parametrize("knee, slope", [(1.2e-3, 0.5), (2.2e-3, 0.22), (0.9e-3, 0.1)])
def test_limiter_fit_recovers_its_parameters(knee, slope):
    amplitudes = 1e-3 * 10 ** (np.arange(-30, 3, 3) / 20)
    gain = limiter_gain_db(amplitudes, knee, slope) + 7.0
    fitted_knee, fitted_slope, worst = fit_limiter(amplitudes, gain)
    assert fitted_knee == pytest.approx(knee, rel=0.01)
    assert fitted_slope == pytest.approx(slope, rel=0.01)
    assert worst < 0.01


def test_staircase_without_compression_has_no_limit():
    amplitudes = 1e-3 * 10 ** (np.arange(-30, 3, 3) / 20)
    knee, _, _ = fit_limiter(amplitudes, np.full(amplitudes.size, 3.0))
    assert knee == pytest.approx(100 * amplitudes.max())


# =============================================================================
# Supply and wake-up
# =============================================================================

def test_headroom_fit_recovers_its_parameters():
    vdd = np.linspace(0.0, 1.2, 61)
    current = 1.53e-3 * headroom(vdd, 0.62, 0.045, 0.2, 1.2)
    vhead, shead, khead = fit_headroom(vdd, current, 1.2)
    assert vhead == pytest.approx(0.62, abs=1e-3)
    assert shead == pytest.approx(0.045, rel=0.01)
    assert khead == pytest.approx(0.2, abs=0.01)


def test_headroom_needs_the_bias_to_fall():
    vdd = np.linspace(0.0, 1.2, 61)
    with pytest.raises(BenchError, match="never falls"):
        fit_headroom(vdd, np.full(vdd.size, 1.5e-3), 1.2)


def test_wake_fit_recovers_its_lag():
    time = np.linspace(0.0, 410e-9, 4101)
    edge = 10.05e-9
    current = 1.53e-3 * wake_response(time - edge, 9.9e-9)
    twake, worst = fit_wake(time, current, edge)
    assert twake == pytest.approx(9.9e-9, rel=1e-3)
    assert worst < 1e-3


def test_wake_that_never_settles_fails():
    time = np.linspace(0.0, 410e-9, 4101)
    current = 1.53e-3 * time / time[-1]
    with pytest.raises(BenchError, match="not settled"):
        fit_wake(time, current, 10e-9)


# =============================================================================
# Block runs
# =============================================================================

def test_missing_block_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        parameters(tmp_path, 150e-15, 1.2)


def test_garbled_block_run_fails(tmp_path):
    (tmp_path / "input_op.raw").write_text("Title: op\nPlotname: Operating Point\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        parameters(tmp_path, 150e-15, 1.2)


def test_resolved_singular_matrix_is_no_failure():
    log = "Warning: singular matrix:  check node xdut.icas\nNote: Dynamic gmin stepping completed\n"
    assert failure_in(log) is None


def test_unresolved_singular_matrix_fails():
    assert "singular matrix" in failure_in("Warning: singular matrix:  check node x\ndone\n")
    assert "timestep too small" in failure_in("doAnalyses: TRAN:  Timestep too small\n").lower()


def test_retarget_to_the_model():
    deck = (ROOT / "benches" / "wake.sp").read_text()
    model = retarget(deck, "model", True)
    assert ".include model_params.spice" in model and "cells/tw_lna.sp" not in model
    assert "Ndut     inp inn outp outn hg en iref vdd 0 tw_lna_model" in model
    assert "Non      on_inp" in model and "\nX" not in model.replace("\nXload", "")
    assert "write model_wake.raw" in model


def test_retarget_to_the_transistors():
    deck = (ROOT / "benches" / "p1db.sp").read_text()
    transistors = retarget(deck, "transistors", False)
    assert ".include header.spice\n.include cells.spice\n.include blocks.spice" in transistors
    assert "Xdut  inp inn outp outn hg en iref vdd 0 tw_lna" in transistors
    assert "write transistors_p1db.raw" in transistors


def test_retarget_needs_the_amplifier():
    with pytest.raises(BenchError, match="includes none"):
        retarget("title\nR1 a 0 1\n.end\n", "model", True)


def test_model_staircase_is_the_p1db_testbench_s():
    check_staircase()
    deck = (ROOT / "benches" / "p1db.sp").read_text()
    assert staircase_lines(deck) != staircase_lines(deck.replace("pknee = -10", "pknee = -9"))


def test_swung_block_staircase_is_the_held_block_s():
    check_swing_staircase()
    deck = (ROOT / "benches" / "model" / "input_swing.sp").read_text()
    assert staircase_lines(deck) != staircase_lines(deck.replace("pknee = -16", "pknee = -14"))


# =============================================================================
# Blocks cut from the top level
# =============================================================================

def top_texts():
    return ((ROOT / "cells" / "tw_lna.sp").read_text(), (ROOT / "cells" / "tw_core.sp").read_text(),
            (ROOT / "benches" / "mixer_load.sp").read_text())


def top_line(top, name):
    return next(line for line in top.splitlines() if line.split()[:1] == [name])


def test_blocks_take_the_top_level_lines():
    top, core, load = top_texts()
    blocks = block_netlist(top, core, load)
    source = subckt_body(blocks, "tw_input")
    assert top_line(top, "XLs") in source and top_line(top, "Cw_inp") in source
    tank = subckt_body(blocks, "tw_load")
    assert top_line(top, "XLd_n") in tank and "Xcore" not in tank
    output = subckt_body(blocks, "tw_output")
    assert "Xcascode dp dn outp outn vcas vss      tw_cascode" in output


def test_output_routes_counted_once():
    # the input block holds its outputs on sources, where a route capacitor
    # would add to Y22 what the tank block already holds
    top, core, load = top_texts()
    blocks = block_netlist(top, core, load)
    assert "Cw_outp" not in subckt_body(blocks, "tw_input")
    assert top_line(top, "Cw_outp") in subckt_body(blocks, "tw_load")


def test_blocks_take_the_top_level_parameters():
    top, core, load = top_texts()
    blocks = block_netlist(top, core, load)
    for name in ("tw_input", "tw_load", "tw_output"):
        assert subckt_body(blocks, name).splitlines()[0].endswith(" ldtol=1")


def test_changed_inductor_reaches_the_block():
    top, core, load = top_texts()
    line = top_line(top, "XLd_p")
    top = top.replace(line, "XLd_p  vdd  outp  tw_ind l=1.51n")
    assert "tw_ind l=1.51n" in subckt_body(block_netlist(top, core, load), "tw_load")


def test_missing_instance_fails():
    top, core, load = top_texts()
    top = top.replace(top_line(top, "XLd_n") + "\n", "")
    with pytest.raises(BenchError, match="XLd_n"):
        block_netlist(top, core, load)


def test_missing_route_fails():
    top, core, load = top_texts()
    top = top.replace(top_line(top, "Cw_outn") + "\n", "")
    with pytest.raises(BenchError, match="Cw_outn"):
        block_netlist(top, core, load)


# =============================================================================
# Command
# =============================================================================

def run_bench(environment, *arguments):
    return subprocess.run([sys.executable, "-m", "model.bench", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_bench_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = run_bench(environment, str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_bench_without_header_file_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "none.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_VDD="1.2",
                       SIGNOFF_TEMP="27")
    result = run_bench(environment, str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert "does not exist" in result.stderr or "make model" in result.stderr


# =============================================================================
# Verilog-A model against its own equations
# =============================================================================

MODEL = """.model twm tw_lna gin=25m cin=460f lin=14.8n rin=17.5 gm=-24m cm=270f g22=43u c22=104f
+ gt_hg=1.06m ct_hg=32f lt_hg=15.2n rt_hg=19.6 gt_lg=4.3m ct_lg=1f lt_lg=15.1n rt_lg=23.2
+ ion=3.09m twake=10n {extra}
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vhg hg 0 {hg}
Ven en 0 {en}
Vemf emfp emfn dc 0 ac 1
Rsp emfp inp {rside} noisy=0
Rsn emfn inn {rside} noisy=0
N1 inp inn outp outn hg en iref vdd 0 twm
Cp outp 0 150f
Cn outn 0 150f
"""

MODEL_DECK = """model gain against its equations
""" + MODEL + """.control
pre_osdi tw_lna.osdi
ac lin 1 2.45G 2.45G
let gain = db(v(outp, outn) / v(inp, inn))
print gain
.endc
.end
"""


def run_model(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def printed_value(output, name):
    return float(output.split(f"{name} = ")[1].split()[0])


def model_text(template, hg=1.2, en=1.2, vdd=1.2, rside=50, extra=""):
    return (template.replace("{hg}", str(hg)).replace("{en}", str(en)).replace("{vdd}", str(vdd))
            .replace("{rside}", str(rside)).replace("{extra}", extra))


def side_admittance(f, g22, c22, g, c, l, r, cload=150e-15):
    w = 2 * np.pi * f
    return g22 + 1j * w * (c22 + cload) + tank_admittance(f, g, c, l, r)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["openvaf", str(ROOT / "model" / "tw_lna.va"), "-o",
                             str(folder / "tw_lna.osdi")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("hg, tank", [(1.2, (1.06e-3, 32e-15, 15.2e-9, 19.6)),
                                      (0.0, (4.3e-3, 1e-15, 15.1e-9, 23.2))])
def test_model_gain_is_y21_over_the_output_admittance(compiled, hg, tank):
    output = run_model(compiled, f"gain_{hg}.sp", model_text(MODEL_DECK, hg=hg))
    y21 = -24e-3 + 2j * np.pi * F0 * 270e-15
    expected = 20 * np.log10(abs(y21 / side_admittance(F0, 43e-6, 104e-15, *tank)))
    assert printed_value(output, "gain") == pytest.approx(expected, abs=0.01)


NOISE_DECK = """model noise figure against its two-port
""" + MODEL + """.control
pre_osdi tw_lna.osdi
noise v(outp, outn) vemf lin 3 2.40G 2.50G
setplot previous
let density = inoise_spectrum[1]
print density
.endc
.end
"""


@pytest.mark.parametrize("rs", [50.0, 100.0, 200.0])
def test_model_noise_figure_follows_its_two_port(compiled, rs):
    # the tank made nearly noiseless, so the input two-port alone is seen
    known = model_noise(1.14, 17.3, 7.5e-3 - 3.9e-3j)
    extra = " ".join(f"{key}={value:.9e}" for key, value in known.items())
    text = (model_text(NOISE_DECK, rside=rs / 2, extra=extra)
            .replace("gt_hg=1.06m", "gt_hg=1e-9").replace("rt_hg=19.6", "rt_hg=0"))
    density = printed_value(run_model(compiled, f"noise_{rs:g}.sp", text), "density")
    measured = 10 * np.log10(1 + density ** 2 / (4 * BOLTZMANN * 290 * rs))

    fmin_db, rn, yopt = two_port(known)
    ys = 2 / rs
    expected = 10 * np.log10(10 ** (fmin_db / 10) + rn / ys * abs(ys - yopt) ** 2)
    assert measured == pytest.approx(expected, abs=0.005)


SUPPLY_DECK = """model supply current and gain against the supply
""" + MODEL + """.control
pre_osdi tw_lna.osdi
op
let supply = -i(vdd) - 50u
print supply
ac lin 1 2.45G 2.45G
let gain = db(v(outp, outn) / v(emfp, emfn))
print gain
.endc
.end
"""


def test_model_draws_its_current_when_on(compiled):
    output = run_model(compiled, "supply_on.sp", model_text(SUPPLY_DECK))
    assert printed_value(output, "supply") == pytest.approx(3.09e-3, rel=1e-3)


def test_model_is_off_with_enable_low(compiled):
    on = run_model(compiled, "supply_on.sp", model_text(SUPPLY_DECK))
    off = run_model(compiled, "supply_off.sp", model_text(SUPPLY_DECK, en=0))
    # the ideal reference returns through the pin's clamp, so vdd delivers nothing
    assert abs(printed_value(off, "supply") + 50e-6) < 1e-6
    assert printed_value(off, "gain") < printed_value(on, "gain") - 40


def test_model_loses_gain_without_headroom(compiled):
    extra = "vhead=0.63 shead=0.07 vfit=1.2"
    on = run_model(compiled, "supply_full.sp", model_text(SUPPLY_DECK, extra=extra))
    low = run_model(compiled, "supply_low.sp", model_text(SUPPLY_DECK, vdd=0.15, extra=extra))
    assert printed_value(low, "gain") < printed_value(on, "gain") - 20
    assert printed_value(low, "supply") < 0.01 * printed_value(on, "supply")


WAKE_DECK = """model supply current after the enable edge
""" + MODEL.replace("Ven en 0 {en}", "Ven en 0 pulse(0 1.2 10n 100p 100p 1 2)") + """.control
pre_osdi tw_lna.osdi
tran 0.1n 300n
let supply = -i(vdd) - 50u
wrdata wake.txt supply
.endc
.end
"""


def test_model_wakes_through_its_lags(compiled):
    run_model(compiled, "wake.sp", model_text(WAKE_DECK))
    time, supply = np.loadtxt(compiled / "wake.txt", unpack=True)
    after = time > 10.1e-9
    expected = 3.09e-3 * wake_response(time[after] - 10.05e-9, 10e-9)
    assert np.max(np.abs(supply[after] - expected)) < 0.02 * 3.09e-3


# =============================================================================
# Output edge
# =============================================================================

TOTAL = 1.45e-3 + 0.05e-3j


def test_edge_fit_recovers_its_parameters():
    amplitudes = 0.0219 * 10 ** (np.arange(16) / 10)
    gain = edge_gain_db(amplitudes, TOTAL, 0.40, 3.9e-3, 0.037)
    vedge, gedge, sedge = fit_edge(amplitudes, gain, TOTAL)
    assert vedge == pytest.approx(0.40, abs=0.01)
    assert gedge == pytest.approx(3.9e-3, rel=0.05)
    assert sedge == pytest.approx(0.037, rel=0.1)


def test_edge_compresses_only_past_its_knee():
    amplitudes = np.array([0.05, 0.1, 0.2, 0.6, 0.8])
    gain = edge_gain_db(amplitudes, TOTAL, 0.40, 3.9e-3, 0.037)
    assert np.all(np.abs(gain[:3]) < 0.01)
    assert gain[3] < -1.0 and gain[4] < gain[3]


def test_edge_fit_needs_compression():
    amplitudes = 0.0219 * 10 ** (np.arange(8) / 10)
    with pytest.raises(BenchError, match="never compresses"):
        fit_edge(amplitudes, np.zeros(8), TOTAL)



def test_stack_fit_recovers_its_parameters():
    differences = np.array([0.033, 0.065, 0.13, 0.26, 0.41, 0.52, 0.65, 0.82, 1.03]) * np.exp(0.3j)
    linear = -4.4e-3 * differences * np.exp(-0.2j)
    gain = stack_gain_db(linear, differences, 0.65, 7.7e-3, 0.07)
    vstack, gstack, sstack, worst = fit_stack(linear, differences, gain)
    assert vstack == pytest.approx(0.65, abs=0.01)
    assert gstack == pytest.approx(7.7e-3, rel=0.05)
    assert sstack == pytest.approx(0.07, rel=0.1)
    assert worst < 0.01


def test_stack_edge_takes_current_only_past_its_knee():
    # the draw peaks as the output falls, so it is in antiphase with the stack
    differences = np.array([0.1, 0.3, 0.5, 0.9, 1.2])
    gain = stack_gain_db(-4.4e-3 * differences, differences, 0.65, 7.7e-3, 0.035)
    assert np.all(np.abs(gain[:3]) < 0.01)
    assert gain[3] < -1.0 and gain[4] < gain[3]


def test_stack_fit_without_lost_current_gives_no_edge():
    differences = 0.033 * 10 ** (np.arange(8) / 10)
    vstack, gstack, _, worst = fit_stack(-4.4e-3 * differences, differences,
                                         np.full(8, -0.2))
    assert gstack == 0.0 and vstack == pytest.approx(differences.max())
    assert worst == pytest.approx(0.2)


def test_stack_fit_that_misses_fails():
    # a loss that rises and falls again is no edge
    differences = np.array([0.1, 0.3, 0.5, 0.7, 0.9, 1.1])
    with pytest.raises(BenchError, match="no stack edge follows"):
        fit_stack(-4.4e-3 * differences, differences,
                  np.array([0.0, 0.0, -1.0, -2.0, -0.5, 0.0]))


EDGE_DECK = """model output and stack edges at DC
.model twm tw_lna gm=0 gt_hg=1m gt_lg=4m lt_hg=15n lt_lg=15n rt_hg=1e6 rt_lg=1e6 {extra}
Vdd vdd 0 1.2
Iref vdd iref 50u
Vhg hg 0 {hg}
Ven en 0 1.2
Vip inp 0 {vin}
Vin inn 0 {vin}
Vop outp 0 0.75
Von outn 0 0.75
N1 inp inn outp outn hg en iref vdd 0 twm
.control
pre_osdi tw_lna.osdi
op
let iout = i(vop)
print iout
.endc
.end
"""

EDGES = "vedge=0.4 gedge=4m sedge=35m vstack=0.55 gstack=8m sstack=50m"


def edge_current(compiled, hg, vin, extra):
    text = EDGE_DECK.replace("{hg}", str(hg)).replace("{vin}", str(vin)).replace("{extra}", extra)
    name = f"edge_{hg}_{vin}_{'on' if extra else 'off'}.sp"
    return printed_value(run_model(compiled, name, text), "iout")


# The output sits 0.45 V below vdd. In high gain the output edge, 0.4 V
# below vdd, reads the output alone; in low gain the stack edge reads the
# output's fall less the input's, so an input 0.15 V up takes the stack from
# 0.10 V short of its knee to 0.05 V past it. Each edge pushes current into
# the output pin, which its source takes up.
@pytest.mark.parametrize("hg, vin, expected", [
    (1.2, 0.0, 4e-3 * float(softplus(np.array(0.45 - 0.4), 0.035))),
    (1.2, 0.15, 4e-3 * float(softplus(np.array(0.45 - 0.4), 0.035))),
    (0.0, 0.0, 8e-3 * float(softplus(np.array(0.45 - 0.55), 0.05))),
    (0.0, 0.15, 8e-3 * float(softplus(np.array(0.45 + 0.15 - 0.55), 0.05))),
])
def test_edges_read_their_own_voltages(compiled, hg, vin, expected):
    edge = edge_current(compiled, hg, vin, EDGES) - edge_current(compiled, hg, vin, "")
    assert edge == pytest.approx(expected, rel=1e-3)
