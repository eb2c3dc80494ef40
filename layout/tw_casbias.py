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
RC_W,  RC_L  = 1.0, 3.6     # Rc, header to vcas
RF_W,  RF_L  = 1.0, 7.5     # Rf, vcas to icas
CAP_W, CAP_L = 38.0, 38.0   # Cdec, vcas to vss
MH_W,  MH_NG = 16.0, 8      # header, vdd to Rc
MV_W         = 1.0          # vcas pull-down

# =============================================================================
# Floorplan (um)
# =============================================================================
WIDE_GAP   = 1.2        # plate Metal5 to anything else on Metal5
PAD        = 2.4        # via stack pad, wide enough for TopMetal1
RES_GAP    = 1.2        # Rc's top end to Rf's bottom end
TIE        = 0.6
TIE_GAP    = 1.0
MV_X, MV_Y = 46.0, 7.7      # pull-down, level with the vcas joint
MH_X, MH_Y = 49.5, 2.0      # header, in its own well
PITCH      = 0.51           # source/drain strip pitch at L 0.13 um
VIA        = 0.19

# from klayout's command line: -rd out=GDS -rd png=PNG
OUT = globals().get("out", "build/layout/tw_casbias.gds")
PNG = globals().get("png", "")

sheet = Sheet("tw_casbias", "layout/tw_casbias.py")
box = sheet.box


def via1(x, y):
    box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    """Via2 with Metal2 drawn wide enough for the minimum area."""
    box("via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    box("m2", x - 0.3, y - 0.145, x + 0.3, y + 0.145)
    box("m3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def gate_strap(gates, y, above):
    """Contacted poly joining gate fingers beyond their active; returns the Metal1 strap."""
    low, high = (y + 0.18, y + 0.50) if above else (y - 0.50, y - 0.18)
    box("poly", gates[0] - 0.15, low, gates[-1] + 0.15, high)
    for gate in gates:
        box("cont", gate - 0.08, low + 0.08, gate + 0.08, low + 0.24)
    box("m1", gates[0] - 0.13, low + 0.02, gates[-1] + 0.13, high - 0.02)
    return low + 0.02, high - 0.02

# =============================================================================
# Placement
# =============================================================================
rc  = sheet.pcell("rppd", w=f"{RC_W}u", l=f"{RC_L}u")
rf  = sheet.pcell("rppd", w=f"{RF_W}u", l=f"{RF_L}u")
cap = sheet.pcell("cmim", w=f"{CAP_W}u", l=f"{CAP_L}u")
mh  = sheet.pcell("pmos", w=f"{MH_W}u", l="0.13u", ng=MH_NG)
mv  = sheet.pcell("nmos", w=f"{MV_W}u", l="0.13u", ng=1)

plate = sheet.place(cap, 0.0, 0.0)                     # Metal5 bottom plate, -0.6 to 38.6

stack_x = plate.right + WIDE_GAP
res_x = stack_x + PAD + 1.0
rc_y = 4.0
rf_y = rc_y + RC_L + RES_GAP
sheet.place(rc, res_x, rc_y)
sheet.place(rf, res_x, rf_y)

# pull-down beside the vcas joint, header in an N-well ring below it
sheet.place(mv, MV_X, MV_Y)
sheet.place(mh, MH_X, MH_Y)
mh_finger = MH_W / MH_NG
mh_right = MH_X + MH_NG * PITCH + 0.3
well = sheet.ring(MH_X - 0.8, MH_Y - 1.0, mh_right + 0.8, MH_Y + mh_finger + 0.8, kind="ntap1")

# substrate tie along the bottom, under the bottom plate's tab
tie_y = plate.bottom - 3.6
tie_right = well[2]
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

# header and icas pads run out on Metal2
head_y = rc_y - 0.28
icas_y = rf_y + RF_L + 0.28
for y in (head_y, icas_y):
    sheet.vias("via1", res_x + 0.1, y - 0.12, res_x + RF_W - 0.1, y + 0.12, 0.19, 0.22)
    box("m2", res_x, y - 0.2, res_x + RF_W, y + 0.2)

# header: sources up to the ring, drains joined on Metal2 and across to Rc
mh_strips = [MH_X + 0.15 + index * PITCH for index in range(MH_NG + 1)]
mh_gates = [MH_X + 0.405 + index * PITCH for index in range(MH_NG)]
for x in mh_strips[0::2]:
    box("m1", x - 0.08, MH_Y + 1.0, x + 0.08, well[3] - 0.5)
drain_y = MH_Y + 0.4
for x in mh_strips[1::2]:
    via1(x, drain_y)
box("m2", res_x + 0.3, drain_y - 0.2, mh_strips[-2] + 0.145, drain_y + 0.2)
box("m2", res_x + 0.3, drain_y - 0.2, res_x + RF_W - 0.3, head_y + 0.2)

# pull-down: source down to the tie, drain across to the vcas joint
mv_source, mv_drain, mv_gate = MV_X + 0.15, MV_X + 0.66, MV_X + 0.405
box("m1", mv_source - 0.08, tie_y + TIE, mv_source + 0.08, MV_Y + MV_W)
via1(mv_drain, MV_Y + MV_W - 0.2)
via1(res_x + RF_W / 2, MV_Y + MV_W - 0.2)
box("m2", res_x + RF_W / 2, MV_Y + MV_W - 0.4, mv_drain + 0.145, MV_Y + MV_W - 0.05)

# pd: both gate straps, joined on Metal3
mh_strap = gate_strap(mh_gates, MH_Y, above=False)
mv_strap = gate_strap([mv_gate], MV_Y + MV_W, above=True)
box("m1", mv_gate - 0.3, mv_strap[0], mv_gate + 0.3, mv_strap[1])
pd_low = sum(mh_strap) / 2
pd_high = sum(mv_strap) / 2
pd_x = mh_gates[0]
for x, y in ((pd_x, pd_low), (mv_gate, pd_high)):
    via1(x, y)
    via2(x, y)
box("m3", pd_x - 0.145, pd_low, pd_x + 0.145, pd_high + 0.145)
box("m3", mv_gate - 0.145, pd_high - 0.145, pd_x + 0.145, pd_high + 0.145)


# =============================================================================
# Ports
# =============================================================================
sheet.label("m1", "vdd", well[0] + 0.5, sum(well[1::2]) / 2)
sheet.label("m3", "pd", pd_x, (pd_low + pd_high) / 2)
sheet.label("m2", "icas", res_x + RF_W / 2, icas_y)
sheet.label("m1", "vcas", res_x + RF_W / 2, middle)
sheet.label("m1", "vss", plate.left + 1.0, tie_y + TIE / 2)

sheet.write(OUT, PNG)
