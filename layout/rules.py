#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py  own measure of latch-up and wide-metal rules
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from nookcoil.errors import MeasurementError  # noqa: E402

# ---------------------------------------------------------------- figures
#   figure                            rule         layers
#   lu_b_violations                   LU.b         Activ, pSD, NWell, Cont
#   metal1_wide_space_violations      M1.e         Metal1
#   metal_wide_space_violations       Mn.e         Metal2 to Metal5
#   metal_10um_space_violations       M1.f, Mn.f   Metal1 to Metal5
#   topmetal2_wide_space_violations   TM2.bR       TopMetal2
#   short_landings                    own          Via1 to TopVia2 on the pin nets
#   stack_ohm_PIN                     own          Via1 to TopVia2 below each pin or probe
#   replica_finger_mismatches         own          extracted netlist

# ---------------------------------------------------------------- layers
ACTIV   = (1, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)

METALS = {
    "Metal1":    ((8, 0),   "M1"),
    "Metal2":    ((10, 0),  "M2"),
    "Metal3":    ((30, 0),  "M3"),
    "Metal4":    ((50, 0),  "M4"),
    "Metal5":    ((67, 0),  "M5"),
    "TopMetal2": ((134, 0), "TM2"),
}
TOPMETAL1 = (126, 0)

# ---------------------------------------------------------------- rules
TIE_REACH_UM = 20.0
DISC_SIDES   = 256


@dataclass(frozen=True)
class SpaceRule:
    figure: str
    suffix: str
    layers: tuple
    width: float
    space: float
    run: float


LOWER_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

SPACE_RULES = (
    SpaceRule("metal1_wide_space_violations",    "e",  ("Metal1",),         0.30,  0.22,  1.0),
    SpaceRule("metal_wide_space_violations",     "e",  LOWER_METALS[1:],    0.39,  0.24,  1.0),
    SpaceRule("metal_10um_space_violations",     "f",  LOWER_METALS,       10.0,   0.60, 10.0),
    SpaceRule("topmetal2_wide_space_violations", "bR", ("TopMetal2",),      5.0,   5.0,  50.0),
)

# Spaces are looked for along the axes and the diagonals, both ways.
DIRECTIONS = ((1, 0), (-1, 0), (0, 1), (0, -1), (1, 1), (-1, -1), (1, -1), (-1, 1))


@dataclass
class Violation:
    rule: str
    box: db.DBox
    note: str

    def __str__(self):
        return (f"{self.rule} {self.note} at ({self.box.left:.3f}, {self.box.bottom:.3f})"
                f" to ({self.box.right:.3f}, {self.box.top:.3f}) um")


# ---------------------------------------------------------------- reading

GDS_HEADER = b"\x00\x06\x00\x02"


def read_cell(path, name=None):
    """The layout of a GDS file and the cell to measure in it."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"GDS file {path} missing")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise MeasurementError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path} is garbled ({error})") from None

    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise MeasurementError(f"{path} has {len(tops)} top cells ({names}), so the cell must be named")
        cell = tops[0]
    else:
        cell = layout.cell(name)
        if cell is None:
            raise MeasurementError(f"cell {name} missing from {path}")

    if not has_shapes(cell):
        raise MeasurementError(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


def pin_labels(cell):
    """Names of the texts in the cell itself (not its children), lower case."""
    layout = cell.layout()
    names = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            names.add(shape.text_string.lower())
    return names


def netlist_ports(path, name):
    """Ports of subcircuit NAME in a SPICE netlist, lower case."""
    for card in netlist_cards(path):
        words = card.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise MeasurementError(f"netlist {path} has no subcircuit {name}")


def check_pins(cell, netlist):
    """The measured cell must be the layout of the netlist's subcircuit of its name."""
    labels = pin_labels(cell) - set(PROBES)
    ports = set(netlist_ports(netlist, cell.name))
    if labels != ports:
        missing = ", ".join(sorted(ports - labels)) or "none"
        extra = ", ".join(sorted(labels - ports)) or "none"
        raise MeasurementError(f"the pins of {cell.name} differ from its netlist's ports "
                               f"(unlabelled ports: {missing}; labels that are no port: {extra})")


