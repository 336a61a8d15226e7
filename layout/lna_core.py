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
    box("Metal3", supply_x1, 1.37, supply_x2, plate_top)
    position = pmos_x + 0.6
    while position < row_end - 0.5:
        link(position, 2.01, "Metal1", "Metal2", 2, 2)
        if supply_x1 + 0.4 < position < supply_x2 - 0.4:
            link(position, 2.01, "Metal2", "Metal3", 2, 2)
        position += 1.8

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
    position = vn_riser[1] + 0.9
    while position < width - 1.8:
        link(position, tie_low + 0.5, "Metal1", "Metal2", 2, 2)
        position += 3.0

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
    return {name: ("Metal3", frame.shift(port)) for name, port in ports.items()}


def draw_gate_bias(drawing, x, y):
    raise NotImplementedError("bias_gate is not drawn yet")


def draw_input(drawing, x, y):
    raise NotImplementedError("lna_input is not drawn yet")


# ---------------------------------------------------------------- top
def draw_core(drawing):
    raise NotImplementedError("lna_core is not drawn yet")


BLOCKS = {
    "bias_ref": draw_reference,
    "bias_gate": draw_gate_bias,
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
