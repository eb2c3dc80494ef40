# -----------------------------------------------------------------------------
# layout/tw_biasgen.py  bias generator placed from the kit's PCells
# -----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import Sheet   # noqa: E402

# =============================================================================
# Device sizes (um)
# =============================================================================
MB_W,   MB_L   = 2.0, 0.26      # one Mb finger; nine in three strings
M3R_W,  M3R_L  = 4.0, 0.13      # M3 replica, two fingers
MC_W,   MC_L   = 1.5, 0.13      # icas copy
MEN_W,  MEN_L  = 4.0, 0.13      # reference switch, two fingers
MOFF_W, MOFF_L = 0.5, 0.13      # pull-down
RB_W,   RB_L   = 0.5, 19.0      # Rb_p, Rb_n and their dummies
CL_W,   CL_NG  = 24.0, 8        # gate clamps, each
RSB_L          = 1.85
RSC_L          = 2.35
CAP_W, CAP_L   = 38.0, 38.0     # Cdec

# =============================================================================
# Floorplan (um)
# =============================================================================
RING_X1, RING_X2 = 43.1, 54.2   # inside of the substrate tie ring
RING_Y1, RING_Y2 = 1.0, 43.2
PAD        = 2.4                # via stacks beside the plate
STACK_X    = 39.8               # 1.2 clear of the plate's Metal5
ROW_Y      = 6.4                # mirror row active
M3R_X      = 44.3
MB_PITCH   = 0.64               # neighbouring fingers share a diffusion strip
MC_X       = 52.0
RES_Y      = 2.2                # Rsb and Rsc, below the mirror row
RSB_X      = 48.8
RSC_X      = 52.2
MEN_X, MEN_Y = 46.0, 11.8
MOFF_X, MOFF_Y = 51.0, 12.5
RB_Y       = 18.0
RB_PITCH   = 1.5
RB_AXIS    = (RING_X1 + RING_X2) / 2
CL_Y       = 39.0               # clamp active, above the gate feeds
CL_GAP     = 0.6                # clamp to the axis
PITCH      = 0.51

VIA, VIA_SPACE = 0.19, 0.22
TAP        = 0.26               # Metal2 over a strip

# from klayout's command line: -rd out=GDS -rd png=PNG
OUT = globals().get("out", "build/layout/tw_biasgen.gds")
PNG = globals().get("png", "")

sheet = Sheet("tw_biasgen", "layout/tw_biasgen.py")
box = sheet.box


# =============================================================================
# Drawing helpers
# =============================================================================
def strip_tap(x, bottom, top, at_top, count=2):
    """Via1 column at one end of a source or drain strip; returns its Metal2 span."""
    span = count * VIA + (count - 1) * VIA_SPACE
    y0 = top - 0.07 - span if at_top else bottom + 0.07
    box("m1", x - 0.105, y0 - 0.05, x + 0.105, y0 + span + 0.05)
    for index in range(count):
        y = y0 + index * (VIA + VIA_SPACE)
        box("via1", x - VIA / 2, y, x + VIA / 2, y + VIA)
    return y0 - 0.05, y0 + span + 0.05


def via1(x, y):
    box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def m2_line(x, y1, y2, width=TAP):
    box("m2", x - width / 2, y1, x + width / 2, y2)


def gate_strap(gates, y, above):
    """Contacted poly joining gate fingers beyond their active; returns the Metal1 strap."""
    low, high = (y + 0.18, y + 0.50) if above else (y - 0.50, y - 0.18)
    box("poly", gates[0] - 0.15, low, gates[-1] + 0.15, high)
    for gate in gates:
        box("cont", gate - 0.08, low + 0.08, gate + 0.08, low + 0.24)
    return low + 0.02, high - 0.02


def strips_and_gates(cell, x):
    def centres(name):
        index = sheet.layers[name]
        return sorted({x + round((shape.dbbox().left + shape.dbbox().right) / 2, 4)
                       for shape in cell.shapes(index).each()})
    return centres("m1"), centres("poly")