def has_shapes(cell):
    layout = cell.layout()
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        if not shapes.at_end():
            return True
    return False


def region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(value, dbu):
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise MeasurementError(f"{value:g} um is not a whole number of database units ({dbu:g} um)")
    return round(count)


def halve(length):
    if length % 2:
        raise MeasurementError(f"half of {length} database units is off the grid")
    return length // 2


# ---------------------------------------------------------------- latch-up

def disc(radius, sides=DISC_SIDES):
    # Vertices sit just outside the circle and edge midpoints just inside, by equal amounts,
    # so the polygon stays within 1 nm of a 20 um circle, rounding to the grid included.
    vertex = 2 * radius / (1 + math.cos(math.pi / sides))
    return db.Polygon([db.Point(round(vertex * math.cos(2 * math.pi * step / sides)),
                                round(vertex * math.sin(2 * math.pi * step / sides)))
                       for step in range(sides)])


def substrate_ties(activ, psd, nwell, cont):
    # P+ without a contact ties nothing, so it is not taken as a tie.
    p_plus = (activ & psd) - nwell
    return p_plus.interacting(cont & p_plus)


def substrate_nplus(activ, psd, nwell):
    return (activ - psd) - nwell


def outlying_nplus(activ, psd, nwell, cont, reach):
    """Parts of N+ outside NWell farther than reach (database units) from every substrate tie.

    Every part of an N+ area is held to the reach, not only its nearest edge. Each merged
    part beyond it is one violation.
    """
    nplus = substrate_nplus(activ, psd, nwell)
    ties = substrate_ties(activ, psd, nwell, cont)
    if ties.is_empty():
        return nplus.merged()
    covered = ties.minkowski_sum(disc(reach)).merged()
    return (nplus - covered).merged()


def latchup(cell):
    dbu = cell.layout().dbu
    outlying = outlying_nplus(region(cell, ACTIV), region(cell, PSD), region(cell, NWELL),
                              region(cell, CONT), to_dbu(TIE_REACH_UM, dbu))
    note = f"N+ farther than {TIE_REACH_UM:g} um from every substrate tie"
    return [Violation("LU.b", polygon.bbox().to_dtype(dbu), note) for polygon in outlying.each()]


# ---------------------------------------------------------------- wide-metal spaces

def wide_part(metal, width):
    """Parts of metal wider than width, from an opening by width / 2."""
    half = halve(width)
    return metal.sized(-half).sized(half) & metal


def narrow_gaps(metal, wide, half_space, direction):
    """Gaps below twice half_space from wide metal, stepping along direction, to any metal.

    The diagonal step is rounded to the grid, so diagonal spaces are judged to within 1 nm.
    """
    dx, dy = direction
    step = round(half_space / math.sqrt(2)) if dx and dy else half_space
    forward = db.Edge(0, 0, dx * step, dy * step)
    backward = db.Edge(0, 0, -dx * step, -dy * step)
    return ((wide.minkowski_sum(forward) & metal.minkowski_sum(backward)) - metal).merged()


def run_length(polygon, direction):
    dx, dy = direction
    projections = [point.y * dx - point.x * dy for point in polygon.each_point_hull()]
    return (max(projections) - min(projections)) / math.hypot(dx, dy)


def narrow_spaces(metal, width, space, run):
    """Spaces below space beside metal wider than width, over a run longer than run.

    Lengths are in database units. A gap is the area between a wide part and any metal,
    below the space along an axis or a diagonal, and its run is its extent across that
    direction. Gaps under the plain minimum space and notches count as well. Returns one
    (polygon, run) per merged gap area.
    """
    half_space = halve(space)
    metal = metal.merged()
    wide = wide_part(metal, width)
    if wide.is_empty():
        return []

    parts = []
    for direction in DIRECTIONS:
        for polygon in narrow_gaps(metal, wide, half_space, direction).each():
            length = run_length(polygon, direction)
            if length > run:
                parts.append((polygon, length))

    merged = db.Region([polygon for polygon, _ in parts]).merged()
    found = []
    for polygon in merged.each():
        area = db.Region(polygon)
        longest = max(length for part, length in parts if not (area & db.Region(part)).is_empty())
        found.append((polygon, longest))
    return found


