# -----------------------------------------------------------------------------
# tests/test_rules.py  layout/rules.py on small drawn layouts
# -----------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as db
import pytest

from support import FIGURE, ROOT, assert_failed, figures

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TOPMETAL1, TOPMETAL2 = (126, 0), (134, 0)


def draw(path, shapes, child=None, placements=()):
    """Write a GDS with shapes {(layer, datatype): [(x1, y1, x2, y2) in um]} in cell top."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    if child is not None:
        cell = layout.create_cell("child")
        for (layer, datatype), boxes in child.items():
            for box in boxes:
                cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        for x, y in placements:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run_rules(*arguments):
    command = [sys.executable, "layout/rules.py", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def printed(result):
    """Figures of a run whose only message is the note on a layout without N+ active."""
    for line in result.stderr.splitlines():
        assert line.startswith("note: no N+ active"), result.stderr
    return figures(subprocess.CompletedProcess(result.args, result.returncode, result.stdout, ""))


def measure(tmp_path, shapes, **options):
    return printed(run_rules(draw(tmp_path / "case.gds", shapes, **options)))


def tie(x1, y1, x2, y2):
    """Activ with pSD over it, as a substrate tie."""
    return {ACTIV: [(x1, y1, x2, y2)], PSD: [(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]}


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def lines(layer, width, space, length=2.0, second_width=None, offset=0.0):
    """Two vertical lines side by side, the second shifted up by offset."""
    second_width = width if second_width is None else second_width
    return {layer: [(0, 0, width, length),
                    (width + space, offset, width + space + second_width, offset + length)]}


# =============================================================================
# Latch-up tie reach
# =============================================================================

def test_long_active_reads_its_far_end(tmp_path):
    # 31 um of active, as a 60-finger nmos, with one tie 2 um from its left end
    values = measure(tmp_path, merge({ACTIV: [(0, 0, 31, 1)]}, tie(-2.5, 0, -2, 1)))
    assert values["lu_tie_max_um"] == pytest.approx(33.0, abs=0.01)
    assert values["lu_tie_worst_x_um"] == pytest.approx(31.0, abs=0.05)


def test_tie_21um_from_the_end(tmp_path):
    values = measure(tmp_path, merge({ACTIV: [(0, 0, 31, 1)]}, tie(-21.5, 0, -21, 1)))
    assert values["lu_tie_max_um"] == pytest.approx(52.0, abs=0.01)


def test_ties_at_both_ends_pass(tmp_path):
    # the worst spot is mid-way along the edge, on no vertex
    shapes = merge({ACTIV: [(0, 0, 31, 1)]}, tie(-2.5, 0, -2, 1), tie(33, 0, 33.5, 1))
    values = measure(tmp_path, shapes)
    assert values["lu_tie_max_um"] == pytest.approx(17.5, abs=0.01)
    assert values["lu_tie_worst_x_um"] == pytest.approx(15.5, abs=0.1)


def test_distance_is_euclidean(tmp_path):
    values = measure(tmp_path, merge({ACTIV: [(0, 0, 10, 1)]}, tie(-3, 5, -2, 6)))
    assert values["lu_tie_max_um"] == pytest.approx(13.0, abs=0.01)


@pytest.mark.parametrize("side", [1, -1])
def test_worst_of_two_actives(tmp_path, side):
    near = (side * 3, 0, side * 6, 1)
    far = (-side * 14.5, 0, -side * 10.5, 1)
    shapes = merge({ACTIV: [near, far] if side > 0 else [far, near]}, tie(-0.5, 0, 0.5, 1))
    values = measure(tmp_path, shapes)
    assert values["lu_tie_max_um"] == pytest.approx(14.0, abs=0.01)
    assert values["lu_tie_worst_x_um"] == pytest.approx(-side * 14.5, abs=0.05)


def test_equal_worst_spots_report_the_leftmost(tmp_path):
    shapes = merge({ACTIV: [(3, 0, 6, 1), (-6, 0, -3, 1)]}, tie(-0.5, 0, 0.5, 1))
    values = measure(tmp_path, shapes)
    assert values["lu_tie_max_um"] == pytest.approx(5.5, abs=0.01)
    assert values["lu_tie_worst_x_um"] == pytest.approx(-6.0, abs=0.05)


def test_ties_and_actives_inside_nwell_are_left_out(tmp_path):
    shapes = merge(
        {ACTIV: [(0, 0, 1, 1)]},
        tie(15, 0, 16, 1),
        # p+ active in NWell is no substrate tie, and n+ active in NWell no N+ FET
        {ACTIV: [(-2, 0, -1.5, 1), (-100, 0, -90, 1)], PSD: [(-2.2, -0.2, -1.3, 1.2)],
         NWELL: [(-3, -1, -0.5, 2), (-101, -1, -89, 2)]},
        # nSD:block active is not N+
        {ACTIV: [(60, 0, 70, 1)], NSD_BLOCK: [(59.8, -0.2, 70.2, 1.2)]})
    values = measure(tmp_path, shapes)
    assert values["lu_tie_max_um"] == pytest.approx(15.0, abs=0.01)


def test_tie_butted_to_the_active(tmp_path):
    shapes = {ACTIV: [(0, 0, 12, 1)], PSD: [(-0.2, -0.2, 1, 1.2)]}
    values = measure(tmp_path, shapes)
    assert values["lu_tie_max_um"] == pytest.approx(11.0, abs=0.01)


def test_nplus_without_a_tie_fails(tmp_path):
    shapes = merge({ACTIV: [(0, 0, 5, 1)]},
                   {ACTIV: [(-2, 0, -1.5, 1)], PSD: [(-2.2, -0.2, -1.3, 1.2)], NWELL: [(-3, -1, -0.5, 2)]})
    reason = assert_failed(run_rules(draw(tmp_path / "case.gds", shapes)))
    assert "no pSD substrate tie" in reason


def test_no_nplus_reads_zero_with_a_note(tmp_path):
    result = run_rules(draw(tmp_path / "case.gds", merge(tie(0, 0, 1, 1), lines(METAL1, 0.5, 0.3))))
    assert result.returncode == 0
    assert "no N+ active" in result.stderr
    values = dict(FIGURE.fullmatch(line).groups() for line in result.stdout.splitlines())
    assert float(values["lu_tie_max_um"]) == 0.0
    assert "lu_tie_worst_x_um" not in values


def test_placed_cells_are_flattened(tmp_path):
    child = merge({ACTIV: [(0, 0, 4, 1)]}, lines(METAL1, 0.5, 0.2))
    shapes = merge(tie(-1.5, 0, -1, 1))
    values = measure(tmp_path, shapes, child=child, placements=[(0, 0), (20, 0)])
    assert values["lu_tie_max_um"] == pytest.approx(25.0, abs=0.01)
    assert values["wide_space_metal1_count"] == 2


# =============================================================================
# Wide-line spacing
# =============================================================================

@pytest.mark.parametrize("space, count", [(0.20, 1), (0.22, 0)])
def test_metal1_wide_lines(tmp_path, space, count):
    values = measure(tmp_path, lines(METAL1, 0.5, space))
    assert values["wide_space_metal1_count"] == count
    assert values["wide_space_count"] == count


@pytest.mark.parametrize("space, count", [(0.23, 1), (0.24, 0)])
@pytest.mark.parametrize("layer, name", [(METAL2, "metal2"), (METAL3, "metal3"),
                                         (METAL4, "metal4"), (METAL5, "metal5")])
def test_upper_metal_wide_lines(tmp_path, layer, name, space, count):
    values = measure(tmp_path, lines(layer, 0.5, space))
    assert values[f"wide_space_{name}_count"] == count
    assert values["wide_space_count"] == count


def test_metal2_width_threshold(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2
    values = measure(tmp_path, merge(lines(METAL1, 0.35, 0.21), lines(METAL2, 0.35, 0.23)))
    assert values["wide_space_metal1_count"] == 1
    assert values["wide_space_metal2_count"] == 0


@pytest.mark.parametrize("width, space, length, count", [
    (12.0, 0.5, 20.0, 1),
    (12.0, 0.6, 20.0, 0),
    (12.0, 0.5, 8.0, 0),
    (9.0, 0.5, 20.0, 0),
])
@pytest.mark.parametrize("layer, name", [(METAL1, "metal1"), (METAL3, "metal3")])
def test_wide_long_lines(tmp_path, layer, name, width, space, length, count):
    values = measure(tmp_path, lines(layer, width, space, length))
    assert values[f"wide_space_{name}_count"] == count


@pytest.mark.parametrize("width, space, length, count", [
    (6.0, 4.0, 60.0, 1),
    (6.0, 5.0, 60.0, 0),
    (4.0, 4.0, 60.0, 0),
    (6.0, 4.0, 40.0, 0),
])
def test_topmetal2(tmp_path, width, space, length, count):
    values = measure(tmp_path, lines(TOPMETAL2, width, space, length))
    assert values["wide_space_topmetal2_count"] == count
    assert values["wide_space_count"] == count


def test_topmetal1_has_no_wide_rule(tmp_path):
    values = measure(tmp_path, lines(TOPMETAL1, 6.0, 2.0, 60.0))
    assert values["wide_space_count"] == 0


@pytest.mark.parametrize("width, second, count", [(0.5, 0.2, 1), (0.2, 0.5, 1), (0.25, 0.25, 0)])
def test_narrow_line_beside_a_wide_one(tmp_path, width, second, count):
    values = measure(tmp_path, lines(METAL1, width, 0.20, second_width=second))
    assert values["wide_space_metal1_count"] == count


@pytest.mark.parametrize("offset, count", [(1.1, 0), (1.0, 0), (0.9, 1)])
def test_common_run_above_1um(tmp_path, offset, count):
    # 2 um lines shifted by offset share a run of 2 - offset
    values = measure(tmp_path, lines(METAL1, 0.5, 0.20, offset=offset))
    assert values["wide_space_metal1_count"] == count


@pytest.mark.parametrize("stretch, count", [(0.8, 0), (1.5, 1)])
def test_run_counts_along_the_wide_part_only(tmp_path, stretch, count):
    # a 0.2 um line widened to 0.5 um over a stretch, with a straight edge
    # 0.20 um from a 5 um neighbour
    shapes = {METAL1: [(0.3, 0, 0.5, 5), (0, 2, 0.5, 2 + stretch), (0.7, 0, 0.9, 5)]}
    values = measure(tmp_path, shapes)
    assert values["wide_space_metal1_count"] == count


def test_each_gap_counts_once(tmp_path):
    shapes = {METAL1: [(0, 0, 0.5, 2), (0.7, 0, 0.9, 2), (1.1, 0, 1.6, 2), (5, 0, 5.5, 2), (5.7, 0, 6.2, 2)]}
    values = measure(tmp_path, shapes)
    assert values["wide_space_metal1_count"] == 3


def test_notch_within_one_shape(tmp_path):
    shapes = {METAL1: [(0, 0, 0.5, 3), (0.7, 0, 1.2, 3), (0, -0.6, 1.2, 0)]}
    values = measure(tmp_path, shapes)
    assert values["wide_space_metal1_count"] == 1


def test_text_and_pin_shapes_are_not_metal(tmp_path):
    shapes = merge(lines(METAL1, 0.5, 0.3), {(8, 2): [(0.5, 0, 0.6, 2)], (8, 25): [(0.5, 0, 0.6, 2)]})
    values = measure(tmp_path, shapes)
    assert values["wide_space_count"] == 0


# =============================================================================
# Input
# =============================================================================

def test_every_line_is_a_figure(tmp_path):
    result = run_rules(draw(tmp_path / "case.gds", merge({ACTIV: [(0, 0, 2, 1)]}, tie(3, 0, 4, 1))))
    values = figures(result)
    assert values["lu_tie_max_um"] == pytest.approx(3.0, abs=0.01)
    assert values["wide_space_count"] == 0


def test_missing_file(tmp_path):
    assert "does not exist" in assert_failed(run_rules(tmp_path / "none.gds"))


def test_empty_file(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    assert "empty" in assert_failed(run_rules(tmp_path / "empty.gds"))


def test_garbled_file(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(bytes(range(256)) * 8)
    assert "can't be read" in assert_failed(run_rules(tmp_path / "garbled.gds"))


def test_truncated_file(tmp_path):
    path = draw(tmp_path / "case.gds", lines(METAL1, 0.5, 0.2))
    path.write_bytes(path.read_bytes()[:100])
    assert "can't be read" in assert_failed(run_rules(path))


def test_layout_without_cells(tmp_path):
    db.Layout().write(str(tmp_path / "bare.gds"))
    assert "0 top cells" in assert_failed(run_rules(tmp_path / "bare.gds"))


def test_empty_cell(tmp_path):
    assert "is empty" in assert_failed(run_rules(draw(tmp_path / "case.gds", {})))


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name, space in (("left", 0.20), ("right", 0.30)):
        cell = layout.create_cell(name)
        for box in lines(METAL1, 0.5, space)[METAL1]:
            cell.shapes(layout.layer(*METAL1)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "two.gds"))

    assert "--top" in assert_failed(run_rules(tmp_path / "two.gds"))
    assert "nocell" in assert_failed(run_rules(tmp_path / "two.gds", "--top", "nocell"))
    assert printed(run_rules(tmp_path / "two.gds", "--top", "left"))["wide_space_count"] == 1
    assert printed(run_rules(tmp_path / "two.gds", "--top", "right"))["wide_space_count"] == 0


def test_no_argument():
    assert_failed(run_rules())


# =============================================================================
# Layout against its extracted netlist
# =============================================================================
GATPOLY = (5, 0)


def three_gates(tmp_path):
    shapes = merge({ACTIV: [(0, 0, 10, 1)],
                    GATPOLY: [(x, -0.5, x + 0.13, 1.5) for x in (1, 3, 5)]},
                   tie(0, 3, 10, 3.6))
    return draw(tmp_path / "case.gds", shapes)


def netlist(tmp_path, body, cell="top"):
    path = tmp_path / "extracted.spice"
    path.write_text(f"* extracted\n.subckt {cell} d g s vss\n{body}\n.ends\n")
    return path


@pytest.mark.parametrize("body", [
    "X0 d g s vss sg13_lv_nmos w=3u l=0.13u ng=3",
    "X0 d g s vss sg13_lv_nmos w=1u l=0.13u\nX1 s g d vss sg13_lv_nmos w=1u l=0.13u\n"
    "X2 d g s vss sg13_lv_nmos w=1u l=0.13u",
])
def test_gates_agree_with_the_netlist(tmp_path, body):
    result = run_rules(three_gates(tmp_path), "--netlist", netlist(tmp_path, body))
    assert result.returncode == 0, result.stderr
    assert figures(result)["mos_gates"] == 3


@pytest.mark.parametrize("body", [
    "X0 d g s vss sg13_lv_nmos w=2u l=0.13u ng=2",
    "X0 d g s vss sg13_lv_nmos w=6u l=0.13u ng=6",
    "X0 d g s vss sg13_lv_nmos w=2u l=0.13u ng=2\nR1 d s 1k",
])
def test_gates_differ_from_the_netlist(tmp_path, body):
    reason = assert_failed(run_rules(three_gates(tmp_path), "--netlist", netlist(tmp_path, body)))
    assert "not the layout that was extracted" in reason


def test_netlist_without_the_cell(tmp_path):
    path = netlist(tmp_path, "X0 d g s vss sg13_lv_nmos w=3u l=0.13u ng=3", cell="other")
    assert "no subcircuit top" in assert_failed(run_rules(three_gates(tmp_path), "--netlist", path))


def test_missing_netlist(tmp_path):
    reason = assert_failed(run_rules(three_gates(tmp_path), "--netlist", tmp_path / "none.spice"))
    assert "does not exist" in reason
