# -----------------------------------------------------------------------------
# layout/tw_core.py  drawn core placed from the kit's PCells
# -----------------------------------------------------------------------------

import struct
import zlib

import pya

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
GROUPS     = 2          # finger groups per device, ABAB along each row

# =============================================================================
# Floorplan (um)
# =============================================================================
AXIS_GAP   = 2.4        # axis to the nearest group, room for the crossovers
GROUP_GAP  = 1.0
DUMMY_GAP  = 0.6
TIE        = 0.6        # tie active width
TIE_GAP    = 0.6        # tie active to device active
STRAP_ROOM = 0.8        # device active to tie active across the gate strap
TRACK      = 1.0        # bus width
TRACK_GAP  = 0.6
OUT_GAP    = 1.6        # between the output tracks, which load the tank
CAP_GAP    = 2.0        # between the two MIM bottom plates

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


def vias(name, x1, y1, x2, y2, size, space):
    """Array of square vias centred in a box."""
    pitch = size + space
    columns = max(1, int((x2 - x1 + space) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 + space) / pitch + 1e-6))
    x0 = (x1 + x2 - columns * pitch + space) / 2
    y0 = (y1 + y2 - rows * pitch + space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            box(name, x, y, x + size, y + size, mirror=False)


def stack(x, y, size, bottom, top_layer, mirror=True):
    """Via stack from the metal `bottom` up to `top_layer`, one pad per metal."""
    order = ["m2", "m3", "m4", "m5", "tm1"]
    cuts = {"m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}
    half = size / 2
    metals = order[order.index(bottom):order.index(top_layer) + 1]
    for metal in metals:
        box(metal, x - half, y - half, x + half, y + half, mirror=mirror)
    for metal in metals[:-1]:
        cut, space, inset = (0.42, 0.42, 0.1) if metal == "m5" else (0.19, 0.22, 0.2)
        for sign in ((1, -1) if mirror else (1,)):
            vias(cuts[metal], sign * x - half + inset, y - half + inset,
                 sign * x + half - inset, y + half - inset, cut, space)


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
for count in (PAIR_NG, CASCODE_NG):
    if count % GROUPS:
        raise RuntimeError(f"tw_core.py: {count} fingers do not split into {GROUPS} groups")

pair_group    = nmos(PAIR_W / GROUPS, PAIR_L, PAIR_NG // GROUPS)
cascode_group = nmos(CASCODE_W / GROUPS, CASCODE_L, CASCODE_NG // GROUPS)
pair_dummy    = nmos(2 * PAIR_W / PAIR_NG, PAIR_L, 2)
cascode_dummy = nmos(2 * CASCODE_W / CASCODE_NG, CASCODE_L, 2)
coupling      = pcell("cmim", w=f"{CC_W}u", l=f"{CC_L}u")



# =============================================================================
# Rows
# =============================================================================
VIA1, VIA_SPACE = 0.19, 0.22
TAP        = 0.26       # Metal2 over a strip
STRIP_VIAS = 2
GATE_TAPS  = 2          # per group


class Track:
    def __init__(self, bottom):
        self.bottom, self.top = bottom, bottom + TRACK
        self.centre = bottom + TRACK / 2
        self.reach = []     # x of everything landing on the left half

    def land(self, x, from_below):
        """Via2 where a tap lands; returns the y at which the tap's Metal2 ends."""
        self.reach.append(x)
        y = self.bottom + 0.2 if from_below else self.top - 0.2
        box("via2", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        return y + (VIA1 / 2 + 0.05 if from_below else -VIA1 / 2 - 0.05)


class Row:
    """One row of ABAB groups, left half: outer group p, inner group n.

    Gate straps run below the row, so the taps rising to the row above cross none.
    """

    def __init__(self, group, dummy, y, strap_across=False):
        self.strips, self.gates, self.width = fingers_of(group)
        self.dummy_gates = fingers_of(dummy)[1]
        self.finger = group.dbbox().height() - 2 * 0.18
        self.dummy_width = dummy.dbbox().width()
        self.y = y
        self.top = y + self.finger
        self.strap_across = strap_across

        self.inner = -(AXIS_GAP + self.width)
        self.outer = self.inner - GROUP_GAP - self.width
        self.dummy = self.outer - DUMMY_GAP - self.dummy_width
        self.end = self.dummy - TIE_GAP - TIE

        self.tie_low = (y - STRAP_ROOM - TIE, y - STRAP_ROOM)
        self.tie_high = (self.top + TIE_GAP, self.top + TIE_GAP + TIE)
        self.ring_low = sum(self.tie_low) / 2
        self.ring_high = sum(self.tie_high) / 2

        place(group, self.outer, y)
        place(group, self.inner, y)
        place(dummy, self.dummy, y)

    def gate_strap(self, x, gates):
        """Poly joining the fingers below the row, contacted; returns the Metal1 strap's y."""
        box("poly", x + gates[0] - 0.15, self.y - 0.50, x + gates[-1] + 0.15, self.y - 0.18)
        for gate in gates:
            box("cont", x + gate - 0.08, self.y - 0.43, x + gate + 0.08, self.y - 0.27)
        return self.y - 0.48, self.y - 0.22

    def strip(self, x, down, track):
        """Via1 pair at the strip's exit end, and its Metal2 tap to a track."""
        # Metal2 stays off the rest of the strip, so that source and drain
        # taps do not run side by side over the fingers
        count = STRIP_VIAS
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
# buses, left half: the outer group's net first
pair = Row(pair_group, pair_dummy, 0.0)
source_p = Track(pair.tie_low[0] - 0.2 - TRACK)                 # sp
source_n = Track(source_p.bottom - TRACK_GAP - TRACK)           # sn
gate_p   = Track(source_n.bottom - TRACK_GAP - TRACK)           # gp
gate_n   = Track(gate_p.bottom - TRACK_GAP - TRACK)             # gn
drain_p  = Track(pair.tie_high[1] + 0.2)                        # dp
drain_n  = Track(drain_p.top + TRACK_GAP)                       # dn

cascode_y = drain_n.top + 0.2 + TIE + STRAP_ROOM
cascode = Row(cascode_group, cascode_dummy, cascode_y, strap_across=True)
out_p    = Track(cascode.tie_high[1] + 0.2)                     # outp
out_n    = Track(out_p.top + OUT_GAP)                           # outn

# coupling capacitors below the buses, bottom plate on the source
ISLAND = 2.2
plate = coupling.dbbox()
cap_top = gate_n.centre - ISLAND / 2 - 1.0
cap_x = -CAP_GAP / 2 - plate.right
place(coupling, cap_x, cap_top - plate.top)
mim_top = cap_top - 0.6
cap_centre = cap_x + CC_W / 2


# =============================================================================
# Routing
# =============================================================================
pair.ties()
cascode.ties()

# input pair: sources down, drains up, gates down from a strap below
for x, source, drain, gate in ((pair.outer, source_p, drain_p, gate_p),
                               (pair.inner, source_n, drain_n, gate_n)):
    strap = pair.gate_strap(x, pair.gates)
    box("m1", x + pair.gates[0] - 0.08, strap[0], x + pair.gates[-1] + 0.08, strap[1])
    for index, strip in enumerate(pair.strips):
        pair.strip(x + strip, down=index % 2 == 0, track=source if index % 2 == 0 else drain)

    # gate taps between source taps, at drain positions
    drains = [x + s for s in pair.strips[1::2]]
    for k in range(GATE_TAPS):
        xd = drains[(2 * k + 1) * len(drains) // (2 * GATE_TAPS)]
        y = (strap[0] + strap[1]) / 2
        box("via1", xd - VIA1 / 2, y - VIA1 / 2, xd + VIA1 / 2, y + VIA1 / 2)
        box("m2", xd - TAP / 2, gate.land(xd, False), xd + TAP / 2, y + VIA1 / 2 + 0.05)

# cascodes: sources down, drains up, one vcas strap across the row
for x, source, drain in ((cascode.outer, drain_p, out_p), (cascode.inner, drain_n, out_n)):
    strap = cascode.gate_strap(x, cascode.gates)
    for index, strip in enumerate(cascode.strips):
        cascode.strip(x + strip, down=index % 2 == 0, track=source if index % 2 == 0 else drain)
vcas_edge = cascode.outer + cascode.gates[0] - 0.08
box("m1", vcas_edge, strap[0], -vcas_edge, strap[1], mirror=False)

# rings joined
link = pair.end + TIE / 2
box("m1", link - 0.15, pair.ring_high, link + 0.15, cascode.ring_low)

# bottom plate: Metal4 down from sp to a Metal5 tab on the plate
SOURCE_DROP = cap_centre - 4.0
GATE_DROP = cap_centre + 2.0
source_p.reach.append(SOURCE_DROP)
stack(SOURCE_DROP, source_p.centre, TRACK, "m3", "m4")
box("m4", SOURCE_DROP - 0.5, cap_top + 0.05, SOURCE_DROP + 0.5, source_p.centre)
stack(SOURCE_DROP, cap_top + 0.4, TRACK, "m4", "m5")
box("m5", SOURCE_DROP - 0.5, cap_top - 0.2, SOURCE_DROP + 0.5, cap_top + 0.4)

# top plate: stack from gn up to TopMetal1, strap down onto the plate
gate_n.reach.append(GATE_DROP)
stack(GATE_DROP, gate_n.centre, TRACK, "m3", "m5")
stack(GATE_DROP, gate_n.centre, ISLAND, "m5", "tm1")
box("tm1", GATE_DROP - ISLAND / 2, mim_top - 1.5, GATE_DROP + ISLAND / 2, gate_n.centre)


# =============================================================================
# Buses and crossovers
# =============================================================================
# At the axis the left net of the upper track stays on Metal3 and steps down
# to the lower track; the other net hops over it on Metal4. One crossing each.
HOP = 1.6


def bus(upper, lower):
    upper_end = min(upper.reach) - 0.5
    lower_end = min(lower.reach) - 0.5
    box("m3", upper_end, upper.bottom, 0.5, upper.top, mirror=False)
    box("m3", -0.5, lower.bottom, 0.5, upper.top, mirror=False)
    box("m3", -0.5, lower.bottom, -lower_end, lower.top, mirror=False)

    box("m3", lower_end, lower.bottom, -HOP + 0.5, lower.top, mirror=False)
    box("m3", HOP - 0.5, upper.bottom, -upper_end, upper.top, mirror=False)
    stack(-HOP, lower.centre, TRACK, "m3", "m4", mirror=False)
    stack(HOP, upper.centre, TRACK, "m3", "m4", mirror=False)
    middle = (upper.bottom + lower.top) / 2
    box("m4", -HOP - 0.5, lower.bottom, -HOP + 0.5, middle + 0.5, mirror=False)
    box("m4", -HOP - 0.5, middle - 0.5, HOP + 0.5, middle + 0.5, mirror=False)
    box("m4", HOP - 0.5, middle - 0.5, HOP + 0.5, upper.top, mirror=False)
    return upper_end, lower_end


source_end, _ = bus(source_p, source_n)
gate_end, _ = bus(gate_p, gate_n)
bus(drain_n, drain_p)
_, out_end = bus(out_n, out_p)


# =============================================================================
# Ports
# =============================================================================
label("m3.text", source_end + 0.3, source_p.centre, "sp", "sn")
label("m3.text", gate_end + 0.3, gate_p.centre, "gp", "gn")
label("m3.text", out_end + 0.3, out_p.centre, "outp", "outn")
label("m1.text", 0.0, (strap[0] + strap[1]) / 2, "vcas")
label("m1.text", pair.end + TIE / 2, pair.ring_low, "vss")

layout.write(OUT)
print(f"tw_core.py: wrote {OUT}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


# =============================================================================
# Picture
# =============================================================================
if PNG:
    view = pya.LayoutView()
    view.load_layout(OUT)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, 640)

    # a text chunk after the header names the generator inside the picture
    data = open(PNG, "rb").read()
    text = b"Comment\0generated by layout/tw_core.py from the kit's PCells; do not edit"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xffffffff)
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    open(PNG, "wb").write(data[:header_end] + chunk + data[header_end:])
    print(f"tw_core.py: wrote {PNG}")
