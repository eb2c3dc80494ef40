# -----------------------------------------------------------------------------
# layout/tw_balun.py  input lattice capacitors placed from the kit's PCells
# -----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import Sheet, TIE   # noqa: E402

# =============================================================================
# Device sizes (um)
# =============================================================================
CB_W, CB_L = 21.9, 21.9     # Cb1, Cb2, lattice arms
CK_W, CK_L = 57.7, 57.7     # Ck1a, Ck1b, Ck2a, Ck2b, DC block plates

# =============================================================================
# Floorplan (um)
# =============================================================================
PLATE_EDGE = 0.6        # Metal5 beyond the MIM, drawn by the PCell
PAIR_GAP   = 2.4        # MIM to MIM within a DC block, Metal5 filled across
COLUMN_GAP = 4.0        # MIM to MIM between the two DC blocks
WIDE_GAP   = 1.2        # plate Metal5 to anything else on Metal5
PAD        = 2.4        # via stack pad
TAB        = 1.4        # Cb1's Metal5 tab down to its rfin pad
TAB_W      = 6.0
STRAP      = 4.0        # TopMetal1 from Cb1 and Cb2 to inn and inp
STRAP_ROOM = 3.0        # plate Metal5 to the centre of the strap row
PIN_GAP    = 2.0        # strap row to the pins, over TM1.b
PIN_H      = 2.4
EDGE       = 2.0        # plate Metal5 to the inner edge of the tie ring
LINK       = 2.4        # rfin, la and lb links out to the ring's edge

# from klayout's command line: -rd out=GDS -rd png=PNG
OUT = globals().get("out", "build/layout/tw_balun.gds")
PNG = globals().get("png", "")

sheet = Sheet("tw_balun", "layout/tw_balun.py")
box = sheet.box


# =============================================================================
# Placement
# =============================================================================
# DC blocks as two columns of two plates, Ck1 (rfin to la) on the left and
# Ck2 (lb to vss) on the right. Cb1 and Cb2 sit above them in one row, in
# one orientation, each centred on its column.
arm = sheet.pcell("cmim", w=f"{CB_W}u", l=f"{CB_L}u")
block = sheet.pcell("cmim", w=f"{CK_W}u", l=f"{CK_L}u")

left_x = 0.0
right_x = CK_W + COLUMN_GAP
upper_y = CK_L + PAIR_GAP
column_top = upper_y + CK_L

ck1a = sheet.place(block, left_x, 0.0)
ck1b = sheet.place(block, left_x, upper_y)
ck2a = sheet.place(block, right_x, 0.0)
ck2b = sheet.place(block, right_x, upper_y)

arm_y = column_top + PLATE_EDGE + WIDE_GAP + PAD + TAB + PLATE_EDGE
cb1_x = left_x + CK_W / 2
cb2_x = right_x + CK_W / 2
cb1 = sheet.place(arm, cb1_x - CB_W / 2, arm_y)
cb2 = sheet.place(arm, cb2_x - CB_W / 2, arm_y)

arm_top = arm_y + CB_L
strap_y = cb1.top + STRAP_ROOM
pin_y = strap_y + STRAP / 2 + PIN_GAP

inner = (ck1a.left - EDGE, ck1a.bottom - EDGE, ck2a.right + EDGE, pin_y + PIN_H - TIE)
outer = sheet.ring(*inner)


# =============================================================================
# DC blocks
# =============================================================================
# Each pair's plates are joined across the gap on both layers, full width, so
# the wide Metal5 and TopMetal1 leave no notch.
for x in (left_x, right_x):
    box("m5", x - PLATE_EDGE, CK_L, x + CK_W + PLATE_EDGE, upper_y)
    box("tm1", x + 0.5, CK_L - 1.0, x + CK_W - 0.5, upper_y + 1.0)

# la and rfin out to the left edge, lb to the right
la_y = CK_L / 2
rfin_y = upper_y + CK_L / 2
lb_y = upper_y + CK_L / 2
box("m5", outer[0], la_y - LINK / 2, ck1a.left + 1.0, la_y + LINK / 2)
box("tm1", outer[0], rfin_y - LINK / 2, left_x + 1.0, rfin_y + LINK / 2)
box("tm1", right_x + CK_W - 1.0, lb_y - LINK / 2, outer[2], lb_y + LINK / 2)

# vss: Ck2's Metal5 down onto the bottom of the tie ring
sheet.stack(ck2a.left, outer[1], ck2a.right, ck2a.bottom, "m1", "m5")


# =============================================================================
# Lattice arms
# =============================================================================
# Cb1's bottom plate reaches rfin through a TopVia1 pad fed from Ck1b's top
# plate. The pad sits low in the gap, so its TopMetal1 keeps clear of inn.
pad_y = ck1b.top + WIDE_GAP
box("m5", cb1_x - TAB_W / 2, pad_y, cb1_x + TAB_W / 2, cb1.bottom + 0.5)
sheet.stack(cb1_x - TAB_W / 2, pad_y, cb1_x + TAB_W / 2, pad_y + PAD, "m5", "tm1")
box("tm1", cb1_x - TAB_W / 2, column_top - 1.0, cb1_x + TAB_W / 2, pad_y + PAD)

# Cb2's bottom plate straight down onto Ck2b's, vss
box("m5", cb2_x - TAB_W / 2, ck2b.top - 0.5, cb2_x + TAB_W / 2, cb2.bottom + 0.5)


# =============================================================================
# Amplifier side
# =============================================================================
# Each top plate rises to the strap row, runs along it to its pin and up.
# With each pin straight above its plate both straps are the same straight
# run, so inp and inn carry equal wiring.
PINS = {"inn": cb1_x, "inp": cb2_x}


def strap(plate_x, pin_x):
    low, high = sorted((plate_x, pin_x))
    box("tm1", plate_x - STRAP / 2, arm_top - 1.0, plate_x + STRAP / 2, strap_y + STRAP / 2)
    box("tm1", low - STRAP / 2, strap_y - STRAP / 2, high + STRAP / 2, strap_y + STRAP / 2)
    box("tm1", pin_x - STRAP / 2, strap_y - STRAP / 2, pin_x + STRAP / 2, pin_y + 0.5)


strap(cb1_x, PINS["inn"])
strap(cb2_x, PINS["inp"])
for x in PINS.values():
    box("tm1", x - STRAP / 2, pin_y, x + STRAP / 2, pin_y + PIN_H)


# =============================================================================
# Ports
# =============================================================================
for net, x in PINS.items():
    sheet.label("tm1", net, x, pin_y + PIN_H / 2)
sheet.label("tm1", "rfin", outer[0] + 0.5, rfin_y)
sheet.label("m5", "la", outer[0] + 0.5, la_y)
sheet.label("tm1", "lb", outer[2] - 0.5, lb_y)
sheet.label("m1", "vss", (outer[0] + outer[2]) / 2, outer[1] + TIE / 2)

sheet.write(OUT, PNG)
