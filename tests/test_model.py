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
from model.bench import (BenchError, ONE_DB, block_netlist, cubic_level, edge_gain_db, fit_edge,
                         fit_rc, fit_tank, one_db_level, subckt_body)
from support import ROOT, figures as printed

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


def test_fit_needs_points_in_band():
    freq = np.linspace(1.0e9, 2.0e9, 46)
    with pytest.raises(BenchError, match="fewer than five"):
        fit_rc(freq, np.ones(46, dtype=complex))


# =============================================================================
# Compression points
# =============================================================================

def cubic_gain_db(amplitude, k):
    """Fundamental gain of x (1 + k x^2) driven by a tone of this amplitude."""
    return 20 * np.log10(np.abs(1 + 0.75 * k * amplitude ** 2))


@pytest.mark.parametrize("k", [-0.5, -2.0])
def test_one_db_level_of_a_cubic(k):
    amplitude = 10 ** (np.arange(-30, 1, 1.0) / 20)
    level = one_db_level(amplitude ** 2, cubic_gain_db(amplitude, k))
    # exact: (3/4) k A^2 = 10^(-1/20) - 1
    assert level == pytest.approx(4 / 3 * ONE_DB / k, rel=0.01)


def test_one_db_level_scales_with_the_coefficient():
    amplitude = 10 ** (np.arange(-30, 1, 1.0) / 20)
    weak = one_db_level(amplitude ** 2, cubic_gain_db(amplitude, -0.5))
    strong = one_db_level(amplitude ** 2, cubic_gain_db(amplitude, -2.0))
    assert weak / strong == pytest.approx(4.0, rel=0.01)


def test_sweep_without_compression_fails():
    amplitude = 10 ** (np.arange(-30, -20, 1.0) / 20)
    with pytest.raises(MeasureError, match="never falls 1 dB"):
        one_db_level(amplitude ** 2, cubic_gain_db(amplitude, -0.5))


def test_expanding_sweep_fails():
    amplitude = 10 ** (np.arange(-30, 1, 1.0) / 20)
    with pytest.raises(MeasureError, match="never falls 1 dB"):
        one_db_level(amplitude ** 2, cubic_gain_db(amplitude, +0.5))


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
    assert top_line(top, "XLs_p") in source and top_line(top, "Cw_inp") in source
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

MODEL_DECK = """model gain against its equations
.model twm tw_lna gin=25m cin=460f lin=14.8n rin=17.5 gm=-24m cm=270f g22=43u c22=104f
+ gt_hg=1.06m ct_hg=32f lt_hg=15.2n rt_hg=19.6 gt_lg=4.3m ct_lg=1f lt_lg=15.1n rt_lg=23.2
Vdd vdd 0 1.2
Vhg hg 0 {hg}
Vemf emfp emfn dc 0 ac 1
Rsp emfp inp 50 noisy=0
Rsn emfn inn 50 noisy=0
N1 inp inn outp outn hg vdd 0 twm
Cp outp 0 150f
Cn outn 0 150f
.control
pre_osdi tw_lna.osdi
ac lin 1 2.45G 2.45G
let gain = db(v(outp, outn) / v(inp, inn))
print gain
.endc
.end
"""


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
    deck = compiled / f"gain_{hg}.sp"
    deck.write_text(MODEL_DECK.replace("{hg}", str(hg)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=compiled, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:]
    value = float(result.stdout.split("gain = ")[1].split()[0])

    y21 = -24e-3 + 2j * np.pi * F0 * 270e-15
    expected = 20 * np.log10(abs(y21 / side_admittance(F0, 43e-6, 104e-15, *tank)))
    assert value == pytest.approx(expected, abs=0.01)


def test_cubic_level_within_the_sweep():
    amplitude = 10 ** (np.arange(-30, 1, 1.0) / 20)
    level, inside = cubic_level(amplitude ** 2, cubic_gain_db(amplitude, -0.5))
    assert inside and level == pytest.approx(4 / 3 * ONE_DB / -0.5, rel=0.01)


def test_cubic_level_read_from_the_last_step():
    # the sweep stops near 0.3 dB of compression
    amplitude = 10 ** (np.arange(-30, -9, 1.0) / 20)
    level, inside = cubic_level(amplitude ** 2, cubic_gain_db(amplitude, -0.5))
    assert not inside
    # the last step's (3/4) k A^2, scaled to the 1 dB value of the same cubic
    assert level == pytest.approx(4 / 3 * ONE_DB / -0.5, rel=0.05)


def test_flat_sweep_has_no_third_order_term():
    amplitude = 10 ** (np.arange(-30, -9, 1.0) / 20)
    level, inside = cubic_level(amplitude ** 2, np.zeros(amplitude.size))
    assert level == np.inf and not inside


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
