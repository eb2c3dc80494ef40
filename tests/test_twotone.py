# -----------------------------------------------------------------------------
# tests/test_twotone.py  measure.twotone against a memoryless cubic stage
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.twotone import check_tones, figures, intercept, step_levels, step_windows
from support import assert_failed, figures as printed, run_module, truncate, uneven_time, write_raw

F1      = 2.44e9
F2      = 2.46e9
STEP    = 60e-9
WINDOW  = 50e-9
RS      = 100.0
A1      = 10.0
A3      = -650.0
PHASE1  = 0.4
PHASE2  = 1.3


# =============================================================================
# Reference answer, worked apart from measure
# =============================================================================

def emf_amplitude(dbm):
    """Per-tone EMF amplitude whose available power into RS is dbm."""
    return np.sqrt(8 * RS * 1e-3 * 10 ** (dbm / 10))


def reference_iip3(a3, extra=0.0):
    """Available dBm per tone where A1 A meets the product (3/4) |a3| (1 + extra) A^3.

    A is the amplitude per tone at the stage input, half the EMF's.
    """
    amplitude = np.sqrt(A1 / (0.75 * abs(a3) * (1 + extra)))
    return 10 * np.log10((2 * amplitude) ** 2 / (8 * RS) / 1e-3)


# =============================================================================
# Synthetic stepped records
# =============================================================================

def cubic_record(a3=A3, first=-45.0, spacing=2.0, steps=8, extra=0.0, side="lower",
                 balance_db=0.0, linear=False, limit=None, seed=5):
    """time, emf and vout of y = A1 x + a3 x^3 with x = emf / 2.

    extra adds that fraction of the cubic's own product on one side only, in
    phase with it, so that the side's product grows by the factor 1 + extra.
    """
    time = uneven_time(steps * STEP, 1 / F2 / 150, seed)
    level = first + spacing * np.minimum(np.floor(time / STEP), steps - 1)
    amplitude = emf_amplitude(level)
    emf = amplitude * (np.cos(2 * np.pi * F1 * time + PHASE1)
                       + 10 ** (-balance_db / 20) * np.cos(2 * np.pi * F2 * time + PHASE2))
    vin = emf / 2

    if linear:
        return time, emf, A1 * vin
    if limit is not None:
        return time, emf, np.clip(A1 * vin, -limit, limit)

    vout = A1 * vin + a3 * vin ** 3
    if side == "lower":
        angle = 2 * np.pi * (2 * F1 - F2) * time + 2 * PHASE1 - PHASE2
    else:
        angle = 2 * np.pi * (2 * F2 - F1) * time + 2 * PHASE2 - PHASE1
    vout += extra * 0.75 * a3 * (amplitude / 2) ** 3 * np.cos(angle)
    return time, emf, vout


def write_record(folder, record):
    time, emf, vout = record
    return write_raw(folder / "twotone.raw", {"time": time, "emf": emf, "vout": vout})


@pytest.mark.parametrize("a3, first", [(A3, -45.0), (4 * A3, -45.0 - 20 * np.log10(2))])
def test_cubic_stage_known_answer(tmp_path, a3, first):
    write_record(tmp_path, cubic_record(a3, first))
    values = printed(run_module("twotone", tmp_path))
    assert values["iip3_dbm"] == pytest.approx(reference_iip3(a3), abs=0.1)


def test_four_times_the_cubic_term_moves_iip3_by_6_db():
    # the sweep moves with the intercept, so that both records scale exactly
    low = figures(*cubic_record(4 * A3, -45.0 - 20 * np.log10(2)))["iip3_dbm"]
    high = figures(*cubic_record(A3, -45.0))["iip3_dbm"]
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.01)
    assert reference_iip3(A3) - reference_iip3(4 * A3) == pytest.approx(20 * np.log10(2))


# =============================================================================
# Tone order and unequal products
# =============================================================================

def test_tone_order_does_not_matter(tmp_path):
    write_record(tmp_path, cubic_record())
    forward = printed(run_module("twotone", tmp_path))["iip3_dbm"]
    swapped = printed(run_module("twotone", tmp_path, "--f1", str(F2), "--f2", str(F1)))
    assert swapped["iip3_dbm"] == pytest.approx(forward, abs=0.01)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_worse_product_is_taken(side):
    # the larger product is twice the cubic's own, which lowers IIP3 by 3 dB
    record = cubic_record(extra=1.0, side=side)
    forward = figures(*record)["iip3_dbm"]
    swapped = figures(*record, f1=F2, f2=F1)["iip3_dbm"]
    assert forward == pytest.approx(reference_iip3(A3, extra=1.0), abs=0.1)
    assert swapped == pytest.approx(forward, abs=0.01)
    assert figures(*cubic_record())["iip3_dbm"] - forward == pytest.approx(
        10 * np.log10(2), abs=0.05)


def test_both_products_are_measured():
    levels = step_levels(*cubic_record(extra=1.0, side="upper"))
    plain = step_levels(*cubic_record())
    assert levels["im3_db"] - plain["im3_db"] == pytest.approx(20 * np.log10(2), abs=0.1)
    assert levels["fund_db"] == pytest.approx(plain["fund_db"], abs=1e-6)


# =============================================================================
# Grids and options
# =============================================================================

@pytest.mark.parametrize("seed", [1, 2])
def test_uneven_time_steps(seed):
    result = figures(*cubic_record(seed=seed))["iip3_dbm"]
    assert result == pytest.approx(figures(*cubic_record(seed=9))["iip3_dbm"], abs=0.05)
    assert result == pytest.approx(reference_iip3(A3), abs=0.1)


