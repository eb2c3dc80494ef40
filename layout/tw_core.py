# -----------------------------------------------------------------------------
# layout/tw_core.py  drawn core placed from the kit's PCells
# -----------------------------------------------------------------------------
# klayout -zz -r layout/tw_core.py [-rd out=GDS] [-rd png=PNG]
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

import os

import pya

# =============================================================================
# Device sizes
# =============================================================================
PAIR_W     = 45.0       # M1, M2 (um)
PAIR_L     = 0.13
PAIR_NG    = 30
CASCODE_W  = 120.0      # M3, M4
CASCODE_L  = 0.13
CASCODE_NG = 60
CC_W       = 28.0       # Cc1, Cc2
CC_L       = 28.0
GROUPS     = 2          # finger groups per device, ABAB along each row

# =============================================================================
# Floorplan (um)
# =============================================================================
AXIS_GAP   = 2.4        # axis to the nearest group, room for the crossovers
GROUP_GAP  = 1.0
DUMMY_GAP  = 0.6
TIE        = 0.6        # tie active width
TIE_GAP    = 0.6        # tie active to device active
TRACK      = 1.0        # bus width
TRACK_GAP  = 0.6
CAP_GAP    = 2.0        # between the two MIM bottom plates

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
    "m1.text": (8, 25), "m3.text": (30, 25),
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


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev",
                              {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise SystemExit(f"tw_core.py: PCell {name} not found (is KLAYOUT_PATH set?)")
    return cell


def nmos(width, length, fingers):
    finger = width / fingers
    if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise SystemExit(f"tw_core.py: finger width {finger:.4f} um gets no contacts")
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
for count in (PAIR_NG, CASCODE_NG):
    if count % GROUPS:
        raise SystemExit(f"tw_core.py: {count} fingers do not split into {GROUPS} groups")

pair_group    = nmos(PAIR_W / GROUPS, PAIR_L, PAIR_NG // GROUPS)
cascode_group = nmos(CASCODE_W / GROUPS, CASCODE_L, CASCODE_NG // GROUPS)
pair_dummy    = nmos(2 * PAIR_W / PAIR_NG, PAIR_L, 2)
cascode_dummy = nmos(2 * CASCODE_W / CASCODE_NG, CASCODE_L, 2)
coupling      = pcell("cmim", w=f"{CC_W}u", l=f"{CC_L}u")


# =============================================================================
# Rows
# =============================================================================
class Row:
    """One row of ABAB groups, left half: outer group p, inner group n."""

    def __init__(self, group, dummy, y, gate_below):
        self.strips, self.gates, self.width = fingers_of(group)
        self.finger = group.dbbox().height() - 2 * 0.18
        self.dummy_width = dummy.dbbox().width()
        self.y = y
        self.top = y + self.finger
        self.gate_below = gate_below

        self.inner = -(AXIS_GAP + self.width)
        self.outer = self.inner - GROUP_GAP - self.width
        self.dummy = self.outer - DUMMY_GAP - self.dummy_width
        self.end = self.dummy - TIE_GAP - TIE

        below = 0.8 if gate_below else TIE_GAP
        above = TIE_GAP if gate_below else 0.8
        self.tie_low = (y - below - TIE, y - below)
        self.tie_high = (self.top + above, self.top + above + TIE)

        place(group, self.outer, y)
        place(group, self.inner, y)
        place(dummy, self.dummy, y)
        self.place_ties()

    def place_ties(self):
        span = 2 * -self.end
        for low, high in (self.tie_low, self.tie_high):
            place(pcell("ptap1", w=f"{span:.3f}u", l=f"{TIE}u"), self.end, low, mirror=False)
            box("m1", self.end, (low + high) / 2 - 0.15, -self.end, (low + high) / 2 + 0.15,
                mirror=False)

        # end and axis ties, clear of the row ties' contacts
        low, high = self.tie_low[1] + 0.3, self.tie_high[0] - 0.3
        post = pcell("ptap1", w=f"{TIE}u", l=f"{high - low:.3f}u")
        place(post, self.end, low)
        place(post, -TIE / 2, low, mirror=False)
        self.posts = (low, high)


pair = Row(pair_group, pair_dummy, 0.0, gate_below=True)
cascode_y = pair.tie_high[1] + 2 * TRACK + TRACK_GAP + 0.4 + TIE + TIE_GAP
cascode = Row(cascode_group, cascode_dummy, cascode_y, gate_below=False)

# coupling capacitors below the source and gate buses
bus_bottom = pair.tie_low[0] - 0.2 - 4 * TRACK - 3 * TRACK_GAP
plate = coupling.dbbox()
cap_top = bus_bottom - 0.6 - 1.0
place(coupling, -CAP_GAP / 2 - plate.right, cap_top - plate.top)

layout.write(OUT)
