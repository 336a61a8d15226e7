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


def fail(message):
    # KLayout exits with 0 on a SystemExit that carries a message, so exit with a code
    print(f"layout: {message}", file=sys.stderr)
    sys.exit(1)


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
            fail("the SG13_dev PCell library is not loaded (run under klayout with KLAYOUT_PATH)")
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
            fail(f"PCell {name} {params} was not produced")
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


# Via arrays of more than 3 by 3 need 0.29 um between cuts in one direction (V1.b1, Vn.b1)
ARRAY_SPACE = 0.29
GRID = 0.005


def _count(length, size, space):
    if length < size:
        return 0
    return int((length - size) / (size + space) + 1e-6) + 1


def _snap(value):
    return round(value / GRID) * GRID


def stack(drawing, x1, y1, x2, y2, bottom, top):
    # Draws the box on every metal from bottom to top and fills it with cuts at each level.
    low, high = METALS.index(bottom), METALS.index(top)
    for metal in METALS[low:high + 1]:
        drawing.box(metal, x1, y1, x2, y2)
    for level in range(low, high):
        cut = CUTS[level]
        size, space, below, above = CUT[cut]
        margin = max(below, above)
        width, height = x2 - x1 - 2 * margin, y2 - y1 - 2 * margin
        columns, rows = _count(width, size, space), _count(height, size, space)
        xspace = yspace = space
        if cut.startswith("Via") and columns > 3 and rows > 3:
            wide_columns, wide_rows = _count(width, size, ARRAY_SPACE), _count(height, size, ARRAY_SPACE)
            if wide_columns * rows >= columns * wide_rows:
                columns, xspace = wide_columns, ARRAY_SPACE
            else:
                rows, yspace = wide_rows, ARRAY_SPACE
        if not columns or not rows:
            fail(f"no {cut} fits in the box ({x1}, {y1}) to ({x2}, {y2})")
        left = _snap((x1 + x2) / 2 - (columns * (size + xspace) - xspace) / 2)
        low_y = _snap((y1 + y2) / 2 - (rows * (size + yspace) - yspace) / 2)
        for i in range(columns):
            for j in range(rows):
                cx, cy = left + i * (size + xspace), low_y + j * (size + yspace)
                drawing.box(cut, cx, cy, cx + size, cy + size)
    return (x1, y1, x2, y2)


def contacts(drawing, x1, y1, x2, y2):
    # Cont array inside a box, at least 0.07 in from its edges
    size, space = 0.16, 0.18
    columns = max(1, int((x2 - x1 - 0.14 + space) / (size + space) + 1e-6))
    rows = max(1, int((y2 - y1 - 0.14 + space) / (size + space) + 1e-6))
    _array(drawing, "Cont", (x1 + x2) / 2, (y1 + y2) / 2, size, space, columns, rows)


def mos(drawing, kind, w, l, ng, x, y, strap=2.0, gate_rows=1):
    # Places the kit's PCell with its Activ corner at (x, y) and returns the terminals:
    # gate on a Metal1 bar just above the fingers, sources on a Metal1 bar just below,
    # drains on a Metal2 strap across the fingers at mid-height. Bulk ties are the caller's.
    # With two gate rows the poly bar is contacted along its whole length in two rows.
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
    middle = (gx1 + gx2) / 2
    half = max((gx2 - gx1) / 2, 0.2)
    if gate_rows == 1:
        drawing.box("GatPoly", gx1, top + 0.10, gx2, top + 0.48)
        for p in polys:
            count = max(1, int((p[2] - p[0] - 0.14 + 0.18) / 0.34 + 1e-6))
            _array(drawing, "Cont", (p[0] + p[2]) / 2, top + 0.32, 0.16, 0.18, count, 1)
        gate = drawing.box("Metal1", middle - half, top + 0.19, middle + half, top + 0.45)
    else:
        drawing.box("GatPoly", gx1, top + 0.10, gx2, top + 0.82)
        count = max(1, int((gx2 - gx1 - 0.14 + 0.18) / 0.34 + 1e-6))
        _array(drawing, "Cont", middle, top + 0.49, 0.16, 0.18, count, 2)
        gate = drawing.box("Metal1", middle - half, top + 0.19, middle + half, top + 0.79)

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
    rows = max(1, int((height - 0.10 + 0.22) / 0.41 + 1e-6))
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
    outline = (bbox.left / UM, min(bbox.bottom / UM, y - 0.85), bbox.right / UM, max(bbox.top / UM, gate[3] + 0.03))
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


