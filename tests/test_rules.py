# ----------------------------------------------------------------------------
# test_rules.py  latch-up and wide-metal figures of drawn layouts
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules
from nookcoil.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

FIGURES = ("lu_b_violations", "metal1_wide_space_violations", "metal_wide_space_violations",
           "metal_10um_space_violations", "topmetal2_wide_space_violations")

ROTATIONS = (db.DTrans.R0, db.DTrans.R90, db.DTrans.R180, db.DTrans.R270)


class Drawing:
    """A one-cell layout on a 1 nm grid, drawn in um."""

    def __init__(self, name="core", rotation=db.DTrans.R0):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.rotation = db.DTrans(rotation)

    def insert(self, layer, shape):
        self.cell.shapes(self.layout.layer(*layer)).insert(shape.transformed(self.rotation))
        return self

    def box(self, layer, left, bottom, right, top):
        return self.insert(layer, db.DBox(left, bottom, right, top))

    def polygon(self, layer, points):
        return self.insert(layer, db.DPolygon([db.DPoint(x, y) for x, y in points]))

    def metal(self, name, left, bottom, right, top):
        return self.box(rules.METALS[name][0], left, bottom, right, top)

    def figures(self):
        return {name: len(violations) for name, violations in rules.measure(self.cell).items()}

    def write(self, path):
        self.layout.write(str(path))
        return path


def expected(**counts):
    return {name: counts.get(name, 0) for name in FIGURES}


def run_script(*arguments, cwd=ROOT):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            cwd=cwd, capture_output=True, text=True)
    result.figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            result.figures[name] = float(value) if "." in value else int(value)
    return result


# ---------------------------------------------------------------- latch-up

def tie(drawing, left=0.0, bottom=0.0, contact=True):
    """A 1 um ptap: Activ, pSD and one contact."""
    drawing.box(rules.ACTIV, left, bottom, left + 1, bottom + 1)
    drawing.box(rules.PSD, left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1)
    if contact:
        drawing.box(rules.CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)
    return drawing


def nmos_from_tie(distance_x, distance_y, rotation=db.DTrans.R0):
    """A tie at the origin and N+ of 2 by 1 um reaching (distance_x, distance_y) past its corner."""
    drawing = tie(Drawing(rotation=rotation))
    right, top = 1 + distance_x, 1 + distance_y
    if distance_y == 0:
        top = 1
    return drawing.box(rules.ACTIV, right - 2, top - 1, right, top)


@pytest.mark.parametrize("rotation", ROTATIONS)
@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1), (19.995, 0), (20.005, 1)])
def test_nplus_on_an_axis(rotation, distance, count):
    assert nmos_from_tie(distance, 0, rotation).figures() == expected(lu_b_violations=count)


@pytest.mark.parametrize("distance_x, distance_y, count", [
    (14.07, 14.07, 0),      # 19.898 um
    (14.215, 14.215, 1),    # 20.103 um
    (14.139, 14.139, 0),    # 19.996 um
    (14.146, 14.146, 1),    # 20.005 um
    (12.0, 15.99, 0),       # 19.992 um
    (12.0, 16.01, 1),       # 20.008 um
])
def test_nplus_on_a_slant(distance_x, distance_y, count):
    assert math.isclose(math.hypot(distance_x, distance_y), 20, abs_tol=0.11)
    assert nmos_from_tie(distance_x, distance_y).figures()["lu_b_violations"] == count


def test_only_the_far_part_of_nplus_is_reported():
    drawing = tie(Drawing()).box(rules.ACTIV, 10, 0, 30, 1)
    violations = rules.latchup(drawing.cell)
    assert len(violations) == 1
    assert violations[0].rule == "LU.b"
    assert violations[0].box.left == pytest.approx(21.0, abs=0.002)
    assert violations[0].box.right == pytest.approx(30.0, abs=0.001)
    assert drawing.figures() == expected(lu_b_violations=1)


