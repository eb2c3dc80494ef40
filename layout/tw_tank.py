# -----------------------------------------------------------------------------
# layout/tw_tank.py  drawn tank placed from the kit's PCells
# -----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import Sheet, NTIE, TIE  # noqa: E402

# =============================================================================
# Device sizes (um)
# =============================================================================
RQ_W       = 1.0        # Rq_p, Rq_n
RQ_L       = 4.0
RLG_W      = 2.0        # Rlg_p, Rlg_n
RLG_L      = 1.66
SW_W       = 56.0       # Msw
SW_L       = 0.13
SW_NG      = 28
GROUPS     = 2

# =============================================================================
# Floorplan (um)
# =============================================================================
AXIS_GAP   = 1.0        # poly to poly across the axis
BAR_GAP    = 0.9        # keeps the SalBlocks of neighbouring bars 0.5 apart (Sal.b)
ROW_GAP    = 1.2        # Rlg body top to Rq body bottom
GROUP_GAP  = 0.8        # between the switch's two finger groups
WELL_ROOM  = 1.1        # switch active to the inner edge of its ntap ring
BANK_GAP   = 1.2        # ntap ring to the Rlg bodies
EDGE_ROOM  = 0.8        # outer bar to the inner edge of the ptap ring
TRACK      = 0.3
RAIL       = 2.0        # vdd and vss rails

# from klayout's command line: -rd out=GDS -rd png=PNG
OUT = globals().get("out", "build/layout/tw_tank.gds")
PNG = globals().get("png", "")

sheet = Sheet("tw_tank", "layout/tw_tank.py")
VIA, VIA_SPACE = 0.19, 0.22


# =============================================================================
# Drawing helpers
# =============================================================================
# The outn half is the mirror of the outp half about x = 0, so every shape of
# the two outputs is drawn by one call for both.

def both(layer, x1, y1, x2, y2):
    sheet.box(layer, x1, y1, x2, y2)
    sheet.box(layer, -x1, y1, -x2, y2)


def both_vias(x1, y1, x2, y2):
    for sign in (1, -1):
        left, right = sorted((sign * x1, sign * x2))
        sheet.vias("via1", left + 0.05, y1 + 0.055, right - 0.05, y2 - 0.055, VIA, VIA_SPACE)


def head(bar, top):
    """Metal1 of a resistor head: x1, y1, x2, y2 in the top cell."""
    x, y, width, length = bar
    y1 = y + length + 0.13 if top else y - 0.43
    return x + 0.02, y1, x + width - 0.02, y1 + 0.30


# =============================================================================
# Cells
# =============================================================================
if SW_NG % GROUPS:
    raise RuntimeError(f"tw_tank.py: {SW_NG} fingers do not split into {GROUPS} groups")

