# -----------------------------------------------------------------------------
# tests/test_rc_table.py  the RC record's table on made-up runs
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from support import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import rc_table  # noqa: E402

CORNERS = ["tt", "ss_hot"]
ROWS = [{"name": "nf_hg", "unit": "dB"}, {"name": "imbalance_hg", "unit": "dB"}]
BLOCKS = "".join(f"* {block}, extracted by Magic\n" for block in rc_table.BLOCKS)


def run(folder, figures, resistive=True, blocks=BLOCKS):
    """A run folder with values.csv and one netlist a bench and corner."""
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{corner},{value},dB,extracted" for (row, corner), value in figures.items()]
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for bench in ("ac", "noise"):
        for corner in CORNERS:
            deck = folder / "spec" / bench / corner
            deck.mkdir(parents=True)
            wires = "Rw0 a b 1.5\n" if resistive else ""
            (deck / "cells.spice").write_text(blocks + wires + "Cw0 a 0 1f\n")
    return folder


def figures(nf, imbalance):
    return {("nf_hg", "tt"): nf[0], ("nf_hg", "ss_hot"): nf[1],
            ("imbalance_hg", "tt"): imbalance[0], ("imbalance_hg", "ss_hot"): imbalance[1]}


def table(tmp_path, rc, c):
    rc_values = rc_table.read_values(rc / "spec" / "values.csv", CORNERS, ROWS)
    c_values = rc_table.read_values(c / "spec" / "values.csv", CORNERS, ROWS)
    return rc_table.table(CORNERS, ROWS, rc_values, c_values)


def test_targets_met(tmp_path):
    rc = run(tmp_path / "rc", figures((2.40, 3.10), (0.05, -0.08)))
    c = run(tmp_path / "c", figures((2.30, 3.00), (0.03, 0.02)), resistive=False)
    text = table(tmp_path, rc, c)
    assert "Every target is met." in text
    assert "+0.100" in text


def test_noise_difference_missed(tmp_path):
    rc = run(tmp_path / "rc", figures((2.52, 3.10), (0.04, 0.04)))
    c = run(tmp_path / "c", figures((2.36, 3.00), (0.03, 0.03)), resistive=False)
    text = table(tmp_path, rc, c)
    assert "Missed: nf_hg at tt (+0.160 dB)." in text


def test_imbalance_judged_on_the_rc_figure(tmp_path):
    # the C-only figure already shows 0.2 dB, the RC one 0.12 dB: the RC figure misses
    rc = run(tmp_path / "rc", figures((2.40, 3.10), (0.12, 0.0)))
    c = run(tmp_path / "c", figures((2.40, 3.10), (0.20, 0.0)), resistive=False)
    text = table(tmp_path, rc, c)
    assert "imbalance_hg at tt (+0.120 dB)" in text


def test_swapped_runs_fail(tmp_path):
    rc = run(tmp_path / "rc", figures((2.4, 3.1), (0.0, 0.0)), resistive=False)
    with pytest.raises(rc_table.TableError, match="holds no wire resistors"):
        rc_table.check_wiring(rc, True)


def test_block_on_its_schematic_fails(tmp_path):
    blocks = BLOCKS.replace("* tw_mode, extracted by Magic\n", "")
    rc = run(tmp_path / "rc", figures((2.4, 3.1), (0.0, 0.0)), blocks=blocks)
    with pytest.raises(rc_table.TableError, match="tw_mode is not extracted"):
        rc_table.check_wiring(rc, True)


def test_missing_corner_fails(tmp_path):
    partial = figures((2.4, 3.1), (0.0, 0.0))
    del partial[("nf_hg", "ss_hot")]
    rc = run(tmp_path / "rc", partial)
    c = run(tmp_path / "c", figures((2.4, 3.1), (0.0, 0.0)), resistive=False)
    with pytest.raises(rc_table.TableError, match="nf_hg at ss_hot"):
        table(tmp_path, rc, c)


def test_command_fails_without_runs(tmp_path):
    assert rc_table.main(["--rc", str(tmp_path / "none"), "--c", str(tmp_path / "none")]) == 1