def test_each_far_nplus_area_counts():
    drawing = tie(Drawing()).box(rules.ACTIV, 40, 0, 42, 1).box(rules.ACTIV, 0, -40, 1, -38)
    assert drawing.figures()["lu_b_violations"] == 2


def test_nplus_inside_nwell_is_ignored():
    drawing = tie(Drawing()).box(rules.ACTIV, 31, 0, 33, 1).box(rules.NWELL, 30, -1, 34, 2)
    assert drawing.figures() == expected()


def test_nplus_beside_nwell_counts():
    drawing = tie(Drawing()).box(rules.ACTIV, 31, 0, 33, 1).box(rules.NWELL, 30, 2, 34, 4)
    assert drawing.figures() == expected(lu_b_violations=1)


def test_pmos_inside_nwell_is_ignored():
    drawing = (tie(Drawing()).box(rules.ACTIV, 31, 0, 33, 1)
               .box(rules.PSD, 30.9, -0.1, 33.1, 1.1).box(rules.NWELL, 30, -1, 34, 2))
    assert drawing.figures() == expected()


def test_tie_without_contact_is_no_tie():
    drawing = tie(Drawing(), contact=False).box(rules.ACTIV, 5, 0, 7, 1)
    assert drawing.figures() == expected(lu_b_violations=1)
    assert tie(Drawing()).box(rules.ACTIV, 5, 0, 7, 1).figures() == expected()


def test_tie_inside_nwell_is_no_tie():
    drawing = tie(Drawing()).box(rules.NWELL, -1, -1, 2, 2).box(rules.ACTIV, 5, 0, 7, 1)
    assert drawing.figures() == expected(lu_b_violations=1)


def test_nplus_without_any_tie():
    assert Drawing().box(rules.ACTIV, 0, 0, 2, 1).figures() == expected(lu_b_violations=1)


@pytest.mark.parametrize("size, count", [(41.8, 0), (44.4, 1)])
def test_nplus_inside_a_guard_ring(size, count):
    """N+ of 2 um square in the middle of a 1 um wide ring, 18.9 and 20.2 um from it."""
    ring = db.DPolygon(db.DBox(0, 0, size, size))
    ring.insert_hole(db.DBox(1, 1, size - 1, size - 1))
    middle = size / 2
    drawing = (Drawing().insert(rules.ACTIV, ring).insert(rules.PSD, ring)
               .box(rules.CONT, 0.42, 0.42, 0.58, 0.58)
               .box(rules.ACTIV, middle - 1, middle - 1, middle + 1, middle + 1))
    assert drawing.figures() == expected(lu_b_violations=count)


def test_disc_within_one_and_a_half_nanometres_of_the_circle():
    disc = db.DPolygon(rules.disc(20000))
    for step in range(3600):
        angle = 2 * math.pi * step / 3600
        assert disc.inside(db.DPoint(19998.5 * math.cos(angle), 19998.5 * math.sin(angle)))
        assert not disc.inside(db.DPoint(20001.5 * math.cos(angle), 20001.5 * math.sin(angle)))


# ---------------------------------------------------------------- wide-metal spaces

def lines(name, width, gap, run, narrow, rotation=db.DTrans.R0):
    """A wide line and a narrow one beside it, parallel over run."""
    drawing = Drawing(rotation=rotation)
    drawing.metal(name, 0, -1, width, run + 1)
    return drawing.metal(name, width + gap, 0, width + gap + narrow, run)


@pytest.mark.parametrize("rotation", ROTATIONS)
@pytest.mark.parametrize("width, gap, run, count", [
    (0.31, 0.20, 1.1, 1),
    (0.29, 0.20, 1.1, 0),
    (0.31, 0.20, 0.9, 0),
    (0.31, 0.215, 1.1, 1),
    (0.31, 0.22, 1.1, 0),
    (0.31, 0.15, 1.1, 1),
])
def test_metal1_wide_space(rotation, width, gap, run, count):
    drawing = lines("Metal1", width, gap, run, 0.2, rotation)
    assert drawing.figures() == expected(metal1_wide_space_violations=count)


