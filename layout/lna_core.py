# ----------------------------------------------------------------------------
# lna_core.py  drawn core of the amplifier, coils excluded
# ----------------------------------------------------------------------------
# Run under KLayout with the kit's macros, so that the SG13_dev PCells exist:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r layout/lna_core.py -rd output=build/gds/lna_core.gds
# With -rd block=NAME only that block is drawn, into a cell of its own name.
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------- layers
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
UM = 1000


def nm(value):
    return int(round(value * UM))


# ---------------------------------------------------------------- primitives
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise SystemExit("layout: the SG13_dev PCell library is not loaded (run under klayout with KLAYOUT_PATH)")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYER.items()}

    def layer(self, name, purpose=0):
        if purpose == 0:
            return self.index[name]
        return self.layout.layer(LAYER[name][0], purpose)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        cell.shapes(self.layer(layer)).insert(shape)
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def label(self, layer, text, x, y):
        purpose = 25
        self.top.shapes(self.layer(layer, purpose)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"layout: PCell {name} {params} was not produced")
        trans = db.Trans(rotation, mirror, nm(x), nm(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, trans, layer):
        boxes = []
        iterator = cell.begin_shapes_rec(self.layer(layer))
        while not iterator.at_end():
            box = iterator.shape().bbox().transformed(iterator.trans()).transformed(trans)
            boxes.append((box.left / UM, box.bottom / UM, box.right / UM, box.top / UM))
            iterator.next()
        return sorted(set(boxes))

# cut: size, space, enclosure below, enclosure above
CUT = {
    "Via1": (0.19, 0.22, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
PAD = {"Metal1": 0.30, "Metal2": 0.40, "Metal3": 0.40, "Metal4": 0.40, "Metal5": 0.40,
       "TopMetal1": 1.90, "TopMetal2": 2.00}


def _array(drawing, layer, x, y, size, space, columns, rows):
    pitch = size + space
    x0 = x - (columns * pitch - space) / 2
    y0 = y - (rows * pitch - space) / 2
    for i in range(columns):
        for j in range(rows):
            drawing.box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return (columns * pitch - space) / 2, (rows * pitch - space) / 2


def via(drawing, x, y, bottom, top, columns=1, rows=1):
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high):
        cut = CUTS[level]
        size, space, below, above = CUT[cut]
        hx, hy = _array(drawing, cut, x, y, size, space, columns, rows)
        for metal, enclosure in ((METALS[level], below), (METALS[level + 1], above)):
            px = max(hx + enclosure, PAD[metal] / 2)
            py = max(hy + enclosure, PAD[metal] / 2)
            drawing.box(metal, x - px, y - py, x + px, y + py)


def contacts(drawing, x1, y1, x2, y2):
    # Cont array inside a box, at least 0.07 in from its edges
    size, space = 0.16, 0.18
    columns = max(1, int((x2 - x1 - 0.14 + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 0.14 + space) // (size + space)))
    _array(drawing, "Cont", (x1 + x2) / 2, (y1 + y2) / 2, size, space, columns, rows)


def mos(drawing, kind, w, l, ng, x, y, strap=2.0):
    # Places the kit's PCell with its Activ corner at (x, y) and returns the terminals:
    # gate on a Metal1 bar just above the fingers, sources on a Metal1 bar just below,
    # drains on a Metal2 strap across the fingers at mid-height. Bulk ties are the caller's.
    params = {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}
    cell, trans = drawing.pcell(kind, params, x, y)
    polys = [b for b in drawing.shapes_of(cell, trans, "GatPoly")]
    strips = [b for b in drawing.shapes_of(cell, trans, "Metal1") if b[3] - b[1] > 0.3]
    strips = sorted(set(strips))
    finger = w / ng
    top = y + finger

    # gate bar over the finger ends
    gx1 = min(p[0] for p in polys) - 0.1
    gx2 = max(p[2] for p in polys) + 0.1
    drawing.box("GatPoly", gx1, top + 0.10, gx2, top + 0.48)
    for p in polys:
        count = max(1, int((p[2] - p[0] - 0.14 + 0.18) // 0.34))
        _array(drawing, "Cont", (p[0] + p[2]) / 2, top + 0.32, 0.16, 0.18, count, 1)
    middle = (gx1 + gx2) / 2
    half = max((gx2 - gx1) / 2, 0.2)
    gate = drawing.box("Metal1", middle - half, top + 0.19, middle + half, top + 0.45)

    # sources down to a Metal1 bar
    sources = strips[0::2]
    for s in sources:
        drawing.box("Metal1", s[0], y - 0.55, s[2], y)
    sx1, sx2 = sources[0][0], sources[-1][2]
    if sx2 - sx1 < 0.4:
        sx1, sx2 = (sx1 + sx2) / 2 - 0.2, (sx1 + sx2) / 2 + 0.2
    source = drawing.box("Metal1", sx1, y - 0.85, sx2, y - 0.55)

    # drains up to a Metal2 strap across the device
    height = min(max(finger - 0.2, 0.29), strap)
    rows = max(1, int((height - 0.10 + 0.22) // 0.41))
    middle = y + finger / 2
    drains = strips[1::2]
    for d in drains:
        cx = (d[0] + d[2]) / 2
        drawing.box("Metal1", cx - 0.105, middle - height / 2, cx + 0.105, middle + height / 2)
        _array(drawing, "Via1", cx, middle, 0.19, 0.22, 1, rows)
    dx1 = (drains[0][0] + drains[0][2]) / 2 - 0.105
    dx2 = (drains[-1][0] + drains[-1][2]) / 2 + 0.105
    drain = drawing.box("Metal2", dx1, middle - height / 2, dx2, middle + height / 2)

    bbox = cell.bbox().transformed(trans)
    outline = (bbox.left / UM, min(bbox.bottom / UM, y - 0.85), bbox.right / UM, max(bbox.top / UM, top + 0.48))
    return {"gate": gate, "source": source, "drain": drain, "box": outline,
            "sources": sources, "drains": drains}


def tie(drawing, x1, y1, x2, y2):
    # substrate tie: p+ Activ with contacts and Metal1
    drawing.box("Activ", x1, y1, x2, y2)
    drawing.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(drawing, x1, y1, x2, y2)
    return drawing.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


def well_tie(drawing, x1, y1, x2, y2):
    # n+ Activ in NWell with contacts and Metal1
    drawing.box("Activ", x1, y1, x2, y2)
    drawing.box("NWell", x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)
    contacts(drawing, x1, y1, x2, y2)
    return drawing.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


# ---------------------------------------------------------------- blocks
def draw_reference(drawing, x, y):
    raise NotImplementedError("bias_ref is not drawn yet")


def draw_gate_bias(drawing, x, y):
    width, height = 22.4, 11.2

    def rect(layer, x1, y1, x2, y2):
        return drawing.box(layer, x + x1, y + y1, x + x2, y + y2)

    def stack(cx, cy, bottom, top):
        via(drawing, x + cx, y + cy, bottom, top)

    # filter resistor along the south edge, gb end east
    drawing.pcell("rppd", {"w": "1u", "l": "19u"}, x + 20.7, y + 1.2, rotation=1)

    # enable inverter, cascode switch and filter discharge, then kicker, diode and level shifter
    devices = {
        "MD":  mos(drawing, "nmos", 1,   0.13, 1, x + 2.0,  y + 3.6),
        "MV2": mos(drawing, "nmos", 1,   0.13, 1, x + 3.4,  y + 3.6),
        "MI1": mos(drawing, "nmos", 0.5, 0.13, 1, x + 4.8,  y + 3.6),
        "MI2": mos(drawing, "pmos", 1,   0.13, 1, x + 6.6,  y + 3.6),
        "MV1": mos(drawing, "pmos", 4,   0.13, 1, x + 8.0,  y + 3.6),
        "MK":  mos(drawing, "pmos", 1,   1,    1, x + 9.6,  y + 3.6),
        "MT":  mos(drawing, "nmos", 1.5, 0.13, 1, x + 12.8, y + 4.2),
        "MS":  mos(drawing, "pmos", 40,  0.13, 8, x + 15.4, y + 4.3),
    }

    # wells and ties
    tie(drawing, x + 1.05, y + 3.0, x + 1.45, y + 5.5)
    tie(drawing, x + 12.0, y + 4.2, x + 12.3, y + 5.7)
    rect("NWell", 6.1, 3.29, 11.6, 7.91)
    # MI2 and MV1 implants are 0.23 apart, under the pSD space of 0.31, so they are bridged
    rect("pSD", 7.5, 3.3, 7.9, 4.9)
    well_tie(drawing, x + 9.6, y + 6.0, x + 11.2, y + 6.4)
    rect("NWell", 14.1, 3.99, 20.09, 9.61)
    well_tie(drawing, x + 14.41, y + 4.3, x + 14.81, y + 9.3)

    # vss
    rect("Metal1", 1.07, 2.75, 5.15, 3.05)
    rect("Metal1", 1.07, 2.75, 1.43, 9.0)
    rect("Metal1", 12.02, 3.35, 13.15, 3.65)
    rect("Metal1", 12.02, 3.35, 12.28, 9.0)
    rect("Metal2", 1.05, 8.6, 12.35, 9.0)
    stack(1.25, 8.8, "Metal1", "Metal3")
    stack(12.15, 8.8, "Metal1", "Metal2")
    vss = rect("Metal3", 1.05, 8.6, 1.45, height)

    # vdd
    rect("Metal1", 6.55, 2.75, 9.26, 3.05)
    rect("Metal1", 9.02, 2.75, 9.26, 6.38)
    rect("Metal1", 9.02, 6.02, 9.7, 6.38)
    stack(10.6, 6.2, "Metal1", "Metal3")
    vdd = rect("Metal3", 10.4, 6.0, 10.8, height)

    # en
    rect("Metal1", 5.005, 4.55, 5.405, 5.2)
    stack(5.2, 5.05, "Metal1", "Metal3")
    stack(7.0, 4.94, "Metal1", "Metal3")
    rect("Metal3", 5.0, 4.85, 7.2, 5.14)
    en = rect("Metal3", 5.8, 4.85, 6.2, height)

    # enb
    for name in ("MD", "MV2"):
        gate = devices[name]["gate"]
        rect("Metal1", gate[0] - x, gate[3] - y, gate[2] - x, 5.76)
    rect("Metal1", 2.205, 5.5, 6.35, 5.76)
    stack(6.2, 5.63, "Metal1", "Metal2")
    rect("Metal2", 5.355, 3.7, 7.365, 4.0)
    rect("Metal2", 6.0, 3.7, 6.4, 8.14)
    rect("Metal2", 6.0, 7.74, 8.6, 8.14)
    stack(8.4, 7.94, "Metal1", "Metal2")

    # vcas
    rect("Metal2", 3.955, 0.3, 4.165, 4.5)
    rect("Metal2", 8.555, 0.3, 8.765, 6.6)
    rect("Metal2", 3.955, 0.3, 22.2, 0.7)
    stack(22.0, 0.5, "Metal2", "Metal3")
    vcas = rect("Metal3", 21.8, 0.3, width, 0.7)

    # filt
    stack(1.42, 1.7, "Metal1", "Metal2")
    rect("Metal2", 1.22, 1.5, 1.62, 4.15)
    rect("Metal2", 1.22, 3.75, 2.765, 4.15)
    stack(1.8, 3.95, "Metal2", "Metal3")
    stack(10.3, 4.92, "Metal1", "Metal3")
    rect("Metal3", 10.1, 4.15, 10.5, 4.72)
    filt = rect("Metal3", 1.6, 3.75, width, 4.15)

    # iin
    stack(9.75, 2.9, "Metal1", "Metal2")
    rect("Metal2", 9.55, 2.7, 14.81, 3.1)
    stack(14.61, 2.9, "Metal1", "Metal2")
    rect("Metal1", 14.43, 2.75, 14.79, 9.75)
    rect("Metal1", 14.43, 3.45, 15.6, 3.75)
    stack(14.61, 9.55, "Metal1", "Metal3")
    iin = rect("Metal3", 14.41, 9.35, 14.81, height)

    # gb
    rect("Metal2", 11.025, 4.1, 13.565, 4.5)
    stack(13.2, 6.04, "Metal1", "Metal2")
    rect("Metal2", 13.355, 5.6, 13.565, 6.24)
    rect("Metal2", 13.0, 5.84, 16.1, 6.24)
    stack(21.08, 1.7, "Metal1", "Metal2")
    rect("Metal2", 20.88, 1.5, 21.28, 6.3)
    rect("Metal2", 19.0, 5.9, 21.28, 6.3)
    stack(19.0, 7.4, "Metal2", "Metal3")
    gb = rect("Metal3", 18.8, 7.2, width, 7.6)

    # x
    stack(19.3, 9.64, "Metal1", "Metal3")
    rect("Metal3", 19.1, 9.44, 19.5, 11.05)
    port_x = rect("Metal3", 19.1, 10.65, width, 11.05)

    def north(box):
        return ("Metal3", (box[0], y + height - 0.5, box[2], y + height))

    def east(box):
        return ("Metal3", (x + width - 0.5, box[1], x + width, box[3]))

    return {
        "iin": north(iin), "en": north(en), "vdd": north(vdd), "vss": north(vss),
        "x": east(port_x), "gb": east(gb), "filt": east(filt), "vcas": east(vcas),
    }


def draw_input(drawing, x, y):
    raise NotImplementedError("lna_input is not drawn yet")


# ---------------------------------------------------------------- top
def draw_core(drawing):
    raise NotImplementedError("lna_core is not drawn yet")


BLOCKS = {
    "bias_ref": draw_reference,
    "bias_gate": draw_gate_bias,
    "gate_bias": draw_gate_bias,
    "lna_input": draw_input,
}


def main(output, block=""):
    if block:
        if block not in BLOCKS:
            raise SystemExit(f"layout: unknown block {block}; known: {', '.join(BLOCKS)}")
        drawing = Drawing(block)
        ports = BLOCKS[block](drawing, 0, 0)
        for name, (layer, box) in ports.items():
            drawing.label(layer, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    else:
        drawing = Drawing("lna_core")
        draw_core(drawing)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    drawing.layout.write(output)
    print(f"layout: wrote {output}")


main(globals().get("output", "build/gds/lna_core.gds"), globals().get("block", ""))
