# -----------------------------------------------------------------------------
# layout/tw_core.py  drawn core placed from the kit's PCells
# -----------------------------------------------------------------------------

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import cut_grid, picture  # noqa: E402

# =============================================================================
# Device sizes
# =============================================================================
PAIR_W     = 60.0       # M1, M2 (um)
PAIR_L     = 0.26
PAIR_NG    = 30
CASCODE_W  = 120.0      # M3, M4
CASCODE_L  = 0.13
CASCODE_NG = 60
CC_W       = 32.0       # Cc1, Cc2
CC_L       = 32.0
CV_W       = 32.0       # vcas decoupling, one each side
CV_L       = 6.0

# finger groups of the left half, outside in; the right half mirrors it with
# p and n exchanged
# Each half of the pair is p n p about its own middle, so M1's and M2's
# centroids meet within a finger pitch. 15 fingers a half cannot split evenly,
# so the outer group has one finger more than the inner one. The cascodes stay
# p n, because their p sources would cross the pair's n drains on Metal2.
PAIR_GROUPS    = [(8, "p"), (15, "n"), (7, "p")]
CASCODE_GROUPS = [(30, "p"), (30, "n")]

# =============================================================================
# Floorplan (um)
# =============================================================================
AXIS_GAP   = 4.2        # axis to the nearest group, room for the crossovers
GROUP_GAP  = 1.0
DUMMY_GAP  = 0.6
TIE        = 0.6        # tie active width
TIE_GAP    = 0.6        # tie active to device active
STRAP_ROOM = 1.1        # device active to tie active across the gate strap
TRACK      = 1.0        # bus width
SOURCE_TRACK = 1.2      # sp and sn, three cuts a tap
TRACK_GAP  = 0.6
OUT_GAP    = 1.6        # between the output tracks, which load the tank
CAP_GAP    = 2.0        # between the two MIM bottom plates
PAD        = 2.0        # via arrays at the MIM stacks, 4 by 4
HOP        = 2.1        # crossover legs, either side of the axis
HOP_PAD    = 3.0        # crossover via arrays along the track, 2 by 7
SPINE      = 1.0        # vcas on Metal5 up the axis
WIDE_GAP   = 1.0        # beside the MIM plates, over the 0.6 um wide-metal rule

# from klayout's command line: -rd out=GDS -rd png=PNG
OUT = globals().get("out", "build/layout/tw_core.gds")
PNG = globals().get("png", "")

# =============================================================================
# Layers
# =============================================================================
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m1.text": (8, 25), "m3.text": (30, 25), "m5.text": (67, 25),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tw_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


# =============================================================================
# Drawing helpers
# =============================================================================
# The right half is the mirror of the left half about x = 0, with every p net
# exchanged for its n net, so each pair of nets is drawn alike.

def box(name, x1, y1, x2, y2, mirror=True):
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))
    if mirror:
        top.shapes(layer[name]).insert(pya.DBox(-x2, y1, -x1, y2))


def place(cell, x, y, mirror=True):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    if mirror:
        top.insert(pya.DCellInstArray(cell.cell_index(),
                                      pya.DTrans(pya.DTrans.M90, pya.DVector(-x, y))))


def label(name, x, y, left, right=None):
    top.shapes(layer[name]).insert(pya.DText(left, x, y))
    if right:
        top.shapes(layer[name]).insert(pya.DText(right, -x, y))


def vias(name, x1, y1, x2, y2, size, space, mirror=False):
    """Array of square vias centred in a box."""
    for x, y in cut_grid(x1, y1, x2, y2, size, space):
        box(name, x, y, x + size, y + size, mirror=mirror)


METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}


def stack_box(x1, y1, x2, y2, bottom, top_layer, mirror=True):
    """Metal pads over a box from `bottom` up to `top_layer`, full cut arrays between."""
    metals = METALS[METALS.index(bottom):METALS.index(top_layer) + 1]
    for metal in metals:
        box(metal, x1, y1, x2, y2, mirror=mirror)
    for metal in metals[:-1]:
        # Via2 to Via4 arrays of four or more each way need 0.29 um (V3.b1)
        cut, space, inset = (0.42, 0.42, 0.1) if metal == "m5" else (0.19, 0.29, 0.1)
        vias(CUTS[metal], x1 + inset, y1 + inset, x2 - inset, y2 - inset, cut, space,
             mirror=mirror)


