# -----------------------------------------------------------------------------
# layout/rules.py  latch-up tie reach and wide-metal spacing
# -----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# GDS layer and datatype of each drawing layer read
LAYERS = {
    "activ":       (1, 0),
    "gatpoly":     (5, 0),
    "psd":         (14, 0),
    "nsd_block":   (7, 21),
    "nwell":       (31, 0),
    "pwell_block": (46, 21),
    "metal1":      (8, 0),
    "metal2":      (10, 0),
    "metal3":      (30, 0),
    "metal4":      (50, 0),
    "metal5":      (67, 0),
    "topmetal2":   (134, 0),
}

# Wide-line spacing: a line wider than width_um, over a common run above
# run_um, needs at least space_um to its neighbour
WIDE_RULES = {
    #               width_um  run_um  space_um
    "metal1":    [(0.30,     1.0,    0.22),
                  (10.0,     10.0,   0.60)],
    "metal2":    [(0.39,     1.0,    0.24),
                  (10.0,     10.0,   0.60)],
    "metal3":    [(0.39,     1.0,    0.24),
                  (10.0,     10.0,   0.60)],
    "metal4":    [(0.39,     1.0,    0.24),
                  (10.0,     10.0,   0.60)],
    "metal5":    [(0.39,     1.0,    0.24),
                  (10.0,     10.0,   0.60)],
    "topmetal2": [(5.0,      50.0,   5.0)],
}

DISK_VERTICES = 256
SEARCH_STEPS  = 64


class RuleError(ValueError):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise RuleError(message)


# =============================================================================
# Layout input
# =============================================================================

def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"layout {path} does not exist")
    if path.stat().st_size == 0:
        raise RuleError(f"layout {path} is an empty file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise RuleError(f"layout {path} can't be read: {reason}") from None

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"layout {path} holds no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"layout {path} has {len(tops)} top cells ({names}); name one with --top")
        top = tops[0]

    for index in top.called_cells():
        if layout.cell(index).is_ghost_cell():
            raise RuleError(f"cell {layout.cell(index).name} is placed but not defined in {path}")
    if top.bbox().empty():
        raise RuleError(f"cell {top.name} in {path} is empty")
    return layout, top


def flat_region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# =============================================================================
# Layout against its extracted netlist
# =============================================================================
# The figures are the drawn core's only if this GDS is the one that was
# extracted, so the transistor gates drawn are counted against the netlist's.

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def netlist_fingers(path, cell):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"netlist {path} does not exist")
    inside, found, fingers = False, False, 0
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and any(model in words for model in MOS_MODELS):
            settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                fingers += int(float(settings.get("ng", "1"))) * int(float(settings.get("m", "1")))
            except ValueError:
                raise RuleError(f"netlist {path}: unreadable ng or m in '{line.strip()}'") from None
    if not found:
        raise RuleError(f"netlist {path} holds no subcircuit {cell}")
    return fingers


def drawn_gates(layout, top):
    gates = flat_region(layout, top, "activ") & flat_region(layout, top, "gatpoly")
    return gates.count()


# =============================================================================
# Latch-up tie reach
# =============================================================================

def disk(radius):
    step = 2.0 * math.pi / DISK_VERTICES
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISK_VERTICES)])


def uncovered(nplus, ties, radius):
    if radius <= 0:
        return nplus.dup()
    return nplus - ties.minkowski_sum(disk(radius))


def farthest_vertex(nplus, ties):
    """Exact distance from the N+ vertex farthest from every tie, in database units."""
    points = np.array([(edge.p1.x, edge.p1.y) for polygon in nplus.each()
                       for edge in polygon.each_edge()], dtype=float)
    starts, ends = [], []
    for polygon in ties.each():
        for edge in polygon.each_edge():
            starts.append((edge.p1.x, edge.p1.y))
            ends.append((edge.p2.x, edge.p2.y))
    starts, ends = np.array(starts, dtype=float), np.array(ends, dtype=float)
    span = ends - starts
    length2 = np.maximum((span ** 2).sum(axis=1), 1e-30)

    farthest = 0.0
    for first in range(0, len(points), 512):
        chunk = points[first:first + 512, None, :]
        share = np.clip(((chunk - starts) * span).sum(axis=2) / length2, 0.0, 1.0)
        nearest = starts + share[..., None] * span
        distance = np.sqrt(((chunk - nearest) ** 2).sum(axis=2)).min(axis=1)
        farthest = max(farthest, float(distance.max()))
    return farthest