def check_angles(metal, name, dbu):
    stray = metal.edges().with_angle(db.Edges.OrthoDiagonalEdges, True)
    if not stray.is_empty():
        edge = next(iter(stray.each())).to_dtype(dbu)
        raise MeasurementError(f"{name} has an edge off the 45 degree grid ({edge}), which is not measured")


def wide_spaces(cell, rule):
    dbu = cell.layout().dbu
    width = to_dbu(rule.width, dbu)
    space = to_dbu(rule.space, dbu)
    run = to_dbu(rule.run, dbu)

    violations = []
    for name in rule.layers:
        layer, prefix = METALS[name]
        metal = region(cell, layer)
        check_angles(metal, name, dbu)
        for polygon, length in narrow_spaces(metal, width, space, run):
            note = (f"{name} space below {rule.space:g} um beside a line wider than {rule.width:g} um"
                    f" over {length * dbu:.3f} um")
            violations.append(Violation(f"{prefix}.{rule.suffix}", polygon.bbox().to_dtype(dbu), note))
    return violations



# ---------------------------------------------------------------- via stacks

@dataclass(frozen=True)
class CutLevel:
    name: str
    layer: tuple
    below: str
    above: str
    size: float
    space: float
    array_space: float
    enclosure_below: float
    enclosure_above: float
    ohm: float


# Per-cut resistances are the kit's extraction values. Enclosures are the endcap values
# on every side, as the layout script draws them. Arrays over 3 by 3 need the wider
# space in one direction (V1.b1, Vn.b1).
CUT_LEVELS = (
    CutLevel("TopVia2", (133, 0), "TopMetal1", "TopMetal2", 0.90, 1.06, 1.06, 0.50, 0.50, 1.1),
    CutLevel("TopVia1", (125, 0), "Metal5",    "TopMetal1", 0.42, 0.42, 0.42, 0.10, 0.42, 2.2),
    CutLevel("Via4",    (66, 0),  "Metal4",    "Metal5",    0.19, 0.22, 0.29, 0.05, 0.05, 9.0),
    CutLevel("Via3",    (49, 0),  "Metal3",    "Metal4",    0.19, 0.22, 0.29, 0.05, 0.05, 9.0),
    CutLevel("Via2",    (29, 0),  "Metal2",    "Metal3",    0.19, 0.22, 0.29, 0.05, 0.05, 9.0),
    CutLevel("Via1",    (19, 0),  "Metal1",    "Metal2",    0.19, 0.22, 0.29, 0.05, 0.05, 9.0),
)
ARRAY_LIMIT = 3
PIN_TEXT    = (134, 25)
STACK_PINS  = ("rf_in", "lg_in", "gate", "source", "vss", "vdd", "drain", "rf_out")
# Internal nets labelled on TopMetal2 in the top cell for the stack measure; no port
PROBES      = ("vdump",)


def metal_layer(name):
    return TOPMETAL1 if name == "TopMetal1" else METALS[name][0]


@dataclass
class Landing:
    level: str
    net: str
    box: db.DBox
    holds: int
    fits: int

    def __str__(self):
        return (f"short {self.level} landing on {self.net} at ({self.box.left:.3f}, {self.box.bottom:.3f})"
                f" to ({self.box.right:.3f}, {self.box.top:.3f}) um: {self.holds} of {self.fits} cuts")


def pin_points(cell):
    """Label positions on TopMetal2's text purpose, by lower-case name."""
    index = cell.layout().find_layer(*PIN_TEXT)
    points = {}
    if index is None:
        return points
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        text = shape.text
        points[text.string.lower()] = db.Point(text.x, text.y)
    return points