def stack(x, y, size, bottom, top_layer, mirror=True):
    """Square via stack centred on (x, y)."""
    half = size / 2
    stack_box(x - half, y - half, x + half, y + half, bottom, top_layer, mirror=mirror)


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev",
                              {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"tw_core.py: PCell {name} not found (is KLAYOUT_PATH set?)")
    return cell


def nmos(width, length, fingers):
    finger = width / fingers
    if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise RuntimeError(f"tw_core.py: finger width {finger:.4f} um gets no contacts")
    return pcell("nmos", w=f"{width:.4f}u", l=f"{length:.4f}u", ng=fingers)


def fingers_of(cell):
    """Strip and gate centres (um, cell frame), read back from the PCell."""
    def centres(name):
        return sorted(round((shape.bbox().left + shape.bbox().right) / 2 * layout.dbu, 4)
                      for shape in cell.shapes(layer[name]).each())
    return centres("m1"), centres("poly"), cell.dbbox().width()


# =============================================================================
# Cells
# =============================================================================
for groups, total in ((PAIR_GROUPS, PAIR_NG), (CASCODE_GROUPS, CASCODE_NG)):
    for net in "pn":
        if 2 * sum(count for count, side in groups if side == net) != total:
            raise RuntimeError(f"tw_core.py: groups {groups} do not hold {total} fingers a device")

pair_cells    = {count: nmos(PAIR_W / PAIR_NG * count, PAIR_L, count) for count, _ in PAIR_GROUPS}
cascode_cells = {count: nmos(CASCODE_W / CASCODE_NG * count, CASCODE_L, count)
                 for count, _ in CASCODE_GROUPS}
pair_dummy    = nmos(2 * PAIR_W / PAIR_NG, PAIR_L, 2)
cascode_dummy = nmos(2 * CASCODE_W / CASCODE_NG, CASCODE_L, 2)
coupling      = pcell("cmim", w=f"{CC_W}u", l=f"{CC_L}u")
decoupling    = pcell("cmim", w=f"{CV_W}u", l=f"{CV_L}u")


# =============================================================================
# Rows
# =============================================================================
VIA1, VIA_SPACE = 0.19, 0.22
TAP        = 0.26       # Metal2 over a strip
STRIP_VIAS = 2
CUT_PITCH  = VIA1 + VIA_SPACE