def ring(drawing, x1, y1, x2, y2, width=0.8):
    # substrate guard ring; the sides carry their own contacts, clear of the corners
    for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        drawing.box("Activ", *box)
        drawing.box("pSD", box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
        drawing.box("Metal1", *box)
    contacts(drawing, x1, y1, x2, y1 + width)
    contacts(drawing, x1, y2 - width, x2, y2)
    contacts(drawing, x1, y1 + width + 0.2, x1 + width, y2 - width - 0.2)
    contacts(drawing, x2 - width, y1 + width + 0.2, x2, y2 - width - 0.2)


# ---------------------------------------------------------------- blocks
class _ReferenceFrame:
    # drawing calls in coordinates relative to the block's corner
    def __init__(self, drawing, x, y):
        self.drawing, self.x, self.y = drawing, x, y

    def shift(self, box, sign=1):
        return (box[0] + sign * self.x, box[1] + sign * self.y, box[2] + sign * self.x, box[3] + sign * self.y)

    def box(self, layer, x1, y1, x2, y2):
        return self.shift(self.drawing.box(layer, *self.shift((x1, y1, x2, y2))), -1)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        via(self.drawing, self.x + x, self.y + y, bottom, top, columns, rows)

    def stack(self, x1, y1, x2, y2, bottom, top):
        stack(self.drawing, *self.shift((x1, y1, x2, y2)), bottom, top)

    def mos(self, kind, w, l, ng, x, y):
        device = mos(self.drawing, kind, w, l, ng, self.x + x, self.y + y)
        for key in ("gate", "source", "drain", "box"):
            device[key] = self.shift(device[key], -1)
        for key in ("sources", "drains"):
            device[key] = [self.shift(strip, -1) for strip in device[key]]
        strips = device["sources"] + device["drains"]
        device["activ"] = (x, y, max(s[2] for s in strips) + 0.07, y + w / ng)
        return device

    def tie(self, x1, y1, x2, y2):
        return self.shift(tie(self.drawing, *self.shift((x1, y1, x2, y2))), -1)

    def well_tie(self, x1, y1, x2, y2):
        return self.shift(well_tie(self.drawing, *self.shift((x1, y1, x2, y2))), -1)

    def resistor(self, params, x, y):
        # rppd turned by 90 degrees so that its body runs along x
        cell, trans = self.drawing.pcell("rppd", params, self.x + x, self.y + y, rotation=1)
        pads = sorted(self.shift(b, -1) for b in self.drawing.shapes_of(cell, trans, "Metal1"))
        return pads[0], pads[-1]


def _middle(box):
    return (box[0] + box[2]) / 2


def _widened(box, middle, half=0.3):
    # a drain strap at least as wide as its Metal3 column
    return (min(box[0], middle - half), box[1], max(box[2], middle + half), box[3])


def _shorted(frame, device, bottom):
    # dummy with gate, source and drain under one Metal1 plate
    activ = device["activ"]
    frame.box("Metal1", min(activ[0], device["source"][0]), bottom, max(activ[2], device["drain"][2]),
              device["gate"][3])


# box and common-centroid rows
REFERENCE_SIZE = (74.2, 24.7)
REFERENCE_PMOS = ["dummy", "MP3", "MP1", "MP3", "MP2", "MP3", "MP3", "MP3", "MP2", "MP3", "MP1", "MP3", "dummy"]
REFERENCE_NMOS = ["dummy", "MN2", "MN2", "MN1", "MN2", "MN2", "MN2", "MN2", "MN1", "MN2", "MN2", "dummy"]
# unit: total width (um), fingers
REFERENCE_UNIT = {"MP3": (50, 5), "MP1": (20, 2), "MP2": (20, 2), "dummy": (10, 1)}


def draw_reference(drawing, x, y):
    frame = _ReferenceFrame(drawing, x, y)
    box = frame.box
    link = frame.via

    # ------------------------------------------------------------ floor plan
    width              = REFERENCE_SIZE[0]
    pmos_x, pmos_y     = 1.4, 3.2       # mirror row, lower-left Activ corner
    nmos_x, nmos_y     = 15.5, 17.2     # pair row
    nmos_pitch         = 3.0
    unit_gap           = 0.45
    tie_low, tie_top   = 14.9, 15.9     # substrate tie strip, Activ to 15.4
    vn_low, vn_high    = 14.05, 14.55   # vn bus over the mirror gates
    vp_low, vp_high    = 19.1, 20.3     # vp bus on Metal3 over the pair drains
    ns_low, ns_high    = 16.25, 16.75   # ns bus under the pair
    top_low, top_high  = 22.3, 22.75    # vn bus over the pair gates
    upper_y            = 21.0           # start-up pmos row
    vn_riser           = (14.75, 15.15)
    supply_riser       = (1.3, 1.7)
    enable_column      = (0.3, 0.9)
    ground_column      = (2.0, 3.0)

    # ------------------------------------------------------------ pmos mirror
    units = []
    position = pmos_x
    for name in REFERENCE_PMOS:
        w, ng = REFERENCE_UNIT[name]
        device = frame.mos("pmos", w, 1, ng, position, pmos_y)
        device["name"] = name
        units.append(device)
        position = device["activ"][2] + unit_gap
    row_end = units[-1]["activ"][2]

    # well tie and vdd plate
    frame.well_tie(pmos_x, 1.35, row_end, 1.85)
    box("NWell", pmos_x - 0.31, 1.04, row_end + 0.31, pmos_y + 10.31)
    box("pSD", pmos_x - 0.18, pmos_y - 0.3, row_end + 0.18, pmos_y + 10.3)
    plate_top = pmos_y - 0.55
    box("Metal1", pmos_x, 1.37, row_end, plate_top)
    box("Metal2", pmos_x, 1.37, row_end, plate_top)
    supply_x1, supply_x2 = 5.6, row_end - 2.0
    frame.stack(pmos_x, 1.37, row_end, plate_top, "Metal1", "Metal2")
    frame.stack(supply_x1, 1.37, supply_x2, plate_top, "Metal2", "Metal3")

    # shared gate bar (vp) and drains
    gate_y = pmos_y + 10.32
    box("Metal1", units[1]["gate"][0], units[1]["gate"][1], units[-2]["gate"][2], units[-2]["gate"][3])
    output_drains, vn_drains, vp_drains = [], [], []
    for device in units:
        centres = [_middle(d) for d in device["drains"]]
        if device["name"] == "dummy":
            _shorted(frame, device, device["source"][1])
        elif device["name"] == "MP3":
            for cx in centres:
                link(cx, pmos_y + 5, "Metal2", "Metal3", 1, 3)
            output_drains += centres
        elif device["name"] == "MP1":
            for cx in centres:
                box("Metal2", cx - 0.2, pmos_y + 5, cx + 0.2, vn_high)
            vn_drains += centres
        else:
            for cx in centres:
                box("Metal2", cx - 0.2, pmos_y + 5, cx + 0.2, gate_y)
                # via raised so that its Metal1 pad clears the drain strip end below
                link(cx, gate_y + 0.07, "Metal1", "Metal3")
                box("Metal3", cx - 0.2, gate_y - 0.2, cx + 0.2, vp_low + 0.4)
            vp_drains += centres
    box("Metal2", min(vn_drains) - 0.2, vn_low, max(vn_drains) + 0.2, vn_high)

    # output bus down to the south edge
    output_x1, output_x2 = row_end - 1.6, row_end - 0.6
    box("Metal3", output_drains[0] - 0.2, pmos_y + 4.4, output_x2, pmos_y + 5.6)
    box("Metal3", output_x1, 0, output_x2, pmos_y + 5.6)

    # ------------------------------------------------------------ substrate tie
    frame.tie(ground_column[0], tie_low, width - 1.1, tie_low + 0.5)
    box("Metal1", ground_column[0] + 0.02, tie_low + 0.02, width - 0.8, tie_top)
    box("Metal2", vn_riser[1] + 0.45, tie_low + 0.07, width - 1.5, tie_top - 0.07)
    frame.stack(vn_riser[1] + 0.45, tie_low + 0.07, width - 1.5, tie_top - 0.07, "Metal1", "Metal2")

    # ------------------------------------------------------------ nmos pair
    pair = []
    for index, name in enumerate(REFERENCE_NMOS):
        device = frame.mos("nmos", 5, 2, 1, nmos_x + index * nmos_pitch, nmos_y)
        device["name"] = name
        pair.append(device)
    box("Metal1", pair[1]["gate"][0], pair[1]["gate"][1], pair[-2]["gate"][2], pair[-2]["gate"][3])
    for device in pair:
        source, drain = device["source"], device["drain"]
        if device["name"] == "dummy":
            _shorted(frame, device, tie_top)
        elif device["name"] == "MN1":
            box("Metal1", source[0], tie_top, source[2], source[3])
            box("Metal2", _middle(drain) - 0.2, nmos_y + 2.5, _middle(drain) + 0.2, top_high)
            link(_middle(device["gate"]), nmos_y + 5.32, "Metal1", "Metal2")
        else:
            link(_middle(source), nmos_y - 0.7, "Metal1", "Metal2")
            link(_middle(drain), nmos_y + 2.5, "Metal2", "Metal3", 1, 3)
    box("Metal2", vn_riser[0], top_low, pair[-2]["gate"][2], top_high)

    # ------------------------------------------------------------ resistor
    strip_y = [16.2, 19.02, 21.84]
    pads = [frame.resistor({"w": "2u", "l": "18.8u"}, width - 1.97, strip) for strip in strip_y]
    (west_low, east_low), (west_r1, east_r1), (west_high, east_high) = pads
    ns_x = _middle(west_r1)
    box("Metal2", pair[1]["source"][0] - 0.05, ns_low, ns_x + 0.2, ns_high)
    ns_y = (west_r1[1] + west_r1[3]) / 2
    box("Metal2", ns_x - 0.2, ns_low, ns_x + 0.2, ns_y + 0.2)
    link(ns_x, ns_y, "Metal1", "Metal2")

    # dummy strips and the vss end of R1 to the tie
    west_bar = (west_low[0] - 0.8, west_low[0] - 0.4)
    east_bar = (east_low[2] + 0.34, east_low[2] + 0.74)
    box("Metal1", west_bar[0], tie_top - 0.1, west_bar[1], west_high[3] - 0.3)
    box("Metal1", east_bar[0], tie_top - 0.1, east_bar[1], east_high[3] - 0.3)
    for pad in (west_low, east_low):
        box("Metal1", pad[0], tie_top - 0.1, pad[2], pad[1] + 0.1)
    box("Metal1", west_bar[0], west_high[1] + 0.6, west_high[2], west_high[3] - 0.6)
    for pad in (east_low, east_r1, east_high):
        box("Metal1", pad[0], pad[1] + 0.6, east_bar[1], pad[3] - 0.6)

    # ------------------------------------------------------------ start-up and enable
    mi1 = frame.mos("nmos", 0.5, 0.13, 1, 2.8, nmos_y)
    mo2 = frame.mos("nmos", 1,   0.13, 1, 4.2, nmos_y)
    mo3 = frame.mos("nmos", 0.5, 0.13, 1, 5.6, nmos_y)
    ms3 = frame.mos("nmos", 2,   1,    1, 7.0, nmos_y)
    ms2 = frame.mos("nmos", 2,   1,    1, 9.3, nmos_y)
    mi2 = frame.mos("pmos", 1,   0.13, 1, 2.8, upper_y)
    mo1 = frame.mos("pmos", 1,   0.13, 1, 4.2, upper_y)
    ms1 = frame.mos("pmos", 0.5, 8,    1, 5.6, upper_y)

    # vss sources down to the tie
    for device in (mi1, mo2, mo3, ms2):
        source = device["source"]
        box("Metal1", source[0], tie_top - 0.1, source[2], source[3])
    link(ground_column[0] + 0.5, tie_low + 0.5, "Metal1", "Metal3", 2, 2)

    # vdd: riser from the mirror dummy, rail, well tie
    box("Metal2", supply_riser[0], pmos_y + 9.9, supply_riser[1], 23.3)
    riser_x = sum(supply_riser) / 2
    link(riser_x, pmos_y + 10.1, "Metal1", "Metal2")
    link(riser_x, upper_y - 0.7, "Metal1", "Metal2")
    box("Metal1", riser_x - 0.15, upper_y - 0.85, ms1["source"][2], upper_y - 0.55)
    frame.well_tie(pmos_x, 22.9, 14.0, 23.3)
    link(riser_x, 23.1, "Metal1", "Metal2")
    box("NWell", pmos_x - 0.31, upper_y - 0.31, ms1["activ"][2] + 0.31, 23.61)
    box("pSD", mi2["activ"][0] - 0.18, upper_y - 0.3, ms1["activ"][2] + 0.18, upper_y + 1.3)

    # en
    enable_x = sum(enable_column) / 2
    box("Metal3", enable_column[0], 0, enable_column[1], 22.52)
    link(enable_x, 22.32, "Metal1", "Metal3")
    box("Metal1", enable_x - 0.15, mi2["gate"][1], mo1["gate"][2], mi2["gate"][3])
    link(2.4, 18.02, "Metal1", "Metal3")
    box("Metal3", enable_column[0], 17.82, 2.6, 18.22)
    box("Metal1", 2.25, mi1["gate"][1], mi1["gate"][2], mi1["gate"][3])

    # enb
    drain_x = _middle(mi1["drain"])
    box("Metal2", drain_x - 0.15, mi1["drain"][1], drain_x + 0.15, mi2["drain"][3])
    box("Metal1", mo2["gate"][2] - 0.1, mo2["gate"][1], 5.55, mo2["gate"][3])
    box("Metal1", 5.25, mo3["gate"][1], mo3["gate"][2], mo3["gate"][3])
    box("Metal1", 5.25, mo3["gate"][1], 5.55, mo2["gate"][3])
    link(5.4, 18.45, "Metal1", "Metal2")
    box("Metal2", 5.2, 18.25, 5.6, 20.8)
    box("Metal2", drain_x - 0.15, 20.5, 6.7, 20.8)
    link(6.5, (ms1["gate"][1] + ms1["gate"][3]) / 2, "Metal1", "Metal2")
    box("Metal2", 6.3, 20.5, 6.7, (ms1["gate"][1] + ms1["gate"][3]) / 2)

    # sense
    for device in (mo3, ms2, ms1):
        cx = _middle(device["drain"])
        box("Metal2", cx - 0.105, min(device["drain"][1], 19.8), cx + 0.105, max(device["drain"][3], 20.1))
    box("Metal2", _middle(mo3["drain"]) - 0.105, 19.8, _middle(ms1["drain"]) + 0.105, 20.1)
    sense_x, sense_y = _middle(ms3["gate"]), (ms3["gate"][1] + ms3["gate"][3]) / 2
    link(sense_x, sense_y, "Metal1", "Metal2")
    box("Metal2", sense_x - 0.2, sense_y, sense_x + 0.2, 20.1)

    # vn
    box("Metal2", vn_riser[0], vn_low, vn_riser[1], top_high)
    box("Metal2", _middle(mo2["drain"]) - 0.105, 16.25, vn_riser[1], 16.65)
    box("Metal2", _middle(mo2["drain"]) - 0.105, 16.25, _middle(mo2["drain"]) + 0.105, 17.4)
    link(_middle(ms3["source"]), nmos_y - 0.7, "Metal1", "Metal2")
    box("Metal1", ms2["gate"][2] - 0.1, ms2["gate"][1], vn_riser[1] - 0.05, ms2["gate"][3])
    link(sum(vn_riser) / 2, (ms2["gate"][1] + ms2["gate"][3]) / 2, "Metal1", "Metal2")

    # vp
    box("Metal3", _middle(mo1["drain"]) - 0.2, vp_low, vp_drains[-1] + 0.2, vp_high)
    cx = _middle(ms3["drain"])
    link(cx, 18.95, "Metal2", "Metal3")
    box("Metal3", cx - 0.2, 18.75, cx + 0.2, vp_high)
    cx = _middle(mo1["drain"])
    link(cx, 21.5, "Metal2", "Metal3")
    box("Metal3", cx - 0.2, vp_low, cx + 0.2, 21.7)

    # ------------------------------------------------------------ ports
    box("Metal3", ground_column[0], 0, ground_column[1], tie_low + 0.85)
    box("Metal3", ground_column[0], 0, 5.1, 0.9)
    box("Metal3", 8.3, 0, 11.3, 2.0)
    ports = {
        "iout": (output_x1, 0, output_x2, 1.0),
        "en":   (enable_column[0], 0, enable_column[1], 0.9),
        "vdd":  (8.3, 0, 11.3, 1.0),
        "vss":  (4.1, 0, 5.1, 0.9),
    }
    ports["supply"] = (supply_x1, 1.37, supply_x2, plate_top)
    return {name: ("Metal3", frame.shift(port)) for name, port in ports.items()}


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
    # Two rows of cascode columns: M1 units below and the cascode units above, with the
    # replica units MB and MC in the middle column. Every unit has four 6 um fingers, so
    # the replica has the same diffusion, ends and neighbours as the devices it copies.
    # The cascode row runs on east of M1's row with the dump group: M on main_g, K and
    # MC on vcas, X on dump_g.
    pattern = "DUUUUBUUUUD"
    cascode = "DMMMMBKMMMXXXXXD"
    gap = 1.0
    row_a, row_b = y + 5.0, y + 15.5
    left = x + 3.0
    width = {"D": 0.81, "B": 2.34, "U": 2.34, "M": 2.34, "K": 2.34, "X": 2.34}

    def placed(kinds):
        found, position = [], left
        for kind in kinds:
            found.append((kind, position))
            position += width[kind] + gap
        return found, position - gap

    columns, right = placed(pattern)
    upper_columns, upper_right = placed(cascode)
    ring_box = (x + 1.0, y + 1.0, upper_right + 2.0, y + 27.3)
    ring(drawing, *ring_box)

    lower, upper = [], []
    for kind, left_edge in columns:
        if kind == "D":
            lower.append(mos(drawing, "nmos", 6, 0.13, 1, left_edge, row_a))
        else:
            lower.append(mos(drawing, "nmos", 24, 0.13, 4, left_edge, row_a, gate_rows=2))
    for kind, left_edge in upper_columns:
        if kind == "D":
            upper.append(mos(drawing, "nmos", 6, 0.13, 1, left_edge, row_b))
        else:
            upper.append(mos(drawing, "nmos", 24, 0.13, 4, left_edge, row_b, gate_rows=2))
    first = columns[1][1]
    replica_left = columns[pattern.index("B")][1]
    replica_right = replica_left + width["B"]
    dump = [index for index, (kind, _) in enumerate(upper_columns) if kind == "X"]
    dump_left, dump_right = upper_columns[dump[0]][1], upper_columns[dump[-1]][1] + width["X"]

    # ------------------------------------------------------------ floor plan
    gate_low, gate_high     = y + 11.9, y + 13.4     # gate bus, Metal2 to Metal5
    strip_low, strip_high   = y + 11.6, y + 13.7     # gate strip, TopMetal1
    plate_low, plate_high   = y - 3.7, row_a - 0.5   # source plate, Metal2 to TopMetal2
    return_low, return_high = y - 5.7, y - 4.3       # replica source return, Metal2 to Metal5
    pad_low                 = y + 2.4                # source pads under row A
    cut_y                   = y + 22.02              # cascode gate cuts, Metal2 upwards
    vcas_low, vcas_high     = y + 21.0, y + 21.9     # vcas line west, Metal5
    main_low, main_high     = y + 21.0, y + 21.5     # main_g line, Metal4, under the cuts
    gate_right              = upper_columns[dump[0] - 1][1] + width["M"] + 0.5

    gate_bus = drawing.box("Metal2", left, gate_low, right, gate_high)
    bias_bus = drawing.box("Metal2", first, y + 13.8, replica_right, y + 14.2)
    iin_bus = drawing.box("Metal2", first, y + 22.75, replica_right, y + 23.15)
    drain_bus = drawing.box("Metal3", first, y + 23.6, dump_left - 0.67, y + 25.6)
    vdump_bus = drawing.box("Metal3", dump_left + 0.33, y + 25.9, dump_right - 0.57, y + 28.95)
    replica_link = drawing.box("Metal4", first, y + 9.6, replica_right, y + 10.0)
    cascode_link = drawing.box("Metal4", first, y + 10.8, dump_right - 0.87, y + 11.6)

    middles = []
    for index, ((kind, left_edge), a) in enumerate(zip(columns, lower)):
        if kind == "D":
            continue
        b = upper[index]
        middle = _middle(a["box"])
        middles.append(middle)

        # source pads of row A, on the source plate or on the replica's own return
        pad = (left_edge - 0.3, pad_low, left_edge + width[kind] + 0.3, row_a - 0.55)
        stack(drawing, *pad, "Metal1", "Metal2")
        if kind == "B":
            drawing.box("Metal2", pad[0], return_low, pad[2], pad[3])

        # gates of row A to the gate bus or the replica bias bus
        gate = a["gate"]
        if kind == "U":
            drawing.box("Metal1", left_edge - 0.2, gate[1], left_edge + width[kind] + 0.2, gate_high)
            stack(drawing, left_edge - 0.2, gate_low, left_edge + width[kind] + 0.2, gate_high, "Metal1", "Metal2")
        else:
            stub = gate[0] + 0.05
            drawing.box("Metal1", stub, gate[1], stub + 0.4, bias_bus[3])
            via(drawing, stub + 0.2, (bias_bus[1] + bias_bus[3]) / 2, "Metal1", "Metal2")

        # column: drain of row A up to the source of row B
        drawing.box("Metal3", middle - 0.3, a["drain"][1], middle + 0.3, b["source"][3])
        stack(drawing, *_widened(a["drain"], middle), "Metal2", "Metal3")
        stack(drawing, *b["source"], "Metal1", "Metal3")
        link = replica_link if kind == "B" else cascode_link
        via(drawing, middle, (link[1] + link[3]) / 2, "Metal3", "Metal4")

        # drains of row B, on the unit's own middle so they keep clear of the gate cuts
        top = drain_bus[3] if kind == "U" else iin_bus[3]
        upper_middle = _middle(b["box"])
        drawing.box("Metal3", upper_middle - 0.3, b["drain"][1], upper_middle + 0.3, top)
        stack(drawing, *_widened(b["drain"], upper_middle), "Metal2", "Metal3")
        if kind == "B":
            via(drawing, upper_middle, (iin_bus[1] + iin_bus[3]) / 2, "Metal2", "Metal3")

    # dump group: sources down to the middle link, drains up to the vdump bus
    for index in dump:
        b = upper[index]
        middle = _middle(b["box"])
        stack(drawing, *b["source"], "Metal1", "Metal3")
        drawing.box("Metal3", middle - 0.3, cascode_link[1], middle + 0.3, b["source"][3])
        via(drawing, middle, (cascode_link[1] + cascode_link[3]) / 2, "Metal3", "Metal4")
        drawing.box("Metal3", middle - 0.3, b["drain"][1], middle + 0.3, vdump_bus[3])
        stack(drawing, *_widened(b["drain"], middle), "Metal2", "Metal3")

    # dummies at both ends, every terminal on the ring
    for index, side in ((0, ring_box[0]), (-1, ring_box[2])):
        for unit in (lower[index], upper[index]):
            edge = side + 0.8 if index == 0 else side - 0.8
            drawing.box("Metal1", edge, unit["source"][1], _middle(unit["source"]), unit["source"][3])
            drawing.box("Metal1", edge, unit["gate"][1], _middle(unit["gate"]), unit["gate"][3])
            pad = side + 0.4 if index == 0 else side - 0.4
            drawing.box("Metal2", pad - 0.2, unit["drain"][1], _middle(unit["drain"]), unit["drain"][3])
            via(drawing, pad, (unit["drain"][1] + unit["drain"][3]) / 2, "Metal1", "Metal2", 1, 3)

    # gate: Metal3 islands between the columns, then full strips up to TopMetal2
    edges = [left] + [m for middle in middles for m in (middle - 0.6, middle + 0.6)] + [gate_right]
    for island_left, island_right in zip(edges[0::2], edges[1::2]):
        stack(drawing, island_left, gate_low, island_right, gate_high, "Metal2", "Metal4")
    stack(drawing, left, gate_low, right, gate_high, "Metal4", "Metal5")
    stack(drawing, left, strip_low, right, strip_high, "Metal5", "TopMetal1")

    # ------------------------------------------------------------ cascode gates
    # One Metal1 bar with a filled Metal2 bus over each run of units on one gate net
    cascode_low, cascode_high = upper[1]["gate"][1], y + 22.35
    nets = {"M": "main_g", "B": "vcas", "K": "vcas", "X": "dump_g"}
    runs = []
    for index, (kind, _) in enumerate(upper_columns[1:-1], start=1):
        if runs and runs[-1][0] == nets[kind] and runs[-1][2] == index - 1:
            runs[-1][2] = index
        else:
            runs.append([nets[kind], index, index])
    for net, start, end in runs:
        bar = (upper[start]["gate"][0], cascode_low, upper[end]["gate"][2], cascode_high)
        drawing.box("Metal1", *bar)
        stack(drawing, *bar, "Metal1", "Metal2")

    def between(index):
        return upper_columns[index][1] + width["M"] + gap / 2

    # main_g: cuts up to Metal4 between the units of each run, a Metal4 line over the
    # row, doubled on Metal5 east of the vcas cuts
    for net, start, end in runs:
        if net != "main_g":
            continue
        for index in range(start, end):
            middle = between(index)
            via(drawing, middle, cut_y, "Metal2", "Metal4", 4, 1)
            drawing.box("Metal4", middle - 0.8, main_low, middle + 0.8, cut_y + 0.2)
    east = ring_box[2] + 3.3
    vcas_index = cascode.index("B")
    main_line = drawing.box("Metal4", between(1) - 0.8, main_low, east, main_high)
    main_west, main_east = between(vcas_index) + 1.5, dump_left - 1.0
    drawing.box("Metal5", main_west, main_low, main_east, main_low + 1.35)
    stack(drawing, main_west, main_low, main_east, main_high, "Metal4", "Metal5")

    # vcas: cuts up to Metal5 beside MC and between MC and K, then a Metal5 line west
    replica_cut = upper_columns[vcas_index][1] + 0.38
    via(drawing, replica_cut, cut_y, "Metal2", "Metal5", 1, 1)
    via(drawing, between(vcas_index), cut_y, "Metal2", "Metal5", 4, 1)
    vcas_west = x - 1.2
    vcas_line = drawing.box("Metal5", vcas_west, vcas_low, between(vcas_index) + 0.86, vcas_high)

    # dump_g: the run's Metal2 bus on east over the dummy and the ring
    dump_line = drawing.box("Metal2", upper[dump[-1]]["gate"][2], cascode_low, east + 3.3, cascode_high)

    # gate-source trim capacitor beside the array, its top plate on the gate strip
    cap_x, cap_y = x - 13.5, y + 8.0
    drawing.pcell("cmim", {"w": "11u", "l": "11u"}, cap_x, cap_y)
    stack(drawing, cap_x + 0.5, strip_low, right, strip_high, "TopMetal1", "TopMetal2")

    # source plate in two halves beside the replica's return, joined on TopMetal1.
    # The west half runs on under Cgs, whose bottom plate it meets on Metal5.
    stack(drawing, cap_x + 0.1, plate_low, replica_left - 0.6, plate_high, "Metal2", "TopMetal1")
    drawing.box("Metal5", cap_x + 0.1, plate_high - 0.5, cap_x + 11.6, cap_y)
    stack(drawing, replica_right + 0.6, plate_low, right, plate_high, "Metal2", "TopMetal1")
    stack(drawing, left, plate_low, right, plate_high, "TopMetal1", "TopMetal2")
    replica_source = (replica_left - 0.3, return_low, replica_right + 0.3, return_high)

    # exits: bias nets to the west under Cgs, the cascode gates up the sides
    bias_exit = drawing.box("Metal2", x - 12.2, bias_bus[1], bias_bus[0], bias_bus[3])
    replica_exit = drawing.box("Metal4", x - 13.2, replica_link[1], replica_link[0], replica_link[3])
    iin_exit = drawing.box("Metal2", x - 14.2, iin_bus[1], iin_bus[0], iin_bus[3])

    return {
        "gate": ("TopMetal2", (cap_x + 0.5, strip_low, right, strip_high)),
        "source": ("TopMetal2", (left, plate_low, right, plate_high)),
        "replica_source": ("Metal2", replica_source),
        "drain": ("Metal3", drain_bus),
        "vdump": ("Metal3", vdump_bus),
        "vcas": ("Metal5", (vcas_west, vcas_line[1], vcas_west + 2.0, vcas_line[3])),
        "main_g": ("Metal4", (east - 2.5, main_line[1], east, main_line[3])),
        "dump_g": ("Metal2", (east + 1.3, dump_line[1], east + 3.3, dump_line[3])),
        "x": ("Metal4", replica_exit),
        "gb": ("Metal2", bias_exit),
        "iin": ("Metal2", iin_exit),
        "vss": ("Metal1", ring_box),
        "dump_gate": ("Metal2", upper[dump[-1]]["gate"]),
    }


def capacitor(drawing, side, x, y):
    cell, trans = drawing.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    return {"top": drawing.shapes_of(cell, trans, "TopMetal1")[0],
            "bottom": drawing.shapes_of(cell, trans, "Metal5")[0]}


def pin(drawing, name, x1, y1, x2, y2):
    box = drawing.box("TopMetal2", x1, y1, x2, y2)
    drawing.label("TopMetal2", name, (x1 + x2) / 2, (y1 + y2) / 2)
    return box


def place_block(drawing, function, name, x, y, mirror=False):
    # Draws a block into a cell of its own and places it, mirrored about its
    # vertical axis if asked, with its lower-left corner at (x, y).
    outer = drawing.top
    drawing.top = drawing.layout.create_cell(name)
    ports = function(drawing, 0, 0)
    cell, drawing.top = drawing.top, outer
    width = cell.bbox().right / UM
    if mirror:
        trans = db.Trans(db.Trans.M90, nm(x + width), nm(y))
    else:
        trans = db.Trans(nm(x), nm(y))
    drawing.top.insert(db.CellInstArray(cell.cell_index(), trans))
    placed = {}
    for port, (layer, box) in ports.items():
        moved = db.Box(nm(box[0]), nm(box[1]), nm(box[2]), nm(box[3])).transformed(trans)
        placed[port] = (layer, (moved.left / UM, moved.bottom / UM, moved.right / UM, moved.top / UM))
    return placed


# ---------------------------------------------------------------- decoupling
DECAP_SIDE = 33.3
DECAP_RESISTOR = {"w": "16.5u", "l": "0.5u"}
DECAP_PITCH = (38.0, 40.5)
DECAP_GRID = (4, 3)
DECAP_STRIP = 13.6
DECAP_ORIGIN = (4.5, 108.0)


def draw_decap(drawing, x, y):
    # Units of cmim over their damping rppd, each row on a vss rail. The top plates
    # are vdd under TopMetal2 strips.
    columns, rows = DECAP_GRID
    pitch_x, pitch_y = DECAP_PITCH
    width = columns * pitch_x - (pitch_x - DECAP_SIDE - 1.2)
    strips = []
    for row in range(rows):
        uy = y + row * pitch_y

        # vss rail under the row
        stack(drawing, x, uy, x + width, uy + 2.0, "Metal1", "Metal4")

        for column in range(columns):
            ux = x + column * pitch_x

            # damping resistor: lower head on the rail, upper head up to the plate
            rx = ux + (DECAP_SIDE + 1.2 - 16.5) / 2
            drawing.pcell("rppd", DECAP_RESISTOR, rx, uy + 2.6)
            drawing.box("Metal1", rx + 0.02, uy + 1.9, rx + 16.48, uy + 2.47)
            drawing.box("Metal1", rx + 0.02, uy + 3.23, rx + 16.48, uy + 4.9)
            stack(drawing, rx + 0.02, uy + 3.5, rx + 16.48, uy + 4.9, "Metal1", "Metal5")

            # capacitor, its bottom plate reaching down to the resistor's landing
            plate = capacitor(drawing, DECAP_SIDE, ux + 0.6, uy + 5.6)
            drawing.box("Metal5", rx, uy + 3.5, rx + 16.5, plate["bottom"][1] + 0.5)

            # TopMetal2 wider than 30 um needs slits, so each plate is covered by two strips
            top = plate["top"]
            for strip in ((top[0], top[0] + DECAP_STRIP), (top[2] - DECAP_STRIP, top[2])):
                stack(drawing, strip[0], top[1], strip[1], top[3], "TopMetal1", "TopMetal2")
                strips.append(strip)

    # rails joined at both ends and between the columns
    gap = pitch_x - DECAP_SIDE - 1.2
    lefts = [x] + [x + column * pitch_x - gap + 0.5 for column in range(1, columns)] + [x + width - 2.0]
    for left in lefts:
        for row in range(rows - 1):
            low = y + row * pitch_y + 2.0
            # cuts kept clear of the rails' arrays, which would otherwise join them into one
            for metal in ("Metal2", "Metal3", "Metal4"):
                drawing.box(metal, left, low, left + 2.0, low + pitch_y - 2.0)
            stack(drawing, left, low + 0.6, left + 2.0, low + pitch_y - 2.6, "Metal2", "Metal4")

    # vdd strips up each column, joined above the top row
    height = (rows - 1) * pitch_y + 5.6 + DECAP_SIDE + 0.6
    for strip in sorted(set(strips)):
        drawing.box("TopMetal2", strip[0], y + 5.0, strip[1], y + height)
    drawing.box("TopMetal2", x, y + height, x + width, y + height + 10.0)
    return {"vdd": ("TopMetal2", (x, y + height, x + width, y + height + 10.0)),
            "vss": ("Metal4", (x, y, x + width, y + 2.0)),
            "strips": ("TopMetal2", sorted(set(strips)))}


# ---------------------------------------------------------------- gain step drivers
# nmos (name, w, gate, drain) under pmos (name, w, gate, source, drain), one column each
STEP_COLUMNS = [
    (("MI1", 0.5, "en", "enb"),          ("MI2", 1, "en", "vdd", "enb")),
    (("MA1", 0.5, "main_on", "main_b"),  ("MA2", 1, "main_on", "vdd", "main_b")),
    (("MA3", 1, "main_b", "main_g"),     ("MA4", 1, "main_b", "rail", "main_g")),
    (("MA5", 1, "enb", "main_g"),        None),
    (("MB1", 0.5, "dump_on", "dump_b"),  ("MB2", 1, "dump_on", "vdd", "dump_b")),
    (("MB3", 1, "dump_b", "dump_g"),     ("MB4", 1, "dump_b", "rail", "dump_g")),
    (("MB5", 1, "enb", "dump_g"),        None),
    (None,                               ("MR", 4, "enb", "vdd", "rail")),
]
STEP_TRACKS = ["main_on", "vdd", "rail", "en", "enb", "main_b", "main_g", "dump_b", "dump_g", "dump_on"]
STEP_PITCH = 4.4


def draw_step(drawing, x, y, ends):
    # Every terminal rises on Metal2 to a Metal3 track over the pmos row. An nmos's
    # risers lie east of its column and a pmos's west, so that no riser crosses
    # another terminal's Metal2. A track runs on to the points that ends lists for it.
    nmos_y, pmos_y = y + 2.0, y + 5.0
    track = {net: y + 10.4 + index * 0.75 for index, net in enumerate(STEP_TRACKS)}
    first = x + 4.4
    last = first + (len(STEP_COLUMNS) - 1) * STEP_PITCH
    spans = {net: [] for net in STEP_TRACKS}

    def riser(net, rx, ry, top=None):
        drawing.box("Metal2", rx - 0.1, ry, rx + 0.1, top or track[net])
        via(drawing, rx, track[net], "Metal2", "Metal3")
        spans[net].append(rx)

    # ties
    ground = tie(drawing, x - 1.5, nmos_y - 1.6, last - 2.2, nmos_y - 1.2)
    well_tie(drawing, first - 2.6, pmos_y + 2.0, last - 3.2, pmos_y + 2.4)
    via(drawing, first - 2.4, pmos_y + 2.2, "Metal1", "Metal2")
    riser("vdd", first - 2.4, pmos_y + 2.2)
    drawing.box("NWell", first - 3.0, pmos_y - 0.6, last + 1.4, pmos_y + 4.5)

    dump_riser = None
    for index, (lower, upper) in enumerate(STEP_COLUMNS):
        column = first + index * STEP_PITCH
        if lower:
            _, w, gate_net, drain_net = lower
            device = mos(drawing, "nmos", w, 0.13, 1, column, nmos_y)
            source, gate, drain = device["source"], device["gate"], device["drain"]
            edge = device["drains"][-1][2]
            drawing.box("Metal1", source[0], ground[3] - 0.1, source[2], source[3])

            # gate east on Metal1, drain east on Metal2
            gy = (gate[1] + gate[3]) / 2
            drawing.box("Metal1", gate[0], gate[1], edge + 1.35, gate[3])
            via(drawing, edge + 1.2, gy, "Metal1", "Metal2")
            riser(gate_net, edge + 1.2, gy)
            dy = (drain[1] + drain[3]) / 2
            drawing.box("Metal2", drain[0], dy - 0.15, edge + 0.7, dy + 0.15)
            if drain_net == "dump_g" and lower[0] == "MB5":
                dump_riser = edge + 0.6
                riser(drain_net, edge + 0.6, dy - 0.15, y + 20.1)
            else:
                riser(drain_net, edge + 0.6, dy - 0.15)
        if upper:
            _, w, gate_net, source_net, drain_net = upper
            device = mos(drawing, "pmos", w, 0.13, 1, column, pmos_y)
            source, gate, drain = device["source"], device["gate"], device["drain"]
            edge = device["sources"][0][0]

            # drain west on Metal2, source and gate west on Metal1
            dy = (drain[1] + drain[3]) / 2
            drawing.box("Metal2", edge - 0.7, dy - 0.15, drain[2], dy + 0.15)
            riser(drain_net, edge - 0.6, dy - 0.15)
            sy = (source[1] + source[3]) / 2
            drawing.box("Metal1", edge - 1.35, source[1], source[2], source[3])
            via(drawing, edge - 1.2, sy, "Metal1", "Metal2")
            riser(source_net, edge - 1.2, sy)
            gy = (gate[1] + gate[3]) / 2
            drawing.box("Metal1", edge - 1.95, gate[1], gate[2], gate[3])
            via(drawing, edge - 1.8, gy, "Metal1", "Metal2")
            riser(gate_net, edge - 1.8, gy)

    # tracks, on to the points that the core's wiring lands on
    ports = {}
    for net in STEP_TRACKS:
        points = spans[net] + ends.get(net, [])
        ports[net] = ("Metal3", drawing.box("Metal3", min(points) - 0.2, track[net] - 0.2,
                                              max(points) + 0.2, track[net] + 0.2))
    ports["vss"] = ("Metal1", ground)
    ports["dump_riser"] = ("Metal2", (dump_riser - 0.1, y + 19.5, dump_riser + 0.1, y + 20.1))
    return ports


# ---------------------------------------------------------------- gain step placement
STEP_ORIGIN = (144.0, 1.0)      # driver cell, under the drain strip
STEP_CAPS = {
    # name: (side, x, y)
    "XCA":  (45, 140.0, 39.2),     # main_g, beside the cascode row
    "XCB":  (33, 154.3, 88.3),     # dump_g, above XCA and clear of the decoupling
    "XCV1": (58, 189.5, 43.0),     # vdump, east of the cascode gate caps
    "XCV2": (58, 189.5, 104.5),
    "XCR":  (37, 189.5, 167.5),    # driver rail
}


def draw_gain_step(drawing, rf, cv, cp):
    caps = {name: capacitor(drawing, side, x, y) for name, (side, x, y) in STEP_CAPS.items()}
    ca, cb, cv1, cv2, cr = (caps[name] for name in ("XCA", "XCB", "XCV1", "XCV2", "XCR"))
    x0, y0 = STEP_ORIGIN
    rail_x, main_on_x, dump_on_x = x0 + 47.0, x0 + 37.7, x0 + 43.0
    step = draw_step(drawing, x0, y0, {
        "en": [140.2, EDGE - 1.5], "vdd": [EDGE - 7.5], "rail": [rail_x],
        "main_on": [main_on_x], "dump_on": [dump_on_x]})

    def level(port):
        box = step[port][1]
        return (box[1] + box[3]) / 2

    # ------------------------------------------------------------ vss
    # Cascode gate caps through CV's plate to the west stack, vdump's and the rail's
    # through Cp's plate to the east stack
    drawing.box("Metal5", cv["bottom"][2] - 0.5, 45.0, ca["bottom"][0] + 0.5, 70.0)
    drawing.box("Metal5", 167.0, ca["bottom"][3] - 0.5, ca["bottom"][2], cb["bottom"][1] + 0.5)
    drawing.box("Metal5", EDGE - 12.8, cp["bottom"][3] - 0.5, EDGE - 10.7, cv1["bottom"][1] + 0.5)
    drawing.box("Metal5", 239.5, cv1["bottom"][3] - 0.5, cv1["bottom"][2], cv2["bottom"][1] + 0.5)
    drawing.box("Metal5", 209.5, cv2["bottom"][3] - 0.5, cr["bottom"][2], cr["bottom"][1] + 0.5)
    ground = step["vss"][1]
    drawing.box("Metal1", ground[0], ground[1], ground[0] + 1.4, 4.8)
    stack(drawing, ground[0] + 0.05, 3.1, ground[0] + 1.35, 4.8, "Metal1", "Metal5")

    # ------------------------------------------------------------ vdump
    # Metal3 bus over MD north of the drain strip, up to a TopMetal1 strip that runs
    # east to XCV1, widened where nothing else is near. The probe label of the stack
    # measure sits on the join of XCV1 and XCV2.
    bus = rf["vdump"][1]
    strip = (bus[0] + 0.7, 33.25, 198.5, bus[3])
    stack(drawing, *bus, "Metal3", "Metal5")
    stack(drawing, strip[0], strip[1], bus[2], strip[3], "Metal5", "TopMetal1")
    drawing.box("TopMetal1", *strip)
    drawing.box("TopMetal1", 159.7, strip[1], 198.5, 37.4)
    drawing.box("TopMetal1", 190.5, strip[1], 198.5, cv1["top"][1] + 0.5)
    join = drawing.box("TopMetal1", 194.5, cv1["top"][3] - 0.5, 244.5, cv2["top"][1] + 0.5)
    stack(drawing, 204.5, join[1] + 0.3, 214.5, join[3] - 0.3, "TopMetal1", "TopMetal2")
    drawing.label("TopMetal2", "vdump", 209.5, (join[1] + join[3]) / 2)

    # feed XRV, 58 ohm from vdd: vdd head down to a stack under the vdd strap, vdump
    # head up to XCV1's plate
    cell, trans = drawing.pcell("rppd", {"w": "12u", "l": "2.4u"}, 201.0, 36.0)
    heads = drawing.shapes_of(cell, trans, "Metal1")
    low, high = heads[0], heads[-1]
    drawing.box("Metal1", low[0], 33.6, low[2], low[3])
    stack(drawing, low[0] + 0.1, 33.6, low[2] - 0.1, 35.8, "Metal1", "TopMetal2")
    drawing.box("Metal1", high[0], high[1], high[2], 40.5)
    stack(drawing, high[0] + 0.1, 38.5, high[2] - 0.1, 40.5, "Metal1", "TopMetal1")
    drawing.box("TopMetal1", high[0] + 0.1, 38.5, high[2] - 0.1, cv1["top"][1] + 0.5)

    # ------------------------------------------------------------ main_g
    # array line east, then a Metal4 and Metal5 block up to XCA's plate and down
    # to the driver track
    line = rf["main_g"][1]
    drawing.box("Metal4", line[2] - 1.0, line[1], 145.0, 31.0)
    drawing.box("Metal5", 140.0, line[1], 145.0, 31.0)
    stack(drawing, 145.0, line[1], 158.0, 37.9, "Metal4", "Metal5")
    stack(drawing, 145.0, 36.6, 158.0, 37.9, "Metal5", "TopMetal1")
    drawing.box("TopMetal1", 145.0, 36.6, 158.0, ca["top"][1] + 0.5)
    track = step["main_g"][1]
    drop = (track[0] + track[2]) / 2
    drawing.box("Metal4", drop - 0.3, level("main_g"), drop + 0.3, 31.0)
    drawing.box("Metal4", 157.0, line[1], drop + 0.3, 31.0)
    via(drawing, drop, level("main_g"), "Metal3", "Metal4")

    # ------------------------------------------------------------ dump_g
    # array bus east over the drivers to the trim switch, then a riser under XCA to
    # XCB's plate, on Metal3 alone where it crosses the vdd line
    gate = rf["dump_gate"][1]
    riser = step["dump_riser"][1]
    switch_x = 190.2
    drawing.box("Metal2", gate[2], gate[1], switch_x + 0.2, gate[3])
    drawing.box("Metal2", riser[0], riser[1], riser[2], gate[3])
    stack(drawing, 162.0, gate[1], 165.0, gate[3], "Metal2", "Metal3")
    stack(drawing, 162.0, gate[1], 165.0, 75.1, "Metal3", "Metal4")
    drawing.box("Metal3", 162.0, 75.1, 165.0, 77.0)
    dump_riser = stack(drawing, 162.0, 77.0, 165.0, 87.0, "Metal3", "Metal4")
    stack(drawing, 162.0, 85.5, 165.0, 87.0, "Metal4", "TopMetal1")
    drawing.box("TopMetal1", 162.0, 85.5, 165.0, cb["top"][1] + 0.5)

    # ------------------------------------------------------------ low-gain trim
    # Xctrim's plate on the drain strip, XMT under it with its own tie
    trim = capacitor(drawing, 7.3, 193.0, 14.2)
    drawing.box("TopMetal1", trim["top"][0], trim["top"][3] - 0.5, trim["top"][2], 29.0)
    switch = mos(drawing, "nmos", 10, 0.13, 2, 194.5, 5.6)
    tie(drawing, 193.5, 1.0, 197.0, 1.5)
    drawing.box("Metal1", 193.5, 1.0, 197.0, switch["source"][3])
    stack(drawing, 193.55, 3.1, 196.95, 4.7, "Metal1", "Metal5")
    drain = _middle(switch["drain"])
    via(drawing, drain, 8.1, "Metal2", "Metal5", 1, 3)
    drawing.box("Metal5", drain - 0.35, 7.4, drain + 0.35, trim["bottom"][1] + 0.5)
    gate_y = (switch["gate"][1] + switch["gate"][3]) / 2
    drawing.box("Metal2", switch_x - 0.2, gate_y, switch_x + 0.2, gate[3])
    via(drawing, switch_x, gate_y, "Metal1", "Metal2")
    drawing.box("Metal1", switch_x - 0.15, switch["gate"][1], switch["gate"][2], switch["gate"][3])

    # ------------------------------------------------------------ rail
    # Metal4 up under vdump's caps to XCR, on Metal3 past the vdd line
    via(drawing, rail_x, level("rail"), "Metal3", "Metal4")
    drawing.box("Metal4", rail_x - 0.3, level("rail"), rail_x + 0.3, 74.5)
    via(drawing, rail_x, 74.5, "Metal3", "Metal4")
    drawing.box("Metal3", rail_x - 0.2, 74.5, rail_x + 0.2, 77.5)
    via(drawing, rail_x, 77.5, "Metal3", "Metal4")
    drawing.box("Metal4", rail_x - 0.3, 77.5, rail_x + 0.3, 165.3)
    via(drawing, rail_x, 165.3, "Metal4", "TopMetal1")
    drawing.box("TopMetal1", rail_x - 1.0, 165.3, rail_x + 1.0, cr["top"][1] + 0.5)

    # ------------------------------------------------------------ vdd and en
    via(drawing, EDGE - 7.5, level("vdd"), "Metal3", "Metal4")

    # ------------------------------------------------------------ mode pins
    drawing.box("Metal3", main_on_x - 0.2, 1.25, main_on_x + 0.2, level("main_on"))
    stack(drawing, main_on_x - 1.25, 0.3, main_on_x + 1.25, 2.5, "Metal3", "TopMetal2")
    pin(drawing, "main_on", main_on_x - 1.25, 0.0, main_on_x + 1.25, 2.5)
    via(drawing, dump_on_x, level("dump_on"), "Metal3", "Metal4")
    drawing.box("Metal4", dump_on_x - 0.2, 1.25, dump_on_x + 0.2, level("dump_on"))
    stack(drawing, dump_on_x - 1.25, 0.3, dump_on_x + 1.25, 2.5, "Metal4", "TopMetal2")
    pin(drawing, "dump_on", dump_on_x - 1.25, 0.0, dump_on_x + 1.25, 2.5)
    return {"dump_g": ("Metal3", dump_riser)}


# ---------------------------------------------------------------- low-gain input shunt
RELIEF_RESISTOR = (5.5, 51.0)       # XRS, between Cin and CF
RELIEF_SWITCH   = (9.33, 54.5)      # XMS, over the middle of XRS's upper head
RELIEF_STRAP    = (18.0, 30.0)      # vss stack, then TopMetal2 north over CF
RELIEF_RUN      = (94.0, 106.0)     # TopMetal2 east over bias_ref to the pin's strap
DUMP_RUN        = 79.4              # dump_g line between CV and bias_ref


def draw_relief(drawing, cin, dump_riser, pin_strap):
    # XRS carries RF current, so its path has no single cuts. The return runs on
    # TopMetal2 round the north of CF and bias_ref to the vss pin's strap, because
    # the pins of lg_in, gate and source fill the south edge.
    x0, y0 = RELIEF_RESISTOR
    cell, trans = drawing.pcell("rppd", {"w": "10u", "l": "1.5u"}, x0, y0)
    low, high = [drawing.shapes_of(cell, trans, "Metal1")[index] for index in (0, -1)]

    # rf_in: Cin's plate north to a landing under the lower head
    plate = cin["top"]
    landing = (1.0, y0 - 4.6, x0 + 11.0, y0 - 0.6)
    drawing.box("TopMetal1", landing[0], plate[3] - 1.0, landing[2], landing[3])
    stack(drawing, *landing, "Metal1", "TopMetal1")
    drawing.box("Metal1", low[0], landing[1], low[2], low[3])

    # XMS: the gate is contacted at the west end of a poly bar under the fingers, so
    # the drains cross the bar on Metal1 down to the upper head and the sources rise
    xm, ym = RELIEF_SWITCH
    cell, trans = drawing.pcell("nmos", {"w": "20u", "l": "0.13u", "ng": "4"}, xm, ym)
    strips = sorted(b for b in drawing.shapes_of(cell, trans, "Metal1") if b[3] - b[1] > 0.3)
    polys = drawing.shapes_of(cell, trans, "GatPoly")
    top = ym + 5.0
    gate_x, gate_y = xm - 0.45, ym - 0.29
    drawing.box("GatPoly", gate_x - 0.23, ym - 0.48, max(p[2] for p in polys) + 0.1, ym - 0.10)
    drawing.box("Cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)

    # shunt: drains onto a Metal1 plate over the upper head
    drawing.box("Metal1", high[0], high[1], high[2], ym - 0.7)
    for drain in strips[1::2]:
        drawing.box("Metal1", drain[0], ym - 0.7, drain[2], ym)

    # vss: sources up to a plate over the substrate tie, east to the stack
    strap_west, strap_east = RELIEF_STRAP
    run_low, run_high = RELIEF_RUN
    for source in strips[0::2]:
        drawing.box("Metal1", source[0], top, source[2], top + 0.25)
    drawing.box("Metal1", xm - 0.3, top + 0.25, strap_east, top + 2.5)
    tie(drawing, xm, top + 0.9, strap_east - 0.5, top + 1.7)
    stack_x, stack_y = strap_west + 3.0, landing[1] + 0.2
    for metal in ("Metal2", "Metal3"):
        drawing.box(metal, xm + 0.3, top + 0.25, strap_east, top + 2.5)
    stack(drawing, xm + 0.3, top + 0.25, stack_x - 0.4, top + 2.5, "Metal1", "Metal3")
    stack(drawing, stack_x, stack_y, strap_east, top + 2.5, "Metal1", "Metal3")
    stack(drawing, stack_x, stack_y, strap_east, 58.3, "Metal3", "TopMetal2")
    drawing.box("TopMetal2", strap_west, stack_y, strap_east, run_high)
    drawing.box("TopMetal2", strap_west, run_low, pin_strap[0] + 1.0, run_high)

    # dump_g: north past XMS and the plate, east under CF's plate, then on between
    # CV and bias_ref to the riser under XCA
    turn_y, turn_x = top + 3.2, 44.0
    via(drawing, gate_x, gate_y, "Metal1", "Metal2")
    drawing.box("Metal2", gate_x - 0.2, gate_y, gate_x + 0.2, turn_y + 0.2)
    drawing.box("Metal2", gate_x - 0.2, turn_y - 0.2, turn_x + 0.2, turn_y + 0.2)
    drawing.box("Metal2", turn_x - 0.2, turn_y - 0.2, turn_x + 0.2, DUMP_RUN + 0.2)
    riser_x = (dump_riser[0] + dump_riser[2]) / 2
    drawing.box("Metal2", turn_x - 0.2, DUMP_RUN - 0.2, riser_x + 0.2, DUMP_RUN + 0.2)
    via(drawing, riser_x, DUMP_RUN, "Metal2", "Metal3")


# ---------------------------------------------------------------- top
EDGE = 248.5        # east edge, just past vdump's decoupling


def draw_core(drawing):
    # input devices with Cgs
    rf = draw_input(drawing, 82.0, 6.0)
    gate_strip, source_plate, drain_bus = rf["gate"][1], rf["source"][1], rf["drain"][1]
    ring_box = rf["vss"][1]

    # input DC block Cin: rf_in on its top plate, lg_in on its bottom plate
    cin = capacitor(drawing, 42, 3.0, 3.0)
    drawing.box("TopMetal1", 0.0, 20.0, cin["top"][0] + 1.0, 36.0)
    stack(drawing, 0.0, 20.0, 4.5, 36.0, "TopMetal1", "TopMetal2")
    pin(drawing, "rf_in", 0.0, 20.0, 4.5, 36.0)
    drawing.box("Metal5", cin["bottom"][2] - 1.0, 0.3, 61.3, 12.0)
    stack(drawing, 57.0, 0.3, 61.3, 12.0, "Metal5", "TopMetal2")
    pin(drawing, "lg_in", 57.0, 0.0, 61.3, 12.0)

    # gate: TopMetal2 from the pin over Cgs to the array, and the isolation resistor
    gate_low, gate_high = gate_strip[1] - 0.8, gate_strip[3] + 1.1
    drawing.box("TopMetal2", 63.5, gate_low, gate_strip[2], gate_high)
    drawing.pcell("rppd", {"w": "1u", "l": "46u"}, 61.0, 20.0)
    via(drawing, 61.5, 19.72, "Metal1", "TopMetal2")
    drawing.box("TopMetal2", 60.5, 18.72, 63.5, 20.72)
    pin(drawing, "gate", 63.5, 0.0, 67.5, gate_high)

    # source pin over the source plate
    pin(drawing, "source", source_plate[0], 0.0, source_plate[2] + 1.3, source_plate[3])

    # drain strip on TopMetal1 over the drain bus, on over the dump group to Cs,
    # Ctune and the pin. East of the bus it steps south, away from vdump's strip.
    middle = (drain_bus[1] + drain_bus[3]) / 2
    run_low, run_high = drain_bus[1] - 1.4, drain_bus[1] + 0.5
    stack(drawing, *drain_bus, "Metal3", "Metal5")
    stack(drawing, drain_bus[0], middle - 0.95, drain_bus[2], middle + 0.95, "Metal5", "TopMetal1")
    drawing.box("TopMetal1", drain_bus[2] - 2.0, run_low, EDGE, run_high)
    cs = capacitor(drawing, 18, EDGE - 33.0, 13.0)
    ctune = capacitor(drawing, 2, EDGE - 9.5, (run_low + run_high) / 2 - 1.0)
    stack(drawing, EDGE - 6.0, 27.0, EDGE, 32.6, "TopMetal1", "TopMetal2")
    pin(drawing, "drain", EDGE - 6.0, 27.0, EDGE, 32.6)

    # output match: Cs bottom plate and Cp top plate are rf_out
    cp = capacitor(drawing, 8, EDGE - 11.0, 3.0)
    drawing.box("Metal5", EDGE - 26.5, 6.5, EDGE - 17.0, cs["bottom"][1] + 0.5)
    stack(drawing, EDGE - 26.5, 6.5, EDGE - 17.0, 10.2, "Metal5", "TopMetal1")
    drawing.box("TopMetal1", EDGE - 26.5, 6.5, EDGE, 10.2)
    stack(drawing, EDGE - 17.0, 6.5, EDGE, 10.2, "TopMetal1", "TopMetal2")
    pin(drawing, "rf_out", EDGE - 17.0, 6.5, EDGE, 10.2)

    # bias blocks, mirrored so that their ports face the input devices and the
    # isolation resistor
    gate_bias = place_block(drawing, draw_gate_bias, "gate_bias", 72.0, 52.0, mirror=True)
    reference = place_block(drawing, draw_reference, "bias_ref", 52.0, 81.0, mirror=True)
    cv = capacitor(drawing, 41, 98.0, 37.0)
    cf = capacitor(drawing, 45, 3.0, 60.0)

    def centre(port):
        box = port[1]
        return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2

    # replica node and diode gate, up the west side of Cgs
    x_port, gb_port = gate_bias["x"][1], gate_bias["gb"][1]
    via(drawing, 69.0, 15.8, "Metal3", "Metal4")
    drawing.box("Metal3", 68.8, 15.6, 69.2, x_port[3])
    drawing.box("Metal3", 68.8, x_port[1], x_port[2], x_port[3])
    via(drawing, 70.0, 20.0, "Metal2", "Metal3")
    drawing.box("Metal3", 69.8, 19.8, 70.2, gb_port[3])
    drawing.box("Metal3", 69.8, gb_port[1], gb_port[2], gb_port[3])

    # reference current to the replica stack and the level shifter
    iin_port, iout_port = gate_bias["iin"][1], reference["iout"][1]
    iin_exit = rf["iin"][1]
    via(drawing, 68.0, (iin_exit[1] + iin_exit[3]) / 2, "Metal2", "Metal3")
    drawing.box("Metal3", 67.8, iin_exit[1] - 0.05, 68.2, 78.2)
    drawing.box("Metal3", 67.8, 64.8, iin_port[2], 65.2)
    drawing.box("Metal3", iin_port[0], iin_port[3] - 0.1, iin_port[2], 65.2)
    drawing.box("Metal3", iout_port[0], 77.8, 68.2, 78.2)
    drawing.box("Metal3", iout_port[0], 77.8, iout_port[2], iout_port[1] + 0.1)

    # filter node to the isolation resistor and CF
    fx, fy = centre(gate_bias["filt"])
    via(drawing, fx, fy, "Metal3", "Metal4")
    drawing.box("Metal4", 50.7, fy - 0.3, fx + 0.2, fy + 0.3)
    drawing.box("Metal4", 50.7, fy - 0.3, 51.3, 62.0)
    via(drawing, 51.0, 62.0, "Metal4", "TopMetal1")
    drawing.box("TopMetal1", cf["top"][2] - 1.0, 61.05, 51.95, 62.95)
    via(drawing, 61.5, 66.28, "Metal1", "Metal4")
    drawing.box("Metal4", 61.2, fy - 0.3, 61.8, 66.5)

    # cascode gate: CV from the input devices and from the enable switches
    vx, vy = centre(gate_bias["vcas"])
    via(drawing, vx, vy, "Metal3", "Metal4")
    drawing.box("Metal4", vx - 0.2, vy - 0.3, 96.2, vy + 0.3)
    via(drawing, 96.0, vy, "Metal4", "TopMetal1")
    drawing.box("TopMetal1", 95.05, vy - 0.95, cv["top"][0] + 1.0, vy + 0.95)
    riser = rf["vcas"][1]
    drawing.box("Metal5", riser[0], riser[3], riser[2], 34.9)
    stack(drawing, riser[0], 33.25, riser[2], 34.9, "Metal5", "TopMetal1")
    drawing.box("TopMetal1", riser[0], 33.25, cv["top"][0] + 2.0, 34.9)
    drawing.box("TopMetal1", cv["top"][0], 33.25, cv["top"][0] + 2.0, cv["top"][1] + 1.0)

    # vss: three branches that meet only at the pin. The guard ring, Cp and the pin
    # take the east stack. The replica's sources, both bias blocks, CV and CF take the
    # west stack, so that no bias current flows in the ring's path and the replica's
    # source stays at the pin's level.
    vss_port, vss_ref = gate_bias["vss"][1], reference["vss"][1]
    drawing.box("Metal3", vss_port[0], vss_port[3] - 0.1, vss_port[2], 72.3)
    via(drawing, (vss_port[0] + vss_port[2]) / 2, 72.0, "Metal3", "Metal4")
    drawing.box("Metal4", 48.0, 71.7, vss_ref[2], 72.3)
    via(drawing, 48.3, 72.0, "Metal4", "Metal5")
    stack(drawing, cv["bottom"][0], 71.7, vss_ref[2], 72.3, "Metal4", "Metal5")
    via(drawing, (vss_ref[0] + vss_ref[2]) / 2, 72.0, "Metal3", "Metal4")
    drawing.box("Metal3", vss_ref[0], 71.7, vss_ref[2], vss_ref[1] + 0.1)
    # The west stack reaches CV up the east side of the ring, clear of the cascode row.
    drawing.box("Metal1", 129.0, 0.3, 134.3, ring_box[1] + 0.8)
    stack(drawing, 129.0, 0.3, 134.3, 6.3, "Metal1", "TopMetal2")
    drawing.box("Metal5", 134.3, 3.0, cp["bottom"][0] + 0.6, 5.0)
    replica_source = rf["replica_source"][1]
    stack(drawing, replica_source[0], replica_source[1], 122.4, replica_source[3], "Metal2", "Metal5")
    for metal in METALS[1:5]:
        drawing.box(metal, 122.3, replica_source[1], 122.8, replica_source[3])
    stack(drawing, 122.7, 0.3, 127.2, 6.3, "Metal2", "TopMetal2")
    drawing.box("Metal5", 122.7, 0.3, 127.2, 7.4)
    drawing.box("Metal5", 122.7, 6.6, 139.4, 7.4)
    drawing.box("Metal5", 137.4, 6.6, 139.4, cv["bottom"][1] + 1.0)
    pin(drawing, "vss", 122.5, 0.0, 134.5, 6.5)

    # vdd: both bias blocks, Ctune and the pin beside the drain pin
    vdd_port, vdd_ref = gate_bias["vdd"][1], reference["vdd"][1]
    supply = reference["supply"][1]
    drawing.box("Metal3", vdd_port[0], vdd_port[3] - 0.1, vdd_port[2], 76.3)
    via(drawing, (vdd_port[0] + vdd_port[2]) / 2, 76.0, "Metal3", "Metal4")
    drawing.box("Metal4", vdd_port[0] - 0.1, 75.7, EDGE - 7.2, 76.3)
    stack(drawing, vdd_ref[0], 75.7, vdd_ref[2], supply[1] - 0.2, "Metal3", "Metal4")
    drawing.box("Metal4", vdd_ref[0], 75.7, vdd_ref[2], supply[3])
    stack(drawing, *supply, "Metal3", "Metal4")
    drawing.box("Metal4", EDGE - 7.8, 11.95, EDGE - 7.2, 76.3)
    stack(drawing, EDGE - 7.8, ctune["bottom"][1], EDGE - 7.2, ctune["bottom"][3], "Metal4", "Metal5")
    drawing.box("Metal4", EDGE - 7.8, 37.7, EDGE - 6.0, 38.3)
    stack(drawing, EDGE - 6.3, 34.8, EDGE, 41.0, "Metal4", "TopMetal2")
    pin(drawing, "vdd", EDGE - 6.3, 34.8, EDGE, 41.0)

    # en: both bias blocks, then down the east side of CV to the step's track and the pin
    en_port, en_ref = gate_bias["en"][1], reference["en"][1]
    drawing.box("Metal3", en_port[0], en_port[3] - 0.1, en_port[2], 74.3)
    via(drawing, (en_port[0] + en_port[2]) / 2, 74.0, "Metal3", "Metal4")
    drawing.box("Metal4", en_port[0] - 0.1, 73.7, 140.4, 74.3)
    via(drawing, (en_ref[0] + en_ref[2]) / 2, 74.0, "Metal3", "Metal4")
    drawing.box("Metal3", en_ref[0], 73.7, en_ref[2], en_ref[1] + 0.1)
    via(drawing, 140.2, 74.0, "Metal3", "Metal4")
    drawing.box("Metal3", 140.0, 13.45, 140.4, 74.2)
    stack(drawing, EDGE - 3.5, 12.5, EDGE, 15.5, "Metal3", "TopMetal2")
    pin(drawing, "en", EDGE - 3.5, 12.5, EDGE, 15.5)

    # supply decoupling above the core, on straps of its own to the vss and vdd pins
    decap = draw_decap(drawing, DECAP_ORIGIN[0], DECAP_ORIGIN[1])
    rail = decap["vss"][1]
    for metal in METALS[:4]:
        drawing.box(metal, 124.5, rail[1] - 1.0, 133.0, rail[3])
    stack(drawing, 124.5, rail[1] - 1.0, 133.0, rail[3], "Metal4", "TopMetal2")
    pin_strap = drawing.box("TopMetal2", 124.5, 6.5, 133.0, rail[3])
    strip = decap["strips"][1][-1]
    drawing.box("TopMetal2", strip[0], 35.5, 146.0, DECAP_ORIGIN[1] + 5.5)
    drawing.box("TopMetal2", strip[0], 35.5, EDGE, 41.0)

    step = draw_gain_step(drawing, rf, cv, cp)
    draw_relief(drawing, cin, step["dump_g"][1], pin_strap)


BLOCKS = {
    "bias_ref": draw_reference,
    "gate_bias": draw_gate_bias,
    "rf_array": draw_input,
}


def main(output, block=""):
    if block:
        if block not in BLOCKS:
            fail(f"unknown block {block}; known: {', '.join(BLOCKS)}")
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