@pytest.mark.parametrize("rotation", ROTATIONS)
@pytest.mark.parametrize("name", rules.LOWER_METALS[1:])
@pytest.mark.parametrize("width, gap, run, count", [
    (0.40, 0.23, 1.1, 1),
    (0.38, 0.23, 1.1, 0),
    (0.40, 0.23, 0.9, 0),
    (0.40, 0.235, 1.1, 1),
    (0.40, 0.24, 1.1, 0),
])
def test_metal2_to_metal5_wide_space(rotation, name, width, gap, run, count):
    drawing = lines(name, width, gap, run, 0.2, rotation)
    assert drawing.figures() == expected(metal_wide_space_violations=count)


def test_metal1_and_metal2_bounds_differ():
    assert lines("Metal1", 0.40, 0.23, 1.1, 0.2).figures() == expected()
    assert lines("Metal2", 0.40, 0.23, 1.1, 0.2).figures() == expected(metal_wide_space_violations=1)
    assert lines("Metal1", 0.35, 0.21, 1.1, 0.2).figures() == expected(metal1_wide_space_violations=1)
    assert lines("Metal2", 0.35, 0.21, 1.1, 0.2).figures() == expected()


@pytest.mark.parametrize("rotation", ROTATIONS)
@pytest.mark.parametrize("name", rules.LOWER_METALS)
@pytest.mark.parametrize("width, gap, run, count", [
    (10.1, 0.5, 10.1, 1),
    (9.9, 0.5, 10.1, 0),
    (10.1, 0.5, 9.9, 0),
    (10.1, 0.595, 10.1, 1),
    (10.1, 0.6, 10.1, 0),
])
def test_metal_10um_space(rotation, name, width, gap, run, count):
    drawing = lines(name, width, gap, run, 0.3, rotation)
    assert drawing.figures() == expected(metal_10um_space_violations=count)


@pytest.mark.parametrize("rotation", ROTATIONS)
@pytest.mark.parametrize("width, gap, run, count", [
    (5.1, 4.9, 51, 1),
    (4.9, 4.9, 51, 0),
    (5.1, 4.9, 49, 0),
    (5.1, 4.995, 51, 1),
    (5.1, 5.0, 51, 0),
])
def test_topmetal2_wide_space(rotation, width, gap, run, count):
    drawing = lines("TopMetal2", width, gap, run, 2.0, rotation)
    assert drawing.figures() == expected(topmetal2_wide_space_violations=count)


def slanted_lines(gap, length):
    """Two Metal2 lines at 45 degrees, 0.424 and 0.212 um wide, gap * sqrt(2) apart."""
    def line(low, high, start, stop):
        return [(start - low, start + low), (stop - low, stop + low),
                (stop - high, stop + high), (start - high, start + high)]

    return (Drawing().polygon(rules.METALS["Metal2"][0], line(0, 0.3, -0.5, length + 0.5))
            .polygon(rules.METALS["Metal2"][0], line(0.3 + gap, 0.45 + gap, 0, length)))


@pytest.mark.parametrize("gap, length, count", [
    (0.165, 0.8, 1),     # 0.233 um over 1.131 um
    (0.175, 0.8, 0),     # 0.247 um over 1.131 um
    (0.165, 0.6, 0),     # 0.233 um over 0.849 um
])
def test_slanted_space(gap, length, count):
    assert slanted_lines(gap, length).figures() == expected(metal_wide_space_violations=count)


def test_notch_counts():
    slot = [(0, 0), (1.0, 0), (1.0, 2.0), (0.6, 2.0), (0.6, 0.5), (0.4, 0.5), (0.4, 2.0), (0, 2.0)]
    drawing = Drawing().polygon(rules.METALS["Metal1"][0], slot)
    violations = rules.wide_spaces(drawing.cell, rules.SPACE_RULES[0])
    assert len(violations) == 1
    assert "over 1.500 um" in violations[0].note


