# -----------------------------------------------------------------------------
# tests/test_cli.py  run folder, options and printing shared by the commands
# -----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from measure import MeasureError, format_figures
from support import assert_failed, figures as printed, run_module, write_raw

MODULES = ["ac", "ac_se", "sp", "noise", "p1db", "tran", "power", "startup", "cm", "twotone",
           "off", "wake"]
FILES = {"ac": "ac.raw", "ac_se": "ac_se.raw", "sp": "hg.s2p", "noise": "noise.raw", "p1db": "p1db.raw",
         "tran": "tran.raw", "power": "power.raw", "startup": "startup.raw", "cm": "kick.raw",
         "twotone": "twotone.raw", "off": "off.raw", "wake": "wake.raw"}


@pytest.mark.parametrize("module", MODULES)
def test_no_run_folder(module):
    assert "SIGNOFF_DIR" in assert_failed(run_module(module))


@pytest.mark.parametrize("module", MODULES)
def test_empty_run_folder(module, tmp_path):
    reason = assert_failed(run_module(module, env_folder=tmp_path))
    assert FILES[module] in reason and "no such file" in reason


@pytest.mark.parametrize("module", MODULES)
def test_unknown_option_is_one_line(module, tmp_path):
    assert "unrecognized" in assert_failed(run_module(module, tmp_path, "--bogus", "1"))


@pytest.mark.parametrize("module", ["ac", "ac_se", "noise", "tran", "power", "startup", "p1db", "cm",
                                    "twotone", "off", "wake"])
def test_empty_raw_file(module, tmp_path):
    (tmp_path / FILES[module]).write_bytes(b"")
    assert "empty" in assert_failed(run_module(module, tmp_path))


def test_argument_wins_over_environment(tmp_path):
    good, other = tmp_path / "good", tmp_path / "other"
    good.mkdir()
    other.mkdir()
    time = np.linspace(0.0, 1e-6, 101)
    write_raw(good / "power.raw", {"time": time, "vdd": np.full(101, 1.2),
                                   "ivdd": np.full(101, 5e-3), "id1": np.full(101, 1.5e-3),
                                   "viref": np.full(101, 0.73)})
    values = printed(run_module("power", good, env_folder=other))
    assert values["p_hg_mw"] == pytest.approx(6.0, rel=1e-12)


def test_figures_print_as_plain_numbers():
    text = format_figures({"a_db": np.float64(-13.5), "b": 2, "c_ma": 1.5e-6})
    assert text == "a_db = -13.5\nb = 2.0\nc_ma = 1.5e-06\n"
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    for line in text.splitlines():
        assert re.fullmatch(rf"[a-z_]+ = {number}", line)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_figure_is_refused(bad):
    with pytest.raises(MeasureError, match="not a finite number"):
        format_figures({"good": 1.0, "bad": bad})
