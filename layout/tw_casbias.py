# -----------------------------------------------------------------------------
# layout/tw_casbias.py  cascode gate bias placed from the kit's PCells
# -----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import Sheet   # noqa: E402

# =============================================================================
# Device sizes (um)
# =============================================================================
RC_W,  RC_L  = 1.0, 3.6     # Rc, vdd to vcas
RF_W,  RF_L  = 1.0, 7.5     # Rf, vcas to icas
CAP_W, CAP_L = 38.0, 38.0   # Cdec, vcas to vss

# =============================================================================
# Floorplan (um)
# =============================================================================
WIDE_GAP   = 1.2        # plate Metal5 to anything else on Metal5
PAD        = 2.4        # via stack pad, wide enough for TopMetal1
RES_GAP    = 1.2        # Rc's top end to Rf's bottom end
TIE        = 0.6
TIE_GAP    = 1.0

# from klayout's command line: -rd out=GDS -rd png=PNG
OUT = globals().get("out", "build/layout/tw_casbias.gds")
PNG = globals().get("png", "")

sheet = Sheet("tw_casbias", "layout/tw_casbias.py")
box = sheet.box

# =============================================================================
# Placement
# =============================================================================
rc  = sheet.pcell("rppd", w=f"{RC_W}u", l=f"{RC_L}u")
rf  = sheet.pcell("rppd", w=f"{RF_W}u", l=f"{RF_L}u")
cap = sheet.pcell("cmim", w=f"{CAP_W}u", l=f"{CAP_L}u")

plate = sheet.place(cap, 0.0, 0.0)                     # Metal5 bottom plate, -0.6 to 38.6

stack_x = plate.right + WIDE_GAP
res_x = stack_x + PAD + 1.0
rc_y = 4.0
rf_y = rc_y + RC_L + RES_GAP
sheet.place(rc, res_x, rc_y)
sheet.place(rf, res_x, rf_y)

# substrate tie along the bottom, under the bottom plate's tab
tie_y = plate.bottom - 3.6
tie_right = res_x + RF_W + 1.0
sheet.place(sheet.pcell("ptap1", w=f"{tie_right - plate.left:.3f}u", l=f"{TIE}u"),
            plate.left, tie_y)
box("m1", plate.left, tie_y, tie_right, tie_y + TIE)


# =============================================================================
# Routing
# =============================================================================
# vcas: Rc's top pad and Rf's bottom pad joined, then up to the top plate
vcas_low, vcas_high = rc_y + RC_L + 0.13, rf_y - 0.13
box("m1", res_x + 0.02, vcas_low, res_x + RF_W - 0.02, vcas_high)
middle = (vcas_low + vcas_high) / 2
stack_y = middle - PAD / 2
box("m1", stack_x + 0.5, middle - 0.25, res_x + 0.1, middle + 0.25)
sheet.stack(stack_x, stack_y, stack_x + PAD, stack_y + PAD, "m1", "tm1")
box("tm1", plate.right - 4.0, stack_y, stack_x + PAD, stack_y + PAD)

# vss: Metal5 tab below the plate, down to the tie
tab_x = 4.0
box("m5", tab_x, tie_y, tab_x + PAD, plate.bottom)
sheet.stack(tab_x, tie_y, tab_x + PAD, tie_y + PAD, "m1", "m5")

# vdd and icas pads run out on Metal2
vdd_y = rc_y - 0.28
icas_y = rf_y + RF_L + 0.28
for y in (vdd_y, icas_y):
    sheet.vias("via1", res_x + 0.1, y - 0.12, res_x + RF_W - 0.1, y + 0.12, 0.19, 0.22)
    box("m2", res_x, y - 0.2, res_x + RF_W, y + 0.2)


# =============================================================================
# Ports
# =============================================================================
sheet.label("m2", "vdd", res_x + RF_W / 2, vdd_y)
sheet.label("m2", "icas", res_x + RF_W / 2, icas_y)
sheet.label("m1", "vcas", res_x + RF_W / 2, middle)
sheet.label("m1", "vss", plate.left + 1.0, tie_y + TIE / 2)

sheet.write(OUT, PNG)