def tie_reach(nplus, ties):
    """Smallest radius around the ties that covers every part of nplus.

    Returns the radius in database units and a point near the worst spot
    (the leftmost, then lowest, where several are equal). The disk is an inscribed polygon, so the radius errs high by at most
    1 - cos(pi / DISK_VERTICES) of itself plus a unit of rounding.
    """
    if not (nplus & ties).is_empty():
        raise RuleError("N+ active and substrate ties overlap")

    # The search starts from the farthest vertex, which is exact and is the
    # answer unless the worst spot lies between two ties.
    shrink = math.cos(math.pi / DISK_VERTICES)
    bound = farthest_vertex(nplus, ties)
    low = max(0, math.floor(bound * shrink) - 3)
    if uncovered(nplus, ties, low).is_empty():
        raise RuleError(f"N+ active is covered at {low} database units, below its farthest vertex")

    extent = nplus.bbox() + ties.bbox()
    ceiling = 2 * math.hypot(extent.width(), extent.height()) + 10
    high, step = math.ceil((bound + 2) / shrink), 1000
    for _ in range(SEARCH_STEPS):
        if uncovered(nplus, ties, high).is_empty():
            break
        if high > ceiling:
            raise RuleError("N+ active stays uncovered beyond the layout's extent")
        low, high, step = high, high + step, 2 * step
    else:
        raise RuleError("tie search did not bracket the N+ active")

    for _ in range(SEARCH_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    else:
        raise RuleError("tie search did not converge")

    if high < bound - 2:
        raise RuleError(f"tie reach {high} is below the farthest vertex {bound:.1f}")
    spots = [polygon.bbox().center() for polygon in uncovered(nplus, ties, low).each()]
    return high, min(spots, key=lambda point: (point.x, point.y))


# =============================================================================
# Wide-line spacing
# =============================================================================

def wide_space_markers(metal, width, run, space):
    """Gaps narrower than space beside the parts of metal wider than width.

    Only the metal edges that bound a wide part are checked against every
    edge, so the run counts along the wide part alone. KLayout's polygon
    separation between a layer and its own wide subset reports nothing,
    because the coincident edge of the layer shields the wide one.
    """
    half = width // 2
    wide = metal.sized(-half).sized(half)
    if not (wide - metal).is_empty():
        raise RuleError("wide subset reaches outside its metal")

    edges = metal.edges()
    wide_edges = edges & wide.edges()
    pairs = wide_edges.separation_check(edges, space, metrics=db.Metrics.Projection,
                                        min_projection=run + 1)
    for pair in pairs.each():
        if not pair.distance() < space:
            raise RuleError(f"separation check returned a pair {pair} at or beyond {space}")
    return pairs.polygons(1)


def wide_space_places(metal, rules, dbu):
    markers = db.Region()
    for width_um, run_um, space_um in rules:
        markers += wide_space_markers(metal, round(width_um / dbu), round(run_um / dbu),
                                      round(space_um / dbu))
    return markers.merged().count()


# =============================================================================
# Figures
# =============================================================================

def figures(path, top_name=None, netlist=None):
    """Figures of one layout and a list of notes for the log."""
    layout, top = load(path, top_name)
    dbu = layout.dbu
    notes = []

    values = {}
    if netlist is not None:
        drawn, extracted = drawn_gates(layout, top), netlist_fingers(netlist, top.name)
        if drawn != extracted:
            raise RuleError(f"{path} draws {drawn} transistor gates in {top.name} but {netlist} "
                            f"holds {extracted}, so it is not the layout that was extracted")
        values["mos_gates"] = drawn

    # N+ and ties as in the kit's LU.b
    activ = flat_region(layout, top, "activ")
    outside = flat_region(layout, top, "nwell") + flat_region(layout, top, "pwell_block")
    psd = flat_region(layout, top, "psd")
    nplus = (activ - psd - flat_region(layout, top, "nsd_block") - outside).merged()
    ties = ((activ & psd) - outside).merged()

    if nplus.is_empty():
        notes.append(f"no N+ active outside NWell in {top.name}, so no part lies beyond 0 um of a tie")
        values["lu_tie_max_um"] = 0.0
    elif ties.is_empty():
        raise RuleError(f"{top.name} has N+ active but no pSD substrate tie outside NWell")
    else:
        reach, worst = tie_reach(nplus, ties)
        values["lu_tie_max_um"] = round(reach * dbu, 4)
        values["lu_tie_worst_x_um"] = round(worst.x * dbu, 3)
        values["lu_tie_worst_y_um"] = round(worst.y * dbu, 3)

    counts = {name: wide_space_places(flat_region(layout, top, name), rules, dbu)
              for name, rules in WIDE_RULES.items()}
    values["wide_space_count"] = sum(counts.values())
    for name, count in counts.items():
        values[f"wide_space_{name}_count"] = count
    return values, notes


def main(argv=None):
    arguments = _Parser(prog="python3 layout/rules.py")
    arguments.add_argument("gds", help="layout to measure")
    arguments.add_argument("--top", help="cell to measure (default: the single top cell)")
    arguments.add_argument("--netlist", help="extracted netlist whose transistors the layout must draw")

    try:
        args = arguments.parse_args(argv)
        values, notes = figures(args.gds, args.top, args.netlist)
        lines = []
        for name, value in values.items():
            if not math.isfinite(value):
                raise RuleError(f"{name} is not a finite number")
            lines.append(f"{name} = {value}\n")
    except (ValueError, OSError, RuntimeError) as error:
        reason = " ".join(str(error).split()) or type(error).__name__
        print(f"layout/rules.py: {reason}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    sys.stdout.write("".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