def test_each_side_of_a_wide_line_counts():
    drawing = lines("Metal1", 0.31, 0.2, 1.1, 0.2).metal("Metal1", -0.4, 0, -0.2, 1.1)
    assert drawing.figures() == expected(metal1_wide_space_violations=2)


@pytest.mark.parametrize("length, count", [(0.9, 0), (1.1, 1)])
def test_run_counts_beside_the_wide_part_only(length, count):
    drawing = (Drawing().metal("Metal1", 0, 0, 0.31, length).metal("Metal1", 0, length, 0.2, 3)
               .metal("Metal1", 0.51, 0, 0.71, 3))
    assert drawing.figures() == expected(metal1_wide_space_violations=count)


def test_narrow_lines_are_left_to_the_kit():
    drawing = Drawing().metal("Metal1", 0, 0, 0.2, 5).metal("Metal1", 0.39, 0, 0.59, 5)
    assert drawing.figures() == expected()


def test_violation_names_rule_and_place():
    drawing = lines("Metal3", 0.40, 0.23, 1.1, 0.2)
    (violation,) = rules.wide_spaces(drawing.cell, rules.SPACE_RULES[1])
    assert violation.rule == "M3.e"
    assert 0.40 <= violation.box.left < violation.box.right <= 0.63
    assert violation.box.bottom == pytest.approx(0) and violation.box.top == pytest.approx(1.1)
    assert "over 1.100 um" in violation.note

    drawing = lines("Metal4", 10.1, 0.5, 10.1, 0.3)
    assert [violation.rule for violation in rules.wide_spaces(drawing.cell, rules.SPACE_RULES[2])] == ["M4.f"]
    drawing = lines("TopMetal2", 5.1, 4.9, 51, 2)
    assert [violation.rule for violation in rules.wide_spaces(drawing.cell, rules.SPACE_RULES[3])] == ["TM2.bR"]


def test_off_grid_angle_fails():
    drawing = Drawing().polygon(rules.METALS["Metal2"][0], [(0, 0), (3, 0), (3, 1.7)])
    with pytest.raises(MeasurementError, match="Metal2"):
        rules.measure(drawing.cell)


# ---------------------------------------------------------------- command line

def test_command_prints_violations_then_figures(tmp_path):
    drawing = tie(lines("Metal1", 0.31, 0.2, 1.1, 0.2), 5, 5).box(rules.ACTIV, 30, 5, 32, 6)
    path = drawing.write(tmp_path / "core.gds")
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    assert result.figures == expected(lu_b_violations=1, metal1_wide_space_violations=1)
    printed = result.stdout.splitlines()
    assert printed[0].startswith("LU.b ") and printed[1].startswith("M1.e ")
    assert printed[2:] == [f"{name} = {expected(lu_b_violations=1, metal1_wide_space_violations=1)[name]}"
                           for name in FIGURES]


