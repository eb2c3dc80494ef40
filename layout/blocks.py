# -----------------------------------------------------------------------------
# layout/blocks.py  drawing helpers shared by the block scripts
# -----------------------------------------------------------------------------

import struct
import zlib

import pya

# =============================================================================
# Layers
# =============================================================================
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m1.text": (8, 25), "m2.text": (10, 25), "m3.text": (30, 25),
    "m4.text": (50, 25), "m5.text": (67, 25), "tm1.text": (126, 25),
}

METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]

# cut above each metal: layer, size, space, enclosure by the metals
CUTS = {
    "m1": ("via1",    0.19, 0.22, 0.05),
    "m2": ("via2",    0.19, 0.22, 0.05),
    "m3": ("via3",    0.19, 0.22, 0.05),
    "m4": ("via4",    0.19, 0.22, 0.05),
    "m5": ("topvia1", 0.42, 0.42, 0.42),
}

# wider cut space in an array of more than three rows and three columns (V1.b1 to V4.b1)
ARRAY_SPACE = {"via1": 0.29, "via2": 0.29, "via3": 0.29, "via4": 0.29}
ARRAY_LIMIT = 3

TIE = 0.6           # tie active width in a ring
NTIE = 1.0          # ntap1 width, NBL.a
NWELL = 0.24        # NWell beyond an ntap1


# =============================================================================
# Sheet
# =============================================================================
def cut_grid(x1, y1, x2, y2, size, space):
    """Lower-left corners of square cuts centred in a box, as many as fit."""
    pitch = size + space
    columns = max(1, int((x2 - x1 + space) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 + space) / pitch + 1e-6))
    x0 = (x1 + x2 - columns * pitch + space) / 2
    y0 = (y1 + y2 - rows * pitch + space) / 2
    return [(x0 + column * pitch, y0 + row * pitch)
            for column in range(columns) for row in range(rows)]


class Sheet:
    """One top cell drawn from the kit's PCells, in um."""

    def __init__(self, name, script):
        self.name, self.script = name, script
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    # shapes
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[f"{layer}.text"]).insert(pya.DText(text, x, y))

    def vias(self, cut, x1, y1, x2, y2, size, space):
        """Array of square cuts centred in a box, as many as fit."""
        for x, y in cut_grid(x1, y1, x2, y2, size, space):
            self.box(cut, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, bottom, top):
        """Metal pads over a box on every level from bottom to top, with cut arrays."""
        metals = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in metals:
            self.box(metal, x1, y1, x2, y2)
        for metal in metals[:-1]:
            cut, size, space, inset = CUTS[metal]
            fit = [int((span - 2 * inset + space) / (size + space) + 1e-6)
                   for span in (x2 - x1, y2 - y1)]
            if min(fit) > ARRAY_LIMIT and cut in ARRAY_SPACE:
                space = ARRAY_SPACE[cut]
            self.vias(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space)

    # devices
    def pcell(self, name, **parameters):
        cell = self.layout.create_cell(name, "SG13_dev",
                                       {key: str(value) for key, value in parameters.items()})
        if cell is None:
            raise RuntimeError(f"{self.script}: PCell {name} not found (is KLAYOUT_PATH set?)")
        return cell

    def place(self, cell, x, y, rotation=0, mirror=False):
        """Instance with its origin at (x, y), rotated by a multiple of 90 degrees."""
        trans = pya.DTrans(rotation // 90, mirror, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def ring(self, x1, y1, x2, y2, kind="ptap1"):
        """Tie ring just outside a box, its Metal1 a closed loop; returns the outer box."""
        width = NTIE if kind == "ntap1" else TIE
        outer = (x1 - width, y1 - width, x2 + width, y2 + width)
        span = outer[2] - outer[0]
        for y in (outer[1], y2):
            self.place(self.pcell(kind, w=f"{span:.3f}u", l=f"{width}u"), outer[0], y)
        post = self.pcell(kind, w=f"{width}u", l=f"{y2 - y1:.3f}u")
        for x in (outer[0], x2):
            self.place(post, x, y1)

        # Metal1 over the whole frame, so the strips' own Metal1 leaves no notch
        self.box("m1", outer[0], outer[1], outer[2], y1)
        self.box("m1", outer[0], y2, outer[2], outer[3])
        self.box("m1", outer[0], y1, x1, y2)
        self.box("m1", x2, y1, outer[2], y2)
        if kind == "ntap1":
            # one well under the ring and everything inside it
            self.box("nwell", outer[0] - NWELL, outer[1] - NWELL, outer[2] + NWELL, outer[3] + NWELL)
        return outer

    # output
    def write(self, out, png=""):
        self.layout.write(out)
        box = self.top.dbbox()
        print(f"{self.script}: wrote {out}, {box.width():.2f} x {box.height():.2f} um")
        if png:
            picture(out, png, self.script)


def picture(gds, png, script, width=900, height=640):
    """Headless picture of a layout with its generator named in a text chunk."""
    view = pya.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)

    data = open(png, "rb").read()
    text = f"Comment\0generated by {script} from the kit's PCells; do not edit".encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xffffffff)
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    open(png, "wb").write(data[:header_end] + chunk + data[header_end:])
    print(f"{script}: wrote {png}")