def pin_net(cell, name, metals, cuts):
    """Metal and cut regions of the net that a pin's label marks, joined through cuts only."""
    points = pin_points(cell)
    if name not in points:
        raise MeasurementError(f"pin {name} has no label on TopMetal2 (134/25) in {cell.name}")
    probe = db.Region(db.Box(points[name], points[name]).enlarged(1, 1))
    net = {layer: db.Region() for layer in metals}
    net["TopMetal2"] = metals["TopMetal2"].interacting(probe)
    if net["TopMetal2"].is_empty():
        raise MeasurementError(f"the label of pin {name} lies on no TopMetal2")

    sizes = None
    while sizes != [net[layer].count() for layer in metals]:
        sizes = [net[layer].count() for layer in metals]
        for level in CUT_LEVELS:
            joined = cuts[level.name].interacting(net[level.below]) + cuts[level.name].interacting(net[level.above])
            net[level.below] = metals[level.below].interacting(joined)
            net[level.above] = metals[level.above].interacting(joined) + net[level.above]
            net[level.above] = net[level.above].merged()
    for level in CUT_LEVELS:
        net[level.name] = cuts[level.name].interacting(net[level.below]).interacting(net[level.above])
    return net


def fit_count(length, size, space):
    return max(0, int((length - size) / (size + space) + 1 + 1e-6))


def fits_in_box(width, height, level):
    columns = fit_count(width, level.size, level.space)
    rows = fit_count(height, level.size, level.space)
    if min(columns, rows) <= ARRAY_LIMIT:
        return columns * rows
    wide_columns = fit_count(width, level.size, level.array_space)
    wide_rows = fit_count(height, level.size, level.array_space)
    return max(columns * ARRAY_LIMIT, rows * ARRAY_LIMIT, wide_columns * rows, columns * wide_rows)


def fits_in_polygon(polygon, level, dbu):
    """Cuts that fit in a landing's inner area, at the plain pitch where it is no box."""
    box = polygon.bbox()
    if polygon.is_box():
        return fits_in_box(box.width() * dbu, box.height() * dbu, level)
    area = db.Region(polygon)
    size = round(level.size / dbu)
    pitch = round((level.size + level.space) / dbu)
    count = 0
    for x in range(box.left, box.right - size + 1, pitch):
        for y in range(box.bottom, box.top - size + 1, pitch):
            if (db.Region(db.Box(x, y, x + size, y + size)) - area).is_empty():
                count += 1
    return count


def landings(name, net, dbu):
    """Landings of a net that could hold two or more cuts and hold under half of them."""
    short = []
    for level in CUT_LEVELS:
        cuts = net[level.name]
        if cuts.is_empty():
            continue
        overlap = (net[level.below] & net[level.above]).merged()
        inner = (net[level.below].sized(-round(level.enclosure_below / dbu))
                 & net[level.above].sized(-round(level.enclosure_above / dbu))).merged()
        for piece in overlap.interacting(cuts).each():
            area = db.Region(piece)
            holds = cuts.interacting(area).count()
            fits = sum(fits_in_polygon(polygon, level, dbu) for polygon in (inner & area).each())
            if fits >= 2 and 2 * holds < fits:
                short.append(Landing(level.name, name, piece.bbox().to_dtype(dbu), holds, fits))
    return short


def stack_ohm(name, net, metals, cuts):
    """Cut resistance from a pin down to Metal1, each level's cuts in parallel.

    The walk follows only the cuts below the metal reached from the pin, so a branch that
    joins the net through a lower level elsewhere is left out.
    """
    upper = net["TopMetal2"]
    total = 0.0
    for level in CUT_LEVELS:
        below = cuts[level.name].interacting(upper)
        lower = net[level.below].interacting(below)
        count = below.interacting(lower).count()
        if count == 0:
            break
        total += level.ohm / count
        upper = lower
    return total


def measure_vias(cell, pins=STACK_PINS + PROBES):
    """Short landings on the pin and probe nets, and each one's stack resistance in ohm."""
    dbu = cell.layout().dbu
    metals = {name: region(cell, metal_layer(name)) for name in list(METALS) + ["TopMetal1"]}
    cuts = {level.name: region(cell, level.layer) for level in CUT_LEVELS}
    short, stacks = [], {}
    for name in pins:
        net = pin_net(cell, name, metals, cuts)
        short += landings(name, net, dbu)
        stacks[name] = stack_ohm(name, net, metals, cuts)
    return short, stacks


# ---------------------------------------------------------------- replica fingers

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FINGER_KEYS = ("w", "l", "as", "ad", "ps", "pd")

