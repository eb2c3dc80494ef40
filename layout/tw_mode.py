# -----------------------------------------------------------------------------
# layout/tw_mode.py  enable and gain-range decode from the kit's PCells
# -----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blocks import Sheet  # noqa: E402

# from klayout's command line: -rd out=GDS -rd png=PNG
OUT = globals().get("out", "build/layout/tw_mode.gds")
PNG = globals().get("png", "")

# =============================================================================
# Floorplan (um)
# =============================================================================
# Three columns, each a PMOS over an NMOS with their gate fingers in line: the
# inverter (en to pd), the NAND (en, hg to hgb) and the driver (hgb to swb).
# N actives end at y = 0 and P actives start at y = CHANNEL; the channel
# between holds the gate contacts and the en and hg tracks.
CHANNEL    = 1.2
UPPER      = 0.84       # track centres
LOWER      = 0.36
COLUMN_GAP = 0.6
EDGE       = 0.5        # outermost device to the block's side
TIE_GAP    = 0.4        # device active to tie active
PTIE       = 0.6
NTIE       = 1.0        # ntap1, NBL.a

STRIP      = (0.07, 0.23)       # first source/drain strip of a PCell
FINGER     = (0.34, 0.47)       # first gate finger
PITCH      = 0.51
VIA        = 0.19
M2         = 0.24               # Metal2 width

# The NAND's four fingers share one active in each row, gates en hg hg en:
# PMOS vdd hgb vdd hgb vdd, NMOS vss nand hgb nand vss.
COLUMNS = {
    #              PMOS w, ng    NMOS w, ng
    "inverter":   ((1.0, 1),    (0.5, 1)),
    "nand":       ((8.0, 4),    (8.0, 4)),
    "driver":     ((16.0, 8),   (8.0, 8)),
}

sheet = Sheet("tw_mode", "layout/tw_mode.py")
box = sheet.box


# =============================================================================
# Devices
# =============================================================================
x = 0.0
origin, height = {}, {}
for name, ((p_width, p_fingers), (n_width, n_fingers)) in COLUMNS.items():
    pmos = sheet.pcell("pmos", w=f"{p_width}u", l="0.13u", ng=p_fingers)
    nmos = sheet.pcell("nmos", w=f"{n_width}u", l="0.13u", ng=n_fingers)
    p_finger, n_finger = p_width / p_fingers, n_width / n_fingers
    sheet.place(pmos, x, CHANNEL)
    sheet.place(nmos, x, -n_finger)
    origin[name], height[name] = x, (p_finger, n_finger)
    x += STRIP[1] + 0.07 + max(p_fingers, n_fingers) * PITCH + COLUMN_GAP

left = -EDGE
right = x - COLUMN_GAP + EDGE
p_top = CHANNEL + max(p for p, n in height.values())
n_bottom = -max(n for p, n in height.values())


def strip(name, index):
    """Centre x of a column's source/drain strip."""
    return origin[name] + (STRIP[0] + STRIP[1]) / 2 + index * PITCH


def finger(name, index):
    return origin[name] + (FINGER[0] + FINGER[1]) / 2 + index * PITCH


# =============================================================================
# Rails and ties
# =============================================================================
ntap_bottom = p_top + TIE_GAP
ptap_top = n_bottom - TIE_GAP
bottom = ptap_top - PTIE
sheet.place(sheet.pcell("ntap1", w=f"{right - left:.3f}u", l=f"{NTIE}u"), left, ntap_bottom)
sheet.place(sheet.pcell("ptap1", w=f"{right - left:.3f}u", l=f"{PTIE}u"), left, bottom)
box("m1", left, ntap_bottom + 0.03, right, ntap_bottom + NTIE - 0.03)
box("m1", left, bottom + 0.17, right, ptap_top - 0.17)

# one NWell over the P row and its tie, 0.89 um clear of the N row
box("nwell", left - 0.24, CHANNEL - 0.31, right + 0.24, ntap_bottom + NTIE + 0.24)

# one pSD over the P row, because the PCells' own pSD leave gaps under pSD.b
box("psd", -0.18, CHANNEL - 0.3, right - EDGE + 0.18, p_top + 0.3)

