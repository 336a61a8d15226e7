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
    for card in cards:
        words = card.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise MeasurementError(f"netlist {path} has no subcircuit {name}")


def check_pins(cell, netlist):
    """The measured cell must be the layout of the netlist's subcircuit of its name."""
    labels = pin_labels(cell)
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
    options = parser.parse_args(arguments)

    # The layout is kept referenced, because its cell is void once it is collected.
    try:
        layout, cell = read_cell(options.gds, options.cell)
        if options.netlist:
            check_pins(cell, options.netlist)
        figures = measure(cell)
    except MeasurementError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    for violations in figures.values():
        for violation in violations:
            print(violation)
    for name, violations in figures.items():
        print(f"{name} = {len(violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