# replica: (gate net, a net on its source or drain), then the same for the device it copies
REPLICAS = {
    "M_B": (("xbias_gb", "xbias_x"), ("gate", None)),
    "MC":  (("vcas", "xbias_x"), ("vcas", "xinput_mid")),
}


def spice_number(word):
    match = word.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if match.endswith(suffix):
            head, scale = match[:-len(suffix)], SUFFIXES[suffix]
            break
    else:
        head, scale = match, 1.0
    try:
        return float(head) * scale
    except ValueError:
        raise MeasurementError(f"{word} is no SPICE number") from None


def netlist_cards(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"netlist {path} missing")
    cards, card = [], ""
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+"):
            card += " " + line[1:]
            continue
        cards.append(card)
        card = line
    cards.append(card)
    return [card for card in cards if card.strip() and not card.lstrip().startswith("*")]


def mos_fingers(path):
    """Every nmos and pmos instance: its four nets and its size, lower case."""
    fingers = []
    for card in netlist_cards(path):
        words = card.lower().split()
        models = [word for word in words[1:] if "=" not in word and word.startswith("sg13_")]
        if not words[0].startswith(("x", "m")) or not models or not models[0].endswith("mos"):
            continue
        nets = words[1:5]
        values = dict(word.split("=", 1) for word in words if "=" in word)
        missing = [key for key in FINGER_KEYS if key not in values]
        if missing:
            raise MeasurementError(f"{words[0]} in {path} lacks {', '.join(missing)}")
        fingers.append((nets, {key: spice_number(values[key]) for key in FINGER_KEYS}))
    return fingers


def finger_key(size):
    # source and drain sides may come out of the extraction either way round
    def rounded(value):
        return float(f"{value:.4g}")
    sides = sorted(((rounded(size["as"]), rounded(size["ps"])), (rounded(size["ad"]), rounded(size["pd"]))))
    return rounded(size["w"]), rounded(size["l"]), tuple(sides)


def select(fingers, gate, channel):
    return [size for nets, size in fingers
            if nets[1] == gate and (channel is None or channel in (nets[0], nets[2]))]


def replica_mismatches(path):
    """Replica fingers whose w, l, as, ad, ps or pd no finger of the copied device has."""
    fingers = mos_fingers(path)
    count = 0
    for name, ((gate, channel), (copied_gate, copied_channel)) in REPLICAS.items():
        replica = select(fingers, gate, channel)
        copied = select(fingers, copied_gate, copied_channel)
        if not replica or not copied:
            raise MeasurementError(f"{path} holds no finger of replica {name} or of the device it copies")
        keys = {finger_key(size) for size in copied}
        count += sum(finger_key(size) not in keys for size in replica)
    return count


# ---------------------------------------------------------------- command

def measure(cell):
    figures = {"lu_b_violations": latchup(cell)}
    for rule in SPACE_RULES:
        figures[rule.figure] = wide_spaces(cell, rule)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Latch-up and wide-metal space figures of a GDS cell.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", nargs="?", help="cell to measure (default: the single top cell)")
    parser.add_argument("--netlist", help="netlist of the same cell, whose ports the pin labels must match")
    parser.add_argument("--vias", action="store_true", help="short landings and stack resistance of the pin nets")
    parser.add_argument("--replica", action="store_true", help="replica fingers unlike the input devices' (needs --netlist)")
    options = parser.parse_args(arguments)

    # The layout is kept referenced, because its cell is void once it is collected.
    try:
        layout, cell = read_cell(options.gds, options.cell)
        if options.netlist:
            check_pins(cell, options.netlist)
        figures = measure(cell)
        values = {name: len(violations) for name, violations in figures.items()}
        if options.vias:
            short, stacks = measure_vias(cell)
            figures["short_landings"] = short
            values["short_landings"] = len(short)
            values.update({f"stack_ohm_{name}": f"{ohm:.4f}" for name, ohm in stacks.items()})
        if options.replica:
            if not options.netlist:
                raise MeasurementError("--replica needs --netlist")
            values["replica_finger_mismatches"] = replica_mismatches(options.netlist)
    except MeasurementError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    for violations in figures.values():
        for violation in violations:
            print(violation)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