# sources up to vdd and down to vss, the NAND's stack from its ends only
for name, ((_, p_fingers), (_, n_fingers)) in COLUMNS.items():
    for index in range(0, p_fingers + 1, 2):
        x = strip(name, index)
        box("m1", x - 0.08, CHANNEL, x + 0.08, ntap_bottom + 0.5)
    for index in range(0, n_fingers + 1, 2 if name != "nand" else n_fingers):
        x = strip(name, index)
        box("m1", x - 0.08, ptap_top - 0.3, x + 0.08, 0.0)

# the NAND's two stack nodes joined below its NMOS, under the hgb strip's end
link = -height["nand"][1] - 0.2
box("m1", strip("nand", 1) - 0.08, link - 0.16, strip("nand", 3) + 0.08, link)
for index in (1, 3):
    box("m1", strip("nand", index) - 0.08, link - 0.16, strip("nand", index) + 0.08, 0.0)


# =============================================================================
# Gates
# =============================================================================
# The nmos PCell draws no gate contact, so every finger's poly is carried
# across the channel and contacted on a track there.

def contact(x, y):
    """Poly contact centred at (x, y), with its poly and Metal1 pads."""
    box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def via1(x, y):
    box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("m2", x - M2 / 2, y - 0.145, x + M2 / 2, y + 0.145)


for name, ((_, p_fingers), (_, n_fingers)) in COLUMNS.items():
    for index in range(min(p_fingers, n_fingers)):
        x = finger(name, index)
        box("poly", x - 0.065, 0.18, x + 0.065, CHANNEL - 0.18)

# en on the upper track, hg on the lower, both from the left side
for name, index, y in (("inverter", 0, UPPER), ("nand", 0, UPPER), ("nand", 3, UPPER),
                       ("nand", 1, LOWER), ("nand", 2, LOWER)):
    contact(finger(name, index), y)
box("m1", left, UPPER - 0.13, finger("nand", 3) + 0.13, UPPER + 0.13)
box("m1", left, LOWER - 0.13, finger("nand", 2) + 0.13, LOWER + 0.13)

# driver fingers joined on a strap, contacted left of the first finger so
# that the pad clears the swb drops
driver = origin["driver"]
box("poly", driver, UPPER - 0.15, finger("driver", 7) + 0.065, UPPER + 0.15)
contact(driver + 0.15, UPPER)
box("m1", driver - 0.55, UPPER - 0.13, driver + 0.28, UPPER + 0.13)


# =============================================================================
# Outputs
# =============================================================================
# Drains drop through the channel on Metal2, over the gate tracks.

def drain(name, index, top):
    """Via1 at a drain strip's channel end; returns its x and y."""
    x = strip(name, index)
    y = CHANNEL + 0.145 if top else -0.145
    via1(x, y)
    return x, y


def metal2(x1, y1, x2, y2):
    half = M2 / 2
    box("m2", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# pd, down to the bottom side over the vss rail
x_pd, y_pd = drain("inverter", 1, True)
drain("inverter", 1, False)
metal2(x_pd, y_pd, x_pd, bottom + M2 / 2)

# hgb, from the NAND's drains to the driver's gate pad
x_gate = driver - 0.35
for index, top in ((1, True), (3, True), (2, False)):
    x, y = drain("nand", index, top)
    metal2(x, y, x, UPPER)
metal2(strip("nand", 1), UPPER, x_gate, UPPER)
via1(x_gate, UPPER)

# swb, joined on the lower track and out to the right side toward the tank
for index in (1, 3, 5, 7):
    x, y = drain("driver", index, True)
    drain("driver", index, False)
    metal2(x, y, x, -0.145)
metal2(strip("driver", 1), LOWER, right - M2 / 2, LOWER)


# =============================================================================
# Ports
# =============================================================================
sheet.label("m1", "en", left + 0.1, UPPER)
sheet.label("m1", "hg", left + 0.1, LOWER)
sheet.label("m2", "swb", right - 0.1, LOWER)
sheet.label("m2", "pd", x_pd, bottom + 0.1)
sheet.label("m1", "vdd", left + 0.3, ntap_bottom + NTIE / 2)
sheet.label("m1", "vss", left + 0.3, bottom + PTIE / 2)

sheet.write(OUT, PNG)