# =============================================================================
# Cells
# =============================================================================
mb    = sheet.pcell("nmos", w=f"{MB_W}u", l=f"{MB_L}u", ng=1)
m3r   = sheet.pcell("nmos", w=f"{M3R_W}u", l=f"{M3R_L}u", ng=2)
mc    = sheet.pcell("nmos", w=f"{MC_W}u", l=f"{MC_L}u", ng=1)
moff  = sheet.pcell("nmos", w=f"{MOFF_W}u", l=f"{MOFF_L}u", ng=1)
men   = sheet.pcell("pmos", w=f"{MEN_W}u", l=f"{MEN_L}u", ng=2)
rb    = sheet.pcell("rppd", w=f"{RB_W}u", l=f"{RB_L}u")
clamp = sheet.pcell("nmos", w=f"{CL_W}u", l="0.13u", ng=CL_NG)
rsb   = sheet.pcell("rppd", w="1u", l=f"{RSB_L}u")
rsc   = sheet.pcell("rppd", w="1u", l=f"{RSC_L}u")
cap   = sheet.pcell("cmim", w=f"{CAP_W}u", l=f"{CAP_L}u")


# =============================================================================
# Placement
# =============================================================================
plate = sheet.place(cap, 0.0, 0.0)
sheet.ring(RING_X1, RING_Y1, RING_X2, RING_Y2)

# mirror row: the replica's right strip is Mb's first, and the nine Mb
# fingers follow in one diffusion, strings 1 and 3 left to right and string 2
# right to left, so they share x and sb at the string ends
sheet.place(m3r, M3R_X, ROW_Y)
mb_x = M3R_X + 1.02
for finger in range(9):
    sheet.place(mb, mb_x + finger * MB_PITCH, ROW_Y)
sheet.place(mc, MC_X, ROW_Y)

m3r_strips, m3r_gates = strips_and_gates(m3r, M3R_X)
mb_gates = [mb_x + 0.47 + finger * MB_PITCH for finger in range(9)]
mb_strips = [mb_x + 0.15 + strip * MB_PITCH for strip in range(10)]
mc_strips, mc_gates = strips_and_gates(mc, MC_X)
row_top = ROW_Y + MB_W

sheet.place(rsb, RSB_X, RES_Y)
sheet.place(rsc, RSC_X, RES_Y)

# reference switch in its own well, pull-down beside it
men_strips, men_gates = strips_and_gates(men, MEN_X)
sheet.place(men, MEN_X, MEN_Y)
well = sheet.ring(MEN_X - 0.8, MEN_Y - 1.0, MEN_X + 1.32 + 0.8, MEN_Y + MEN_W / 2 + 0.8,
                  kind="ntap1")
moff_strips, moff_gates = strips_and_gates(moff, MOFF_X)
sheet.place(moff, MOFF_X, MOFF_Y)

# gate feeds: dummy, Rb_p, Rb_n, dummy, mirrored about the ring's axis
rb_x = [RB_AXIS + (index - 1.5) * RB_PITCH - RB_W / 2 for index in range(4)]
for x in rb_x:
    sheet.place(rb, x, RB_Y)

# gate clamps above the feeds, mirrored about the axis
cl_finger = CL_W / CL_NG
cl_width = CL_NG * PITCH + 0.3
cl_x = [RB_AXIS - CL_GAP - cl_width, RB_AXIS + CL_GAP]
for x in cl_x:
    sheet.place(clamp, x, CL_Y)


# =============================================================================
# Mirror routing
# =============================================================================
# bias: Mb and Mc gates on one strap below the row, joined to the replica's drain
strap = gate_strap(mb_gates + mc_gates, ROW_Y, above=False)
trunk_x = 43.75
box("m1", trunk_x - 0.25, strap[0], mc_gates[-1] + 0.08, strap[1])
box("m1", trunk_x - 0.25, strap[0] - 0.12, trunk_x + 0.2, strap[1] + 0.12)
via1(trunk_x, (strap[0] + strap[1]) / 2)
drain = m3r_strips[1]
box("m1", drain - 0.08, strap[0], drain + 0.08, ROW_Y + 0.1)

# vcas: replica gates on a strap above the row, out to the right side
vcas = gate_strap(m3r_gates, row_top, above=True)
vcas_end = RING_X2 - 0.5
box("m1", m3r_gates[0] - 0.08, vcas[0], vcas_end, vcas[1])

# x: replica sources and the middle string end on Metal2 above the row
x_track = (row_top + 0.9, row_top + 1.2)
for x in (m3r_strips[0], mb_strips[0], mb_strips[6]):
    low, high = strip_tap(x, ROW_Y, row_top, at_top=True)
    m2_line(x, low, x_track[1])
box("m2", m3r_strips[0] - TAP / 2, x_track[0], mb_strips[6] + TAP / 2, x_track[1])