def test_command_from_another_folder_with_cell_named(tmp_path):
    drawing = lines("Metal1", 0.29, 0.2, 1.1, 0.2)
    drawing.write(tmp_path / "core.gds")
    result = run_script("core.gds", "core", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures == expected()


def failure(result, words):
    assert result.returncode != 0
    assert result.figures == {}
    assert words in result.stderr


def test_command_missing_file(tmp_path):
    failure(run_script(tmp_path / "absent.gds"), "missing")


def test_command_text_file(tmp_path):
    path = tmp_path / "core.gds"
    path.write_text("lna_core\nMetal1 0 0 1 1\n")
    failure(run_script(path), "not a GDS")


def test_command_truncated_file(tmp_path):
    path = lines("Metal1", 0.31, 0.2, 1.1, 0.2).write(tmp_path / "core.gds")
    path.write_bytes(path.read_bytes()[:100])
    failure(run_script(path), "garbled")


def test_command_missing_cell(tmp_path):
    path = lines("Metal1", 0.31, 0.2, 1.1, 0.2).write(tmp_path / "core.gds")
    failure(run_script(path, "lna_core"), "cell lna_core missing")


def test_command_cell_without_shapes(tmp_path):
    failure(run_script(Drawing().write(tmp_path / "core.gds")), "no shapes")


def test_command_two_top_cells(tmp_path):
    drawing = lines("Metal1", 0.31, 0.2, 1.1, 0.2)
    drawing.layout.create_cell("spare")
    path = drawing.write(tmp_path / "core.gds")
    failure(run_script(path), "2 top cells")
    failure(run_script(path, "spare"), "no shapes")
    assert run_script(path, "core").figures == expected(metal1_wide_space_violations=1)


# ---------------------------------------------------------------- pins against the netlist

def labelled(names):
    drawing = lines("Metal1", 0.29, 0.2, 1.1, 0.2)
    for index, name in enumerate(names):
        drawing.cell.shapes(drawing.layout.layer(134, 25)).insert(db.DText(name, db.DTrans(index * 3.0, 5.0)))
    return drawing


def netlist(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return path


def test_pins_match_the_netlist(tmp_path):
    path = labelled(["rf_in", "rf_out", "VSS"]).write(tmp_path / "core.gds")
    spice = netlist(tmp_path, "* core\n.subckt core rf_in\n+ rf_out vss\nX1 a b c\n.ends core\n")
    result = run_script(path, "--netlist", spice)
    assert result.returncode == 0, result.stderr
    assert result.figures == expected()


@pytest.mark.parametrize("labels, text, words", [
    (["rf_in", "rf_out"], ".subckt core rf_in rf_out vss\n.ends\n", "unlabelled ports: vss"),
    (["rf_in", "rf_out", "vss", "en"], ".subckt core rf_in rf_out vss\n.ends\n", "labels that are no port: en"),
    (["rf_in"], ".subckt other rf_in\n.ends\n", "no subcircuit core"),
])
def test_pins_that_differ_from_the_netlist_fail(tmp_path, labels, text, words):
    path = labelled(labels).write(tmp_path / "core.gds")
    failure(run_script(path, "--netlist", netlist(tmp_path, text)), words)


def test_missing_netlist_fails(tmp_path):
    path = labelled(["rf_in"]).write(tmp_path / "core.gds")
    failure(run_script(path, "--netlist", tmp_path / "absent.spice"), "missing")


# ---------------------------------------------------------------- via landings and stacks

LEVELS = {level.name: level for level in rules.CUT_LEVELS}


def pin_label(drawing, name, x, y):
    drawing.cell.shapes(drawing.layout.layer(*rules.PIN_TEXT)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    return drawing


def layer_of(name):
    return rules.metal_layer(name)


def riser(drawing, x, y, name="gate"):
    """A pin on TopMetal2 with one cut a level down to Metal1, in pads too small to hold two."""
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        drawing.box(layer_of(metal), x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for metal in ("TopMetal1", "TopMetal2"):
        drawing.box(layer_of(metal), x - 0.95, y - 0.95, x + 0.95, y + 0.95)
    for level in rules.CUT_LEVELS:
        half = level.size / 2
        drawing.box(level.layer, x - half, y - half, x + half, y + half)
    return pin_label(drawing, name, x, y)


def cut_row(drawing, level, count, x, y, pitch=None):
    pitch = pitch or 2 * level.size + level.space
    for index in range(count):
        left = x + index * pitch
        drawing.box(level.layer, left, y, left + level.size, y + level.size)
    return drawing


def plate_stack(counts, name="core"):
    """A 10 um plate on every metal under a labelled pin, with counts[level] cuts at each level."""
    drawing = pin_label(Drawing(name), "gate", 5, 5)
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        drawing.box(layer_of(metal), 0, 0, 10, 10)
    for name, count in counts.items():
        cut_row(drawing, LEVELS[name], count, 0.5, 4.5)
    return drawing


def stacks(drawing, pins=("gate",)):
    return rules.measure_vias(drawing.cell, pins)


def test_single_cut_stack_is_the_kit_sum():
    _, ohm = stacks(plate_stack({name: 1 for name in LEVELS}))
    assert ohm["gate"] == pytest.approx(1.1 + 2.2 + 4 * 9.0)


def test_cuts_of_a_level_are_in_parallel():
    counts = {"TopVia2": 2, "TopVia1": 1, "Via4": 1, "Via3": 1, "Via2": 1, "Via1": 4}
    _, ohm = stacks(plate_stack(counts))
    assert ohm["gate"] == pytest.approx(0.55 + 2.2 + 3 * 9.0 + 2.25)


def test_stack_stops_where_the_cuts_end():
    _, ohm = stacks(plate_stack({"TopVia2": 1, "TopVia1": 2}))
    assert ohm["gate"] == pytest.approx(1.1 + 1.1)


def test_cuts_of_another_net_do_not_count():
    drawing = plate_stack({"TopVia2": 1})
    drawing.box(layer_of("TopMetal1"), 20, 0, 30, 10).box(layer_of("TopMetal2"), 20, 0, 30, 10)
    cut_row(drawing, LEVELS["TopVia2"], 3, 21, 4.5)
    _, ohm = stacks(drawing)
    assert ohm["gate"] == pytest.approx(1.1)


def landing(count, name="gate"):
    """A 3 um Metal1 and Metal2 overlap that holds count Via1 cuts, reached from a riser."""
    drawing = riser(Drawing(), 20, 1.5, name)
    drawing.box(layer_of("Metal1"), 0, 0, 3, 3).box(layer_of("Metal2"), 0, 0, 3, 3)
    drawing.box(layer_of("Metal2"), 3, 1.3, 20, 1.7)
    level = LEVELS["Via1"]
    placed = 0
    for row in range(7):
        for column in range(6):
            if placed < count:
                left, bottom = 0.05 + column * 0.48, 0.05 + row * 0.41
                drawing.box(level.layer, left, bottom, left + level.size, bottom + level.size)
                placed += 1
    return drawing


def test_fits_in_a_box_take_the_array_space():
    # 2.9 um inside: 7 cuts a side at 0.41 um, 6 at 0.48 um, so 6 by 7 beats 3 by 7
    assert rules.fits_in_box(2.9, 2.9, LEVELS["Via1"]) == 42
    assert rules.fits_in_box(2.9, 0.5, LEVELS["Via1"]) == 7
    assert rules.fits_in_box(0.5, 2.9, LEVELS["Via1"]) == 7
    assert rules.fits_in_box(0.18, 2.9, LEVELS["Via1"]) == 0
    assert rules.fits_in_box(4.0, 4.0, LEVELS["TopVia2"]) == 4


@pytest.mark.parametrize("count, short", [(1, 1), (20, 1), (21, 0), (42, 0)])
def test_landing_under_half_full_is_short(count, short):
    found, _ = stacks(landing(count))
    assert len(found) == short
    if short:
        assert (found[0].level, found[0].net, found[0].holds, found[0].fits) == ("Via1", "gate", count, 42)


def test_landing_that_holds_one_cut_is_not_judged():
    found, _ = stacks(riser(Drawing(), 0, 0))
    assert found == []


def test_landing_off_the_pin_nets_is_not_judged():
    drawing = landing(1).box(layer_of("TopMetal2"), 40, 0, 42, 2)
    pin_label(drawing, "vss", 41, 1)
    found, _ = stacks(drawing, pins=("vss",))
    assert found == []


def test_pin_without_label_fails():
    with pytest.raises(MeasurementError, match="pin vss has no label"):
        stacks(landing(1), pins=("gate", "vss"))


def test_label_off_topmetal2_fails():
    drawing = pin_label(landing(1), "vss", 50, 50)
    with pytest.raises(MeasurementError, match="lies on no TopMetal2"):
        stacks(drawing, pins=("vss",))


# ---------------------------------------------------------------- replica fingers

FINGERS = """* extracted core
.subckt lna_core gate source drain vss
X1 source gate mid vss sg13_lv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.13u
X2 mid gate source vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u
X3 drain vcas xinput_mid vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.13u
X4 xinput_mid vcas drain vss sg13_lv_nmos ad=1.14p pd=6.38u
+ as=1.14p ps=6.38u w=6u l=0.13u
X5 vss xbias_gb xbias_x vss sg13_lv_nmos {mb1}
X6 xbias_x xbias_gb vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u
X7 iref vcas xbias_x vss sg13_lv_nmos {mc1}
X8 xbias_gb xbias_gb vss vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u
.ends lna_core
"""
SAME_END = "ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.13u"


def finger_netlist(tmp_path, mb1=SAME_END, mc1=SAME_END):
    path = tmp_path / "lna_core.spice"
    path.write_text(FINGERS.format(mb1=mb1, mc1=mc1))
    return path


def test_replica_drawn_as_the_units_matches(tmp_path):
    assert rules.replica_mismatches(finger_netlist(tmp_path)) == 0


@pytest.mark.parametrize("mb1, mc1, count", [
    ("ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.13u", SAME_END, 1),
    (SAME_END, "ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.13u", 1),
    ("ad=1.14p pd=6.38u as=2.04p ps=12.7u w=6u l=0.13u", SAME_END, 1),
    ("ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.15u", "ad=1.14p pd=6.38u as=2.04p ps=12.68u w=3u l=0.13u", 2),
    ("as=1.14p ps=6.38u ad=2.04p pd=12.68u w=6u l=0.13u", SAME_END, 0),
])
def test_replica_fingers_that_differ_count(tmp_path, mb1, mc1, count):
    assert rules.replica_mismatches(finger_netlist(tmp_path, mb1, mc1)) == count


def test_replica_missing_fails(tmp_path):
    path = tmp_path / "lna_core.spice"
    path.write_text(FINGERS.replace("xbias_x", "other").format(mb1=SAME_END, mc1=SAME_END))
    with pytest.raises(MeasurementError, match="no finger of replica"):
        rules.replica_mismatches(path)


@pytest.mark.parametrize("mb1, words", [
    ("ad=1.14p pd=6.38u as=2.04q ps=12.68u w=6u l=0.13u", "no SPICE number"),
    ("ad=1.14p pd=6.38u ps=12.68u w=6u l=0.13u", "lacks as"),
])
def test_replica_garbled_fails(tmp_path, mb1, words):
    with pytest.raises(MeasurementError, match=words):
        rules.replica_mismatches(finger_netlist(tmp_path, mb1))


def test_command_prints_stacks_and_replica(tmp_path):
    drawing = plate_stack({name: 1 for name in LEVELS}, "lna_core")
    pins = [name for name in rules.STACK_PINS + rules.PROBES if name != "gate"]
    for index, name in enumerate(pins):
        riser(drawing, 20 + 3 * index, 20, name)
    path = drawing.write(tmp_path / "core.gds")
    spice = finger_netlist(tmp_path)
    spice.write_text(spice.read_text().replace(".subckt lna_core gate source drain vss",
                                               ".subckt lna_core " + " ".join(rules.STACK_PINS)))
    result = run_script(path, "--vias", "--replica", "--netlist", spice)
    assert result.returncode == 0, result.stderr
    assert result.figures["stack_ohm_gate"] == pytest.approx(39.3)
    assert result.figures["stack_ohm_vss"] == pytest.approx(39.3)
    assert result.figures["stack_ohm_vdump"] == pytest.approx(39.3)
    assert result.figures["replica_finger_mismatches"] == 0
    assert result.figures["short_landings"] >= 1


def test_command_replica_without_netlist_fails(tmp_path):
    path = lines("Metal1", 0.31, 0.2, 1.1, 0.2).write(tmp_path / "core.gds")
    failure(run_script(path, "--replica"), "--replica needs --netlist")