def test_step_window_and_source_options(tmp_path):
    write_record(tmp_path, cubic_record())
    default = printed(run_module("twotone", tmp_path))["iip3_dbm"]
    explicit = printed(run_module("twotone", tmp_path, "--f1", str(F1), "--f2", str(F2),
                                  "--step", str(STEP), "--window", str(WINDOW), "--rs", "100"))
    assert explicit["iip3_dbm"] == pytest.approx(default, abs=1e-9)

    # the same EMF has twice the available power from half the resistance
    half = printed(run_module("twotone", tmp_path, "--rs", "50"))["iip3_dbm"]
    assert half - default == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert "does not fit" in assert_failed(run_module("twotone", tmp_path, "--window", "100e-9"))


def test_windows_are_the_last_part_of_each_step():
    time = np.linspace(0.0, 4 * STEP, 1001)
    windows = step_windows(time, STEP, WINDOW)
    assert len(windows) == 4
    for index, (start, stop) in enumerate(windows):
        assert stop == pytest.approx((index + 1) * STEP, rel=1e-12)
        assert stop - start == pytest.approx(WINDOW, rel=1e-12)


def test_whole_periods_of_tones_and_products():
    check_tones(F1, F2, WINDOW)
    check_tones(F2, F1, 2 * WINDOW)
    for f1, f2, window in [(F1, 2.45e9, WINDOW), (F1, F2, 25e-9), (F1, F1, WINDOW)]:
        with pytest.raises(MeasureError):
            check_tones(f1, f2, window)


# =============================================================================
# Intercept from levels
# =============================================================================

def lines(pin, gain=20.0, iip3=-5.0):
    """Fundamental of slope 1 and product of slope 3 meeting at iip3."""
    fund = pin + gain
    return fund, fund - 2 * (iip3 - pin)


def test_straight_lines_give_their_crossing():
    pin = np.arange(-40.0, -20.0, 2.0)
    assert intercept(pin, *lines(pin)) == pytest.approx(-5.0, abs=1e-12)


def test_lowest_qualifying_pair_is_taken():
    pin = np.arange(-40.0, -30.0, 2.0)
    fund, im3 = lines(pin)
    im3[0] = im3[1] - 4.0
    im3[3:] -= 1.0
    # pair 0-1 has a slope of 2, pair 1-2 meets at -5 and pair 3-4 at -4.5
    assert intercept(pin, fund, im3) == pytest.approx(-5.0, abs=1e-12)

    # pair 1-2 now has a slope of 2.5, so pair 2-3 is the first
    im3[2] -= 1.0
    assert intercept(pin, fund, im3) == pytest.approx(-4.5, abs=1e-12)


def test_slope_tolerances():
    pin = np.array([-40.0, -38.0])
    fund = pin + 20
    im3 = np.array([-100.0, -100.0 + 2 * 3.25])
    assert intercept(pin, fund, im3) == pytest.approx(np.mean(pin + (fund - im3) / 2))
    with pytest.raises(MeasureError, match="slope"):
        intercept(pin, fund, im3, tolerance=0.2)
    with pytest.raises(MeasureError, match="fundamental slope"):
        intercept(pin, np.array([20.0, 22.3]), im3)


def test_steps_near_the_floor_are_skipped():
    pin = np.arange(-40.0, -30.0, 2.0)
    fund, im3 = lines(pin)
    im3[3:] -= 1.0
    floor = im3 - 30.0
    floor[:3] = im3[:3] - 19.0
    assert intercept(pin, fund, im3, floor_db=floor) == pytest.approx(-4.5, abs=1e-12)
    with pytest.raises(MeasureError, match="floor"):
        intercept(pin, fund, im3, floor_db=im3 - 10.0)


def test_input_power_must_rise():
    pin = np.array([-40.0, -38.0, -39.0])
    with pytest.raises(MeasureError, match="does not rise"):
        intercept(pin, *lines(pin))


def test_levels_must_match_in_length():
    with pytest.raises(MeasureError, match="length"):
        intercept(np.arange(3.0), np.arange(3.0), np.arange(4.0))


# =============================================================================
# Stages without an intercept
# =============================================================================

def test_linear_stage_fails(tmp_path):
    write_record(tmp_path, cubic_record(linear=True))
    assert "floor" in assert_failed(run_module("twotone", tmp_path))


def test_hard_limiter_fails():
    # the sweep crosses the clipping knee near -19 dBm, where the fundamental flattens
    record = cubic_record(first=-27.0, spacing=1.0, steps=12, limit=1.0)
    with pytest.raises(MeasureError, match="no step pair"):
        figures(*record)


# =============================================================================
# Command failures
# =============================================================================

def test_missing_file(tmp_path):
    assert "no such file" in assert_failed(run_module("twotone", tmp_path))


def test_missing_vout(tmp_path):
    time, emf, _ = cubic_record(steps=3)
    write_raw(tmp_path / "twotone.raw", {"time": time, "emf": emf, "vin": emf / 2})
    assert "vout" in assert_failed(run_module("twotone", tmp_path))


def test_truncated(tmp_path):
    write_record(tmp_path, cubic_record(steps=4))
    truncate(tmp_path / "twotone.raw", 0.95)
    assert "truncated" in assert_failed(run_module("twotone", tmp_path))


@pytest.mark.parametrize("option, value", [("--window", "49e-9"), ("--f2", "2.47e9")])
def test_window_not_whole_periods(tmp_path, option, value):
    write_record(tmp_path, cubic_record(steps=3))
    assert "whole number" in assert_failed(run_module("twotone", tmp_path, option, value))


def test_unequal_tone_amplitudes(tmp_path):
    write_record(tmp_path, cubic_record(balance_db=0.2))
    assert "differ by" in assert_failed(run_module("twotone", tmp_path))
