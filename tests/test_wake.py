# -----------------------------------------------------------------------------
# tests/test_wake.py  measure.wake on enveloped tones
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.wake import figures
from support import assert_failed, figures as printed, run_module, truncate, uneven_time, write_raw

F0      = 2.45e9
PERIOD  = 1 / F0
VDD     = 1.2
EDGE    = 10e-9
END     = 1110e-9
EMF     = 8.944e-3
GAIN    = 7.0
LEAK    = 0.01


def enveloped(ratio, reference=None, end=END, seed=61):
    """Tones whose output amplitudes follow envelopes of time.

    ratio(t) is the amplifier's gain over the always-on one's, and reference(t)
    the always-on gain (GAIN when not given).
    """
    time = uneven_time(end, PERIOD / 40, seed)
    reference = np.full(len(time), GAIN) if reference is None else reference(time)
    emf = EMF * np.sin(2 * np.pi * F0 * time)
    shifted = EMF * np.sin(2 * np.pi * F0 * time + 2.1)
    return {"time": time,
            "en": VDD * np.clip((time - EDGE) / 100e-12 + 0.5, 0.0, 1.0),
            "emf": emf,
            "vout": ratio(time) * reference * shifted,
            "on_emf": emf,
            "on_vout": reference * shifted}


def after(delay, before=LEAK):
    """Feedthrough until delay after the edge, fully on from then."""
    return lambda time: np.where(time < EDGE + delay, before, 1.0)


def settling(tau, before=LEAK):
    return lambda time: np.where(time < EDGE, before,
                                 1 - np.exp(-np.clip(time - EDGE, 0.0, None) / tau))


def wake_ns(record, **options):
    names = ("time", "en", "emf", "vout", "on_emf", "on_vout")
    return figures(*(record[name] for name in names), **options)["wake_ns"]


def run_record(folder, vectors, *arguments):
    write_raw(folder / "wake.raw", vectors)
    return run_module("wake", folder, *arguments)


def test_exponential_settling(tmp_path):
    values = printed(run_record(tmp_path, enveloped(settling(100e-9))))
    # 1 - exp(-t / tau) reaches -0.5 dB at t = -tau ln(1 - 10^(-0.5/20))
    expected = -100 * np.log(1 - 10 ** (-0.5 / 20))
    assert values["wake_ns"] == pytest.approx(expected, abs=1.0)
    assert values["gain_on_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert values["gap_end_db"] == pytest.approx(0.0, abs=0.01)
    assert values["gap_off_db"] == pytest.approx(20 * np.log10(LEAK), abs=0.01)


def test_step_is_read_to_the_period():
    assert wake_ns(enveloped(after(300.2e-9))) == pytest.approx(300.2, abs=PERIOD * 1e9)


@pytest.mark.parametrize("level", [2.0, 0.5])
def test_gain_too_high_or_too_low_is_outside(level):
    ratio = lambda time: np.where(time < EDGE, LEAK, np.where(time < EDGE + 200e-9, level, 1.0))
    assert wake_ns(enveloped(ratio)) == pytest.approx(200, abs=PERIOD * 1e9)


@pytest.mark.parametrize("first, second", [(0.5, 1.2), (1.2, 0.5), (2.0, 0.8), (0.8, 2.0)])
def test_last_excursion_counts_in_either_order(first, second):
    def ratio(time):
        value = np.where(time < EDGE + 100e-9, LEAK, 1.0)
        value = np.where((time > EDGE + 300e-9) & (time < EDGE + 320e-9), first, value)
        return np.where((time > EDGE + 600e-9) & (time < EDGE + 605e-9), second, value)
    assert wake_ns(enveloped(ratio)) == pytest.approx(605, abs=PERIOD * 1e9)


def test_within_bound_is_the_option():
    ratio = lambda time: np.where(time < EDGE, LEAK, np.where(time < EDGE + 400e-9, 0.9, 1.0))
    record = enveloped(ratio)
    # 0.9 is 0.92 dB down, outside 0.5 dB and inside 1 dB
    assert wake_ns(record) == pytest.approx(400, abs=PERIOD * 1e9)
    assert wake_ns(record, within=1.0) == pytest.approx(0.0, abs=PERIOD * 1e9)


def test_common_changes_of_the_reference_cancel():
    # the always-on gain wanders by 3 dB, as a coarse time step can make it do
    reference = lambda time: GAIN * (1 + 0.2 * np.sin(2 * np.pi * time / 300e-9))
    assert wake_ns(enveloped(settling(100e-9), reference)) == pytest.approx(288.4, abs=1.0)


def test_bias_that_never_starts_reads_the_run(tmp_path):
    values = printed(run_record(tmp_path, enveloped(lambda time: np.full(len(time), LEAK))))
    assert values["wake_ns"] == pytest.approx((END - EDGE) * 1e9, abs=0.01)


def test_wake_longer_than_the_run():
    record = enveloped(settling(500e-9))
    assert wake_ns(record) == pytest.approx((END - EDGE) * 1e9, abs=0.01)


def test_short_record_is_refused(tmp_path):
    record = enveloped(settling(10e-9), end=600e-9)
    assert "short of" in assert_failed(run_record(tmp_path, record))
    values = printed(run_record(tmp_path, record, "--least-run-ns", "500"))
    assert values["wake_ns"] < 40


def test_amplifier_already_on_before_the_edge_is_refused(tmp_path):
    record = enveloped(lambda time: np.full(len(time), 1.0))
    assert "not off" in assert_failed(run_record(tmp_path, record))


def test_dead_reference_is_refused():
    record = enveloped(settling(50e-9))
    record["on_vout"] = np.zeros(len(record["time"]))
    with pytest.raises(MeasureError):
        wake_ns(record)


def test_falling_enable_is_refused(tmp_path):
    record = enveloped(settling(50e-9))
    record["en"] = VDD - record["en"]
    assert "rising edge" in assert_failed(run_record(tmp_path, record))


def test_missing_file(tmp_path):
    assert "no such file" in assert_failed(run_module("wake", tmp_path))


@pytest.mark.parametrize("vector", ["en", "emf", "vout", "on_emf", "on_vout"])
def test_missing_vector(tmp_path, vector):
    record = enveloped(settling(50e-9))
    record.pop(vector)
    assert vector in assert_failed(run_record(tmp_path, record))


def test_truncated(tmp_path):
    write_raw(tmp_path / "wake.raw", enveloped(settling(50e-9)))
    truncate(tmp_path / "wake.raw", 0.9)
    assert "truncated" in assert_failed(run_module("wake", tmp_path))