# sb: string ends down to Rsb on Metal2
rsb_top = RES_Y + RSB_L + 0.28
sb_track = (ROW_Y - 1.4, ROW_Y - 1.1)
for x in (mb_strips[3], mb_strips[9]):
    low, high = strip_tap(x, ROW_Y, row_top, at_top=False)
    m2_line(x, sb_track[0], high)
box("m2", mb_strips[3] - TAP / 2, sb_track[0], mb_strips[9] + TAP / 2, sb_track[1])
rsb_x = RSB_X + 0.5
via1(rsb_x, rsb_top)
m2_line(rsb_x, rsb_top - 0.15, sb_track[1])

# sc: the copy's source down to Rsc, icas up from its drain
rsc_top = RES_Y + RSC_L + 0.28
low, high = strip_tap(mc_strips[1], ROW_Y, ROW_Y + MC_W, at_top=False)
via1(mc_strips[1], rsc_top)
m2_line(mc_strips[1], rsc_top - 0.15, high)
low, high = strip_tap(mc_strips[0], ROW_Y, ROW_Y + MC_W, at_top=True)
icas_top = MEN_Y - 1.6
m2_line(mc_strips[0], low, icas_top)

# Rsb and Rsc bottoms onto the ring
for x in (RSB_X, RSC_X):
    box("m1", x + 0.02, RING_Y1 - 0.1, x + 0.98, RES_Y - 0.13)


# =============================================================================
# Reference switch and pull-down
# =============================================================================
# pd: both gate straps below their devices, joined on Metal2
pd = gate_strap(men_gates, MEN_Y, above=False)
box("m1", men_gates[0] - 0.08, pd[0], men_gates[-1] + 0.08, pd[1])
pd_y = (pd[0] + pd[1]) / 2
via1(men_strips[1], pd_y)
off = gate_strap(moff_gates, MOFF_Y, above=False)
box("m1", moff_gates[0] - 0.2, off[0] - 0.02, moff_gates[0] + 0.2, off[1])
via1(moff_gates[0], (off[0] + off[1]) / 2)
box("m2", men_strips[1] - 0.2, pd_y - 0.2, moff_gates[0] + 0.13, pd_y + 0.2)
m2_line(moff_gates[0], pd_y - 0.2, off[1] + 0.03)

# iref: the switch's outer strips joined on Metal3; bias from its middle strip
men_top = MEN_Y + MEN_W / 2
for x in (men_strips[0], men_strips[2]):
    low, high = strip_tap(x, MEN_Y, men_top, at_top=True)
    m2_line(x, low, high)
    box("via2", x - VIA / 2, high - 0.05 - VIA, x + VIA / 2, high - 0.05)
iref_y = (high - 0.05 - VIA - 0.1, high)
box("m3", men_strips[0] - 0.5, iref_y[0], men_strips[2] + 0.15, iref_y[1])

bias_track = (15.0, 15.4)
low, high = strip_tap(men_strips[1], MEN_Y, men_top, at_top=True)
m2_line(men_strips[1], low, bias_track[1])
low, high = strip_tap(moff_strips[0], MOFF_Y, MOFF_Y + MOFF_W, at_top=True, count=1)
m2_line(moff_strips[0], low, bias_track[1])
box("m2", trunk_x - 0.2, bias_track[0], moff_strips[0] + TAP / 2, bias_track[1])
box("m2", trunk_x - 0.2, strap[0] - 0.12, trunk_x + 0.2, bias_track[1])

# pull-down source to the ring
box("m1", moff_strips[1] - 0.08, MOFF_Y + 0.1, RING_X2 + 0.1, MOFF_Y + 0.4)


# =============================================================================
# Gate feeds
# =============================================================================
rb_bottom = (RB_Y - 0.43, RB_Y - 0.13)
rb_top = (RB_Y + RB_L + 0.13, RB_Y + RB_L + 0.43)

# bias onto both feeds' lower ends from the axis
box("m1", rb_x[1] + 0.02, rb_bottom[0], rb_x[2] + RB_W - 0.02, rb_bottom[1])
via1(RB_AXIS, sum(rb_bottom) / 2)
m2_line(RB_AXIS, bias_track[0], rb_bottom[1] + 0.03, width=0.3)

# gp and gn leave the top edge alike, straight up on Metal2 past their clamps
port_top = RING_Y2 + 1.0
for x in (rb_x[1], rb_x[2]):
    via1(x + RB_W / 2, sum(rb_top) / 2)
    m2_line(x + RB_W / 2, rb_top[0] - 0.03, port_top, width=0.3)