rq        = sheet.pcell("rppd", w=f"{RQ_W}u", l=f"{RQ_L}u")
rlg       = sheet.pcell("rppd", w=f"{RLG_W}u", l=f"{RLG_L}u")
sw_group  = sheet.pcell("pmos", w=f"{SW_W / GROUPS:.4f}u", l=f"{SW_L}u", ng=SW_NG // GROUPS)

FINGER = SW_W / SW_NG
PITCH  = 0.51           # strip pitch of the PCell at l = 0.13
STRIPS = SW_NG // GROUPS + 1
GROUP_H = (STRIPS - 1) * PITCH + 0.3


# =============================================================================
# Placement
# =============================================================================
# Bank switch on the axis, fingers across it, so bankp leaves every strip to
# the left and bankn to the right. The lower group is the upper one turned by
# 180 degrees with its nets exchanged, so each net has 15 strips.
well_low = RAIL - TIE + 0.8
switch_low = well_low + NTIE + WELL_ROOM
switch_high = switch_low + GROUP_H + GROUP_GAP
sheet.place(sw_group, -FINGER / 2, switch_low + GROUP_H, rotation=270)
sheet.place(sw_group, FINGER / 2, switch_high, rotation=90)

well_box = (-FINGER / 2 - 1.6, switch_low - WELL_ROOM,
            FINGER / 2 + 1.6, switch_high + GROUP_H + 0.6)
well = sheet.ring(*well_box, kind="ntap1")

# resistor rows: each bar is (x of its left edge, y of its body, w, l)
# Each resistor stays one bar, its pair side by side across the axis with a
# dummy outside each. Bars split across the axis would make outp and outn
# cross, which costs both outputs capacitance and a via stack.
rlg_y = well[3] + BANK_GAP
rq_y = rlg_y + RLG_L + ROW_GAP
rlg_p = (-AXIS_GAP / 2 - RLG_W, rlg_y, RLG_W, RLG_L)
rlg_dummy = (rlg_p[0] - BAR_GAP - RLG_W, rlg_y, RLG_W, RLG_L)
rq_p = (-AXIS_GAP / 2 - RQ_W, rq_y, RQ_W, RQ_L)
rq_dummy = (rq_p[0] - BAR_GAP - RQ_W, rq_y, RQ_W, RQ_L)
for cell, bar in ((rlg, rlg_p), (rlg, rlg_dummy), (rq, rq_p), (rq, rq_dummy)):
    sheet.place(cell, bar[0], bar[1])
    sheet.place(cell, -bar[0] - bar[2], bar[1])

# substrate ring round the whole tank, vss
edge = rlg_dummy[0] - 0.2 - EDGE_ROOM
rail_low = rq_y + RQ_L + 0.13
outer = sheet.ring(edge, 0.0, -edge, rail_low + RAIL + 0.3)


# =============================================================================
# Bank switch wiring
# =============================================================================
def strips(low, turned):
    """Strip centres of one group, from the group's first strip."""
    start = low + GROUP_H - 0.15 if turned else low + 0.15
    step = -PITCH if turned else PITCH
    return [start + index * step for index in range(STRIPS)]


def gates(low, turned):
    start = low + GROUP_H - 0.405 if turned else low + 0.405
    step = -PITCH if turned else PITCH
    return [start + index * step for index in range(STRIPS - 1)]


half = FINGER / 2
bus_x = (well_box[0] + 0.3, well_box[0] + 0.3 + TRACK)

# strips: even ones of the upper group and odd ones of the lower are bankp
for low, turned, first in ((switch_high, False, -1), (switch_low, True, 1)):
    for index, y in enumerate(strips(low, turned)):
        side = first if index % 2 == 0 else -first
        pad = (side * (half - 0.02), y - 0.105, side * (half - 0.72), y + 0.105)
        sheet.box("m1", *pad)
        sheet.vias("via1", min(pad[0], pad[2]) + 0.05, y - VIA / 2,
                   max(pad[0], pad[2]) - 0.05, y + VIA / 2, VIA, VIA_SPACE)
        bus = bus_x[0] if side < 0 else -bus_x[0]
        sheet.box("m2", bus, y - 0.13, side * (half - 0.72), y + 0.13)

# gate straps on both ends of the fingers, joined below the switch
all_gates = gates(switch_low, True) + gates(switch_high, False)
strap_low, strap_high = min(all_gates) - 0.2, max(all_gates) + 0.2
link = (switch_low - 0.6, switch_low - 0.3)
both("poly", half + 0.18, strap_low, half + 0.5, strap_high)
both("m1", half + 0.22, link[0], half + 0.48, strap_high)
for y in all_gates:
    both("cont", half + 0.26, y - 0.08, half + 0.42, y + 0.08)
sheet.box("m1", -half - 0.48, link[0], half + 0.48, link[1])
sheet.box("psd", -half - 0.7, switch_low - 0.3, half + 0.7, switch_high + GROUP_H + 0.3)

# bank buses up to the bottom heads of Rlg_p and Rlg_n
bank_head = head(rlg_p, top=False)
both("m2", bus_x[0], strips(switch_low, True)[-1] - 0.13, bus_x[1], bank_head[3])
both("m2", *bank_head)
both_vias(*bank_head)

# swb down from the gate link to the bottom edge
sheet.vias("via1", -0.15, link[0] + 0.055, 0.15, link[1] - 0.055, VIA, VIA_SPACE)
sheet.box("m2", -0.15, outer[1], 0.15, link[1])


# =============================================================================
# Resistor wiring
# =============================================================================
# outputs: Rq bottom head to Rlg top head, out to the edge on Metal2
junction = (head(rq_p, top=False)[0], head(rlg_p, top=True)[1],
            head(rq_p, top=False)[2], head(rq_p, top=False)[3])
both("m1", *junction)
both("m2", *junction)
both_vias(*junction)
middle = (junction[1] + junction[3]) / 2
both("m2", outer[0], middle - TRACK / 2, junction[2], middle + TRACK / 2)

# vdd rail over the Rq top heads, and down the axis to the switch's well ring
both("m2", edge, rail_low, 0.0, rail_low + RAIL)
both_vias(*head(rq_p, top=True))
sheet.box("m2", -0.2, well[3] - NTIE + 0.15, 0.2, rail_low)
sheet.vias("via1", -0.2, well[3] - NTIE + 0.2, 0.2, well[3] - 0.2, VIA, VIA_SPACE)

# dummies: both heads of each on the substrate ring
for bar in (rlg_dummy, rq_dummy):
    for top in (False, True):
        x1, y1, x2, y2 = head(bar, top)
        both("m1", edge, y1, x2, y2)

# vss rail along the bottom
sheet.box("m1", outer[0], outer[1], outer[2], outer[1] + RAIL)


# =============================================================================
# Ports
# =============================================================================
sheet.label("m2", "outp", outer[0] + 0.15, middle)
sheet.label("m2", "outn", outer[2] - 0.15, middle)
sheet.label("m2", "swb", 0.0, outer[1] + 0.15)
sheet.label("m2", "vdd", 0.0, rail_low + RAIL / 2)
sheet.label("m1", "vss", 0.0, outer[1] + RAIL / 2)

sheet.write(OUT, PNG)