class Track:
    """A bus; taps land with two Via2 cuts, or one where taps land from both sides."""

    def __init__(self, bottom, cuts=2, height=TRACK):
        self.bottom, self.top = bottom, bottom + height
        self.centre = bottom + height / 2
        self.cuts = cuts
        self.reach = []     # x of everything landing on the left half

    def land(self, x, from_below):
        """Via2 cuts where a tap lands; returns the y at which the tap's Metal2 ends."""
        self.reach.append(x)
        first = self.bottom + 0.2 if from_below else self.top - 0.2
        if self.cuts == 2:
            first += 0.05 if from_below else -0.05
        step = CUT_PITCH if from_below else -CUT_PITCH
        for index in range(self.cuts):
            y = first + index * step
            box("via2", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        last = first + (self.cuts - 1) * step
        return last + (VIA1 / 2 + 0.05 if from_below else -VIA1 / 2 - 0.05)


class Group:
    def __init__(self, cell, net, x):
        self.cell, self.net, self.x = cell, net, x
        self.strips, self.gates, self.width = fingers_of(cell)


class Row:
    """One row of finger groups, left half, placed from the axis outwards.

    Gate straps run below the row, so the taps rising to the row above cross none.
    """

    def __init__(self, groups, cells, dummy, y, strap_across=False):
        self.y = y
        self.strap_across = strap_across
        self.dummy_gates = fingers_of(dummy)[1]
        self.dummy_width = dummy.dbbox().width()

        self.groups = []
        x = -AXIS_GAP
        for count, net in reversed(groups):
            cell = cells[count]
            x -= cell.dbbox().width()
            self.groups.insert(0, Group(cell, net, x))
            x -= GROUP_GAP
        self.finger = self.groups[0].cell.dbbox().height() - 2 * 0.18
        self.top = y + self.finger
        self.outer = self.groups[0].x
        self.dummy = self.outer - DUMMY_GAP - self.dummy_width
        self.end = self.dummy - TIE_GAP - TIE

        self.tie_low = (y - STRAP_ROOM - TIE, y - STRAP_ROOM)
        self.tie_high = (self.top + TIE_GAP, self.top + TIE_GAP + TIE)
        self.ring_low = sum(self.tie_low) / 2
        self.ring_high = sum(self.tie_high) / 2

        for group in self.groups:
            place(group.cell, group.x, y)
        place(dummy, self.dummy, y)

    def gate_strap(self, x, gates, strips=None):
        """Poly joining the fingers below the row, contacted; returns the Metal1 strap's y."""
        box("poly", x + gates[0] - 0.15, self.y - 0.50, x + gates[-1] + 0.15, self.y - 0.18)
        for gate in gates:
            box("cont", x + gate - 0.08, self.y - 0.43, x + gate + 0.08, self.y - 0.27)
        strap = self.y - 0.95, self.y - 0.22
        # Metal1 out to the end strips, which are drains and take gate taps too
        if strips:
            box("m1", x + strips[0] - 0.15, strap[0], x + strips[-1] + 0.15, strap[1])
        return strap

    def strip(self, x, down, track):
        """Via1 pair at the strip's exit end, and its Metal2 tap to a track."""
        # Metal2 stays off the rest of the strip, so that source and drain
        # taps do not run side by side over the fingers
        count = max(STRIP_VIAS, track.cuts)
        span = count * VIA1 + (count - 1) * VIA_SPACE
        y0 = self.y + 0.07 if down else self.top - 0.07 - span
        box("m1", x - 0.105, y0 - 0.05, x + 0.105, y0 + span + 0.05)
        for index in range(count):
            y = y0 + index * (VIA1 + VIA_SPACE)
            box("via1", x - VIA1 / 2, y, x + VIA1 / 2, y + VIA1)
        if down:
            box("m2", x - TAP / 2, track.land(x, False), x + TAP / 2, y0 + span + 0.05)
        else:
            box("m2", x - TAP / 2, y0 - 0.05, x + TAP / 2, track.land(x, True))

    def ties(self):
        span = 2 * -self.end
        for low, high in (self.tie_low, self.tie_high):
            place(pcell("ptap1", w=f"{span:.3f}u", l=f"{TIE}u"), self.end, low, mirror=False)
            centre = (low + high) / 2
            box("m1", self.end, centre - 0.15, -self.end, centre + 0.15, mirror=False)

        # end and axis ties, clear of the row ties' contacts
        low, high = self.tie_low[1] + 0.4, self.tie_high[0] - 0.4
        post = pcell("ptap1", w=f"{TIE}u", l=f"{high - low:.3f}u")
        place(post, self.end, low)
        box("m1", self.end + TIE / 2 - 0.15, self.ring_low, self.end + TIE / 2 + 0.15,
            self.ring_high)
        if not self.strap_across:
            place(post, -TIE / 2, low, mirror=False)
            box("m1", -0.15, self.ring_low, 0.15, self.ring_high, mirror=False)
        else:
            # the gate strap crosses the axis below, so this tie joins the upper ring alone
            post = pcell("ptap1", w=f"{TIE}u", l=f"{high - self.y:.3f}u")
            place(post, -TIE / 2, self.y, mirror=False)
            box("m1", -0.15, self.y + 0.02, 0.15, self.ring_high, mirror=False)

        # dummies: gates, sources and drains all on the ring
        self.gate_strap(self.dummy, self.dummy_gates)
        box("m1", self.dummy, self.ring_low, self.dummy + self.dummy_width, self.ring_high)


# =============================================================================
# Placement
# =============================================================================
# buses, left half: the p net's first
pair = Row(PAIR_GROUPS, pair_cells, pair_dummy, 0.0)
# The source buses carry the input current through a tap at every source
# strip, so they take three cuts a via and are wider to hold them.
source_p = Track(pair.tie_low[0] - 0.2 - SOURCE_TRACK, 3, SOURCE_TRACK)   # sp
source_n = Track(source_p.bottom - TRACK_GAP - SOURCE_TRACK, 3, SOURCE_TRACK)  # sn
gate_p   = Track(source_n.bottom - TRACK_GAP - TRACK)           # gp
gate_n   = Track(gate_p.bottom - TRACK_GAP - TRACK)             # gn
drain_p  = Track(pair.tie_high[1] + 0.2, cuts=1)                # dp
drain_n  = Track(drain_p.top + TRACK_GAP, cuts=1)               # dn

cascode_y = drain_n.top + 0.2 + TIE + STRAP_ROOM
cascode = Row(CASCODE_GROUPS, cascode_cells, cascode_dummy, cascode_y, strap_across=True)
out_p    = Track(cascode.tie_high[1] + 0.2)                     # outp
out_n    = Track(out_p.top + OUT_GAP)                           # outn

# coupling capacitors below the buses, bottom plate on the source
ISLAND = 2.2
plate = coupling.dbbox()
cap_top = gate_n.bottom - 1.0 - WIDE_GAP
cap_x = -CAP_GAP / 2 - plate.right
place(coupling, cap_x, cap_top - plate.top)
mim_top = cap_top - 0.6
cap_centre = cap_x + CC_W / 2

# vcas decoupling above the outputs, bottom plate on vss
spare = decoupling.dbbox()
decap_bottom = out_n.top + 0.6 + WIDE_GAP
decap_x = -(SPINE / 2 + ISLAND / 2 + WIDE_GAP) - spare.right
decap_y = decap_bottom - spare.bottom
place(decoupling, decap_x, decap_y)


# =============================================================================
# Routing
# =============================================================================
pair.ties()
cascode.ties()

pair_tracks = {"p": (source_p, drain_p, gate_p), "n": (source_n, drain_n, gate_n)}
cascode_tracks = {"p": (drain_p, out_p), "n": (drain_n, out_n)}

# input pair: sources down, drains up, gates down from a strap below
# A gate tap at every drain position, two cuts a via, so the coupling
# capacitors see a few ohms of gate wiring.
for group in pair.groups:
    source, drain, gate = pair_tracks[group.net]
    strap = pair.gate_strap(group.x, group.gates, group.strips)
    for index, strip in enumerate(group.strips):
        pair.strip(group.x + strip, down=index % 2 == 0,
                   track=source if index % 2 == 0 else drain)
    for xd in (group.x + strip for strip in group.strips[1::2]):
        for y in (strap[1] - 0.06 - VIA1, strap[1] - 0.06 - VIA1 - CUT_PITCH):
            box("via1", xd - VIA1 / 2, y, xd + VIA1 / 2, y + VIA1)
        box("m2", xd - TAP / 2, gate.land(xd, False), xd + TAP / 2, strap[1] - 0.01)

# cascodes: sources down, drains up, one vcas strap across the row
for group in cascode.groups:
    source, drain = cascode_tracks[group.net]
    strap = cascode.gate_strap(group.x, group.gates)
    for index, strip in enumerate(group.strips):
        cascode.strip(group.x + strip, down=index % 2 == 0,
                      track=source if index % 2 == 0 else drain)
vcas_edge = cascode.outer + cascode.groups[0].gates[0] - 0.08
box("m1", vcas_edge, strap[0], -vcas_edge, strap[1], mirror=False)

# rings joined
link = pair.end + TIE / 2
box("m1", link - 0.15, pair.ring_high, link + 0.15, cascode.ring_low)


# =============================================================================
# Buses and crossovers
# =============================================================================
# At the axis the left net of the upper track hops down to the lower track on
# Metal4, and the other net hops up on Metal2 along the mirror image of that
# path. Via2 and Via3 have the same resistance, as have Metal2 and Metal4, so
# both nets of a pair cross through alike wiring.

def hop(x, track, metal):
    """Elongated cut array from the track's Metal3 to `metal` at x."""
    cut = "via3" if metal == "m4" else "via2"
    x1, x2 = x - HOP_PAD / 2, x + HOP_PAD / 2
    box(metal, x1, track.bottom, x2, track.top, mirror=False)
    vias(cut, x1 + 0.05, track.bottom + 0.05, x2 - 0.05, track.top - 0.05, VIA1, VIA_SPACE)


def bus(upper, lower, widen=False):
    upper_end = min(upper.reach) - 0.5
    lower_end = min(lower.reach) - 0.5
    inner = HOP - HOP_PAD / 2

    # Metal3 of both halves, each net ending at its hop
    box("m3", upper_end, upper.bottom, -inner, upper.top, mirror=False)
    box("m3", lower_end, lower.bottom, -inner, lower.top, mirror=False)
    box("m3", inner, lower.bottom, -lower_end, lower.top, mirror=False)
    box("m3", inner, upper.bottom, -upper_end, upper.top, mirror=False)

    # upper-left net down on Metal4, lower-left net up on Metal2, mirror images
    middle = (upper.bottom + lower.top) / 2
    for metal, start, finish in (("m4", upper, lower), ("m2", lower, upper)):
        hop(-HOP, start, metal)
        hop(HOP, finish, metal)
        box(metal, -HOP - 0.5, start.centre, -HOP + 0.5, middle, mirror=False)
        box(metal, -HOP - 0.5, middle - 0.5, HOP + 0.5, middle + 0.5, mirror=False)
        box(metal, HOP - 0.5, middle, HOP + 0.5, finish.centre, mirror=False)

    # the port end of the far-reaching net widens over its partner's unused span
    if widen:
        far, near = (upper, lower) if upper_end < lower_end else (lower, upper)
        far_end, near_end = min(upper_end, lower_end), max(upper_end, lower_end)
        box("m3", far_end, min(far.bottom, near.bottom), near_end - 0.6,
            max(far.top, near.top))
        return far_end, near_end
    return upper_end, lower_end


# bottom plate: 2 um Metal4 down from sp onto the plate, 4 by 4 arrays
source_zone = (min(source_p.reach) - 0.5, min(source_n.reach) - 0.5 - 0.6)
SOURCE_DROP = (source_zone[0] + source_zone[1]) / 2
source_p.reach.append(SOURCE_DROP)
stack_box(SOURCE_DROP - PAD / 2, source_n.bottom, SOURCE_DROP + PAD / 2, source_n.bottom + PAD,
          "m3", "m4")
box("m4", SOURCE_DROP - PAD / 2, cap_top, SOURCE_DROP + PAD / 2, source_n.bottom + PAD)
stack_box(SOURCE_DROP - PAD / 2, cap_top - 0.3, SOURCE_DROP + PAD / 2, cap_top - 0.3 + PAD,
          "m4", "m5")

# top plate: stack from gn up to TopMetal1, strap down onto the plate
GATE_DROP = cap_centre + 2.0
gate_n.reach.append(GATE_DROP)
stack_box(GATE_DROP - PAD / 2, gate_n.top - PAD, GATE_DROP + PAD / 2, gate_n.top, "m3", "m5")
stack(GATE_DROP, gate_n.top - PAD / 2, ISLAND, "m5", "tm1")
box("tm1", GATE_DROP - ISLAND / 2, mim_top - 1.5, GATE_DROP + ISLAND / 2, gate_n.top)

source_end, _ = bus(source_p, source_n, widen=True)
gate_end, _ = bus(gate_p, gate_n)
bus(drain_n, drain_p)
out_end, _ = bus(out_n, out_p, widen=True)

# vcas: up the axis on Metal5 past the outputs to the top edge
strap_middle = (strap[0] + strap[1]) / 2
stack_box(-0.3, strap[0] + 0.07, 0.3, strap[1] - 0.06, "m1", "m5", mirror=False)
spine_top = decap_bottom + CV_L + 1.2
box("m5", -SPINE / 2, strap[0] + 0.07, SPINE / 2, spine_top, mirror=False)
island_y = decap_bottom + 0.6 + CV_L / 2
stack(0.0, island_y, ISLAND, "m5", "tm1", mirror=False)
box("tm1", decap_x + spare.right - 1.11, island_y - ISLAND / 2,
    -(decap_x + spare.right - 1.11), island_y + ISLAND / 2, mirror=False)

# decoupling bottom plates: vss from the cascode dummies' Metal1 up to Metal5
VSS_POST = cascode.dummy + cascode.dummy_width / 2
stack(VSS_POST, cascode.top + 0.3, 0.9, "m1", "m5")
box("m5", VSS_POST - 0.5, cascode.top + 0.3, VSS_POST + 0.5, decap_bottom + 2.0)
box("m5", VSS_POST - 0.5, decap_bottom + 1.0, decap_x + 0.6, decap_bottom + 2.0)


# =============================================================================
# Ports
# =============================================================================
label("m3.text", source_end + 0.3, source_p.centre, "sp", "sn")
label("m3.text", gate_end + 0.3, gate_p.centre, "gp", "gn")
label("m3.text", out_end + 0.3, out_p.centre, "outp", "outn")
label("m5.text", 0.0, spine_top - 0.5, "vcas")
label("m1.text", pair.end + TIE / 2, pair.ring_low, "vss")

layout.write(OUT)
print(f"tw_core.py: wrote {OUT}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


# =============================================================================
# Picture
# =============================================================================
if PNG:
    picture(OUT, PNG, "layout/tw_core.py")