# =============================================================================
# Gate clamps
# =============================================================================
# sources up to the ring, drains onto gp and gn on Metal2, gates on pd
drain_y = CL_Y + 0.07
clamp_strap = (CL_Y - 0.48, CL_Y - 0.20)
all_gates = []
for x0, feed in zip(cl_x, (rb_x[1], rb_x[2])):
    strips = [x0 + 0.15 + index * PITCH for index in range(CL_NG + 1)]
    all_gates += [x0 + 0.405 + index * PITCH for index in range(CL_NG)]
    for x in strips[0::2]:
        box("m1", x - 0.08, CL_Y + 0.5, x + 0.08, RING_Y2 + 0.1)
    for x in strips[1::2]:
        strip_tap(x, CL_Y, CL_Y + cl_finger, at_top=False)
    feed_x = feed + RB_W / 2
    box("m2", min(strips[1], feed_x) - 0.15, drain_y - 0.05,
        max(strips[-2], feed_x) + 0.15, drain_y + 0.65)

# one contacted poly strap under both clamps, pd down the axis on Metal3
box("poly", all_gates[0] - 0.15, clamp_strap[0] - 0.02, all_gates[-1] + 0.15, clamp_strap[1] + 0.02)
for gate in all_gates:
    box("cont", gate - 0.08, clamp_strap[0] + 0.06, gate + 0.08, clamp_strap[0] + 0.22)
box("m1", all_gates[0] - 0.13, clamp_strap[0], all_gates[-1] + 0.13, clamp_strap[1])
clamp_pd = sum(clamp_strap) / 2
for y in (clamp_pd, pd_y):
    box("via2", RB_AXIS - VIA / 2, y - VIA / 2, RB_AXIS + VIA / 2, y + VIA / 2)
    box("m2", RB_AXIS - 0.3, y - 0.145, RB_AXIS + 0.3, y + 0.145)
via1(RB_AXIS, clamp_pd)
box("m3", RB_AXIS - 0.15, pd_y - 0.145, RB_AXIS + 0.15, clamp_pd + 0.145)

# dummies: both ends on the ring
for x, edge in ((rb_x[0], RING_X1 - 0.1), (rb_x[3], RING_X2 + 0.1)):
    for low, high in (rb_bottom, rb_top):
        box("m1", edge, low, x + RB_W / 2, high)
        box("m1", x + 0.02, low, x + RB_W - 0.02, high)


# =============================================================================
# Decoupling capacitor
# =============================================================================
# top plate: bias up a stack beside the plate, TopMetal1 across onto it
bias_y = (strap[0] + strap[1]) / 2
stack_bias = (STACK_X, bias_y - PAD / 2, STACK_X + PAD, bias_y + PAD / 2)
sheet.stack(*stack_bias, "m2", "tm1")
box("m2", STACK_X + PAD - 0.5, bias_y - 0.25, trunk_x, bias_y + 0.25)
box("tm1", plate.right - 4.0, stack_bias[1], stack_bias[2], stack_bias[3])

# bottom plate: Metal5 tab to a stack down onto the ring
stack_vss = (STACK_X, RING_Y1 - 0.6, STACK_X + PAD, RING_Y1 + PAD - 0.6)
box("m5", plate.right - 1.0, stack_vss[1], stack_vss[2], stack_vss[3])
sheet.stack(*stack_vss, "m1", "m5")
box("m1", stack_vss[2] - 0.5, stack_vss[1], RING_X1, stack_vss[3])


# =============================================================================
# Ports
# =============================================================================
sheet.label("m2", "gp", rb_x[1] + RB_W / 2, port_top - 0.3)
sheet.label("m2", "gn", rb_x[2] + RB_W / 2, port_top - 0.3)
sheet.label("m3", "iref", men_strips[0] - 0.3, sum(iref_y) / 2)
sheet.label("m2", "pd", (men_strips[1] + moff_gates[0]) / 2, pd_y)
sheet.label("m2", "icas", mc_strips[0], icas_top - 0.3)
sheet.label("m1", "vcas", vcas_end - 0.3, sum(vcas) / 2)
sheet.label("m1", "vdd", well[0] + 0.5, sum(well[1::2]) / 2)
sheet.label("m1", "vss", RING_X1 - 0.3, 20.0)

sheet.write(OUT, PNG)
