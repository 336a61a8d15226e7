# ----------------------------------------------------------------------------
# test_datasheet.py  rows, records and runs read for the datasheet
# ----------------------------------------------------------------------------

import hashlib
import json
import random
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nookcoil import corners, datasheet
from nookcoil.errors import MeasurementError

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"

S21 = {"name": "s21", "min": 12}
S11 = {"name": "s11", "max": -8}
DEVIATION = {"name": "compression", "min": -1, "max": 1}
NF = {"name": "nf", "min": 0, "max": 4.0}


def copy(tmp_path, name):
    target = tmp_path / name
    target.write_text((CASE / name).read_text())
    return target


# ---------------------------------------------------------------- values

def test_case_values_are_read():
    values = datasheet.read_values(CASE / "values.csv")

    assert values["s21"]["ss_hot"].value == 13.3906
    assert values["s21"]["tt"].unit == "dB"
    assert len(values["s21_mismatch"]) == 3
    assert values["core_current_spread"]["tt, sigma/mean of 16 samples"].value == 0.0173686


@pytest.mark.parametrize("old, new, message", [
    ("13.3906", "13.39o6", "cannot read"),
    ("13.3906", "nan", "cannot read"),
    ("row,where,value,unit,netlist", "row,where,value", "does not start"),
    ("nf,tt,1.83881,dB,schematic", "nf,tt,1.83881,dB", "fields"),
    ("nf,ss_hot,", "nf,tt,", "twice"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    path = copy(tmp_path, "values.csv")
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(MeasurementError, match=message):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("where, expected", [
    ("ss_cold", ("ss_cold", None, None)),
    ("tt sample 12", ("tt", 12, None)),
    ("tt, sigma/mean of 16 samples", ("tt", None, "sigma/mean")),
])
def test_places_are_split(where, expected):
    assert datasheet.split_where(where) == expected


def test_unknown_place_fails():
    with pytest.raises(MeasurementError, match="place"):
        datasheet.split_where("tt at 85 C")


# ---------------------------------------------------------------- table.md

CONFIGURED = [
    {"name": "s21", "figure": "sparams.s21_db", "min": 12, "about": "S21 at 2.44 GHz"},
    {"name": "s21_mismatch", "figure": "sparams.s21_db", "min": 12, "about": "S21 at 2.44 GHz", "samples": 3},
    {"name": "core_current_spread", "figure": "startup.core_current_ma", "max": 0.04,
     "about": "core current sigma over mean, 16 mismatch samples"},
    {"name": "nf", "figure": "noise.nf_max_db", "min": 0, "max": 4.0, "about": "NF over 2.40 to 2.48 GHz, from .noise"},
    {"name": "delta", "figure": "sparams.delta_max", "min": 0, "max": 1,
     "about": "|delta|, greatest over 0.1 to 10 GHz"},
]


def test_case_table_is_read():
    lines = datasheet.read_table(CASE / "table.md")

    assert [line.label for line in lines][-1] == "|delta|, greatest over 0.1 to 10 GHz"
    assert lines[0].limits == {"min": 12.0, "max": None}
    assert lines[3].limits == {"min": 0.0, "max": 4.0}
    assert lines[2].limits == {"min": None, "max": 0.04}
    assert lines[4].status == "not measured"


@pytest.mark.parametrize("text, expected", [
    ("at least 12", {"min": 12.0, "max": None}),
    ("at most -8", {"min": None, "max": -8.0}),
    ("at least -1, at most 1", {"min": -1.0, "max": 1.0}),
    ("no limit", {"min": None, "max": None}),
])
def test_limits_are_read(text, expected):
    assert datasheet.parse_limit(text, "table.md") == expected


@pytest.mark.parametrize("text", ["above 12", "at least twelve", "at most", ""])
def test_garbled_limit_fails(text):
    with pytest.raises(MeasurementError, match="limit"):
        datasheet.parse_limit(text, "table.md")


@pytest.mark.parametrize("old, new, message", [
    ("| Row | Limit |", "| Name | Limit |", "header"),
    ("| tt sample 2 | 14.609 |", "| tt sample 2 |", "cells"),
    ("at least 0, at most 4", "between 0 and 4", "limit"),
    ("| met |\n| \\|delta", "| met\n| \\|delta", "no table line"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    path = copy(tmp_path, "table.md")
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(MeasurementError, match=message):
        datasheet.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.read_table(tmp_path / "table.md")


def test_rows_take_their_lines_in_turn():
    pairs = datasheet.run_rows(CONFIGURED, datasheet.read_table(CASE / "table.md"), "table.md")

    assert [row["name"] for row, _ in pairs] == [row["name"] for row in CONFIGURED]
    assert pairs[1][1].status == "met"
    assert pairs[4][1].status == "not measured"


def test_rows_in_another_order_match_alike():
    shuffled = CONFIGURED[::-1]
    pairs = datasheet.run_rows(shuffled, datasheet.read_table(CASE / "table.md"), "table.md")
    assert {row["name"]: line.limits for row, line in pairs}["nf"] == {"min": 0.0, "max": 4.0}


def test_row_that_the_run_lacks_fails():
    extra = {"name": "s22", "figure": "sparams.s22_max_db", "max": -8, "about": "S22 over 2.40 to 2.48 GHz"}
    with pytest.raises(MeasurementError, match="no row s22"):
        datasheet.run_rows([*CONFIGURED, extra], datasheet.read_table(CASE / "table.md"), "table.md")


def test_row_that_the_configuration_lacks_fails():
    with pytest.raises(MeasurementError, match="configuration lacks"):
        datasheet.run_rows(CONFIGURED[:-1], datasheet.read_table(CASE / "table.md"), "table.md")


@pytest.mark.parametrize("change", [{"min": 13}, {"max": 20}, {"min": None}])
def test_row_with_another_limit_fails(change):
    rows = [dict(CONFIGURED[0], **change), *CONFIGURED[1:]]
    rows[0] = {key: value for key, value in rows[0].items() if value is not None}
    with pytest.raises(MeasurementError, match="not that of the configuration"):
        datasheet.run_rows(rows, datasheet.read_table(CASE / "table.md"), "table.md")


# ---------------------------------------------------------------- margins

def test_margin_of_each_limit():
    assert datasheet.margin(S21, 14.83) == pytest.approx(2.83)
    assert datasheet.margin(S11, -19.63) == pytest.approx(11.63)
    assert datasheet.margin(S21, 11.5) == pytest.approx(-0.5)
    assert datasheet.margin(S11, -7.0) == pytest.approx(-1.0)


def test_margin_of_a_window_is_to_the_nearer_limit():
    assert datasheet.margin(DEVIATION, 0.9) == pytest.approx(0.1)
    assert datasheet.margin(DEVIATION, -0.95) == pytest.approx(0.05)
    assert datasheet.margin(DEVIATION, -1.2) == pytest.approx(-0.2)


def test_margin_over_a_floor_of_zero_is_to_the_upper_limit():
    assert datasheet.margin(NF, 1.84) == pytest.approx(2.16)
    assert datasheet.margin(NF, -0.1) == pytest.approx(4.1)


def test_margin_without_limit_fails():
    with pytest.raises(MeasurementError, match="no limit"):
        datasheet.margin({"name": "gain"}, 14.8)


@pytest.mark.parametrize("samples", [[14.84, 14.61, 14.88], [14.88, 14.84, 14.61]])
def test_worst_of_a_lower_limit_is_the_least(samples):
    assert datasheet.worst(S21, samples) == 14.61


@pytest.mark.parametrize("samples", [[-19.6, -13.6, -16.7], [-13.6, -16.7, -19.6]])
def test_worst_of_an_upper_limit_is_the_greatest(samples):
    assert datasheet.worst(S11, samples) == -13.6


@pytest.mark.parametrize("samples", [[0.3, -0.8, 0.5], [-0.8, 0.5, 0.3]])
def test_worst_of_a_window_is_the_nearest_to_a_limit(samples):
    assert datasheet.worst(DEVIATION, samples) == -0.8


def test_samples_read_as_their_worst():
    values = datasheet.read_values(CASE / "values.csv")
    found = datasheet.readings({"name": "s21_mismatch", "min": 12}, values["s21_mismatch"])

    assert list(found) == ["tt"]
    assert found["tt"].value == 14.6091
    assert sorted(found["tt"].samples) == [14.6091, 14.8433, 14.878]


# ---------------------------------------------------------------- gain sweep

def test_case_sweep_compresses_at_known_level():
    note, sweeps = datasheet.read_linearity(CASE / "linearity.csv")

    assert note.startswith("gain sweep of known compression")
    assert datasheet.note_source(note, "linearity.csv") == "extracted"
    assert datasheet.compression_point(sweeps["tt"].levels, sweeps["tt"].gains) == pytest.approx(-14.0)
    assert datasheet.compression_point(sweeps["ss_hot"].levels, sweeps["ss_hot"].gains) is None


def test_failed_level_is_kept_apart(tmp_path):
    path = copy(tmp_path, "linearity.csv")
    path.write_text(path.read_text().replace("tt,-16,14.4", "tt,-16,failed"))
    _, sweeps = datasheet.read_linearity(path)

    assert sweeps["tt"].failed == [-16.0]
    assert -16.0 not in sweeps["tt"].levels
    assert sweeps["ss_hot"].failed == []


def test_unsorted_levels_give_the_same_point():
    levels = [-40, -30, -20, -16, -12, -8]
    gains = [15.0, 15.0, 14.8, 14.4, 13.6, 12.0]
    order = list(range(len(levels)))
    random.Random(3).shuffle(order)

    point = datasheet.compression_point([levels[i] for i in order], [gains[i] for i in order])
    assert point == pytest.approx(-14.0)


def test_compression_is_taken_from_the_lowest_level():
    # gain rising with level (expansion) must not move the reference
    assert datasheet.compression_point([-30, -20, -10, 0], [15.0, 15.5, 14.0, 13.0]) == pytest.approx(-10.0)


@pytest.mark.parametrize("levels, gains", [([-30], [15.0]), ([-30, -30, -20], [15.0, 14.9, 14.0])])
def test_short_or_repeated_sweep_fails(levels, gains):
    with pytest.raises(MeasurementError):
        datasheet.compression_point(levels, gains)


@pytest.mark.parametrize("old, new", [
    ("# gain sweep of known compression, written for the datasheet tests, extracted\n", ""),
    (", extracted\n", "\n"),
    ("corner,pin_dbm,gain_db", "corner,pin,gain"),
    ("tt,-16,14.4", "tt,-16,14.4x"),
    ("tt,-16,14.4", "tt,-16"),
])
def test_garbled_sweep_fails(tmp_path, old, new):
    path = copy(tmp_path, "linearity.csv")
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(MeasurementError):
        datasheet.read_linearity(path)


def test_absent_sweep_reads_as_not_run(tmp_path):
    assert datasheet.read_linearity(tmp_path / "linearity.csv") == (None, {})


# ---------------------------------------------------------------- two-tone record

def test_iip3_table_is_found(tmp_path):
    header = ["Corner", "Level (dBm)", "IIP3 (dBm)", "IM3 slope", "model"]
    rows = [["tt", "-30", "-4.1", "2.98", "not run"], ["ss_hot", "-30", "-5.02", "3.01", "not run"]]
    other = corners.simple_table(["Corner", "P1dB (dBm)"], [["tt", "-14"]])
    path = tmp_path / "iip3.rst"
    path.write_text("\n".join(["Record", "======", "", *other, "", "Text.", "",
                               *corners.simple_table(header, rows), ""]))

    assert datasheet.read_iip3(path) == (header, rows)


def test_iip3_list_table_is_found(tmp_path):
    path = tmp_path / "iip3.rst"
    path.write_text(".. list-table::\n   :header-rows: 1\n\n"
                    "   * - Corner\n     - IIP3 (dBm)\n     - model\n"
                    "   * - tt\n     - -4.1\n     - not run\n\nText.\n")

    assert datasheet.read_iip3(path) == (["Corner", "IIP3 (dBm)", "model"], [["tt", "-4.1", "not run"]])


def test_iip3_record_without_its_table_fails(tmp_path):
    path = tmp_path / "iip3.rst"
    path.write_text("IIP3\n====\n\nThe two-tone run did not finish.\n")
    with pytest.raises(MeasurementError, match="IIP3 column"):
        datasheet.read_iip3(path)


def test_absent_iip3_record_reads_as_not_run(tmp_path):
    assert datasheet.read_iip3(tmp_path / "iip3.rst") is None


# ---------------------------------------------------------------- runs

def git(folder, *arguments):
    return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments],
                          cwd=folder, check=True, capture_output=True, text=True).stdout.strip()


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


@pytest.fixture
def history(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("first\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "first")
    first = git(tmp_path, "rev-parse", "--short", "HEAD")
    (tmp_path / "deck.sp").write_text("second\n")
    git(tmp_path, "commit", "-q", "-am", "second")
    second = git(tmp_path, "rev-parse", "--short", "HEAD")
    return tmp_path, first, second


def test_run_of_the_head_commit(history):
    folder, _, second = history
    inputs = {"deck.sp": digest("second\n"), "build/gds/lna_core.gds": digest("any")}
    assert datasheet.run_commit(inputs, folder) == (second, [])


def test_run_of_an_older_commit(history):
    folder, first, _ = history
    assert datasheet.run_commit({"deck.sp": digest("first\n")}, folder) == (first, ["deck.sp"])


def test_run_of_no_commit(history):
    folder, _, _ = history
    assert datasheet.run_commit({"deck.sp": digest("third\n")}, folder) == (None, ["deck.sp"])


def test_record_older_than_the_gain_step_is_told_apart(history):
    folder, first, _ = history
    block = folder / datasheet.GAIN_STEP_BLOCK
    block.parent.mkdir()
    block.write_text("* gain step\n")
    git(folder, "add", datasheet.GAIN_STEP_BLOCK)
    git(folder, "commit", "-q", "-m", "gain step")
    third = git(folder, "rev-parse", "--short", "HEAD")
    assert datasheet.predates_gain_step(first, folder)
    assert not datasheet.predates_gain_step(third, folder)


def test_record_of_an_unknown_commit_fails(history):
    folder, _, _ = history
    with pytest.raises(MeasurementError, match="ls-tree"):
        datasheet.predates_gain_step("0000000", folder)


def write_report(folder, **fields):
    folder.mkdir(parents=True, exist_ok=True)
    report = {"name": "lna", "verdict": "OPEN", "not_run": [], "figures": {}, "inputs": {}}
    report.update(fields)
    (folder / "report.json").write_text(json.dumps(report))


def test_partial_run_has_no_rows(tmp_path):
    write_report(tmp_path / "lna", verdict="PARTIAL", not_run=["spec"])
    run = datasheet.read_run(tmp_path / "lna", "lna", tmp_path)
    assert not run.spec_run and run.verdict == "PARTIAL"


def test_run_without_its_values_fails(tmp_path):
    write_report(tmp_path / "lna")
    with pytest.raises(MeasurementError, match="values.csv missing"):
        datasheet.read_run(tmp_path / "lna", "lna", tmp_path)


def test_report_of_another_design_fails(tmp_path):
    write_report(tmp_path / "lna", name="lna_core")
    with pytest.raises(MeasurementError, match="not a report of lna"):
        datasheet.read_run(tmp_path / "lna", "lna", tmp_path)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no signoff run in build/signoff/lna"):
        datasheet.Datasheet(tmp_path)


# ---------------------------------------------------------------- records of other targets

RECORD_HEADER = ["Corner", "Pin (dBm)", "IIP3 extracted (dBm)", "IIP3 model (dBm)"]
RECORD_ROWS = [["tt", "-40", "3.69", "2.91"], ["ss_hot", "-40", "2.19", "1.80"],
               ["ss_cold", "-40", "1.02", "0.77"], ["ff_cold", "-40", "-0.11", "-0.90"]]


@pytest.mark.parametrize("rows", [RECORD_ROWS, RECORD_ROWS[::-1]])
def test_record_table_with_every_corner_and_the_model_passes(rows):
    datasheet.check_record_table(RECORD_HEADER, rows, "iip3.rst", "model")


def test_record_table_lacking_a_corner_fails():
    with pytest.raises(MeasurementError, match="lacks ss_cold"):
        datasheet.check_record_table(RECORD_HEADER, [RECORD_ROWS[0], RECORD_ROWS[1], RECORD_ROWS[3]], "iip3.rst")


def test_record_table_without_the_model_figure_fails():
    rows = [*RECORD_ROWS[:2], ["ss_cold", "-40", "1.02", "not run"], RECORD_ROWS[3]]
    with pytest.raises(MeasurementError, match="not run in its IIP3 model"):
        datasheet.check_record_table(RECORD_HEADER, rows, "iip3.rst", "model")
    with pytest.raises(MeasurementError, match="no model column"):
        datasheet.check_record_table(RECORD_HEADER[:3], [row[:3] for row in RECORD_ROWS], "iip3.rst", "model")


def test_record_origin_is_read_across_lines():
    text = "This page is generated by make iip3. It comes from the runs of commit\n79f2a75 on 2026-12-24, listed"
    assert datasheet.record_origin(text, "iip3.rst") == ("79f2a75", "2026-12-24")
    with pytest.raises(MeasurementError, match="names no commit"):
        datasheet.record_origin("It comes from the runs of today.", "iip3.rst")


def test_command_bench_folder_gives_its_figures():
    figures = datasheet.folder_figures(corners.ROOT / "tests" / "cases" / "corners" / "spec" / "model" / "tt")
    assert figures["s21_db"] == 14.7731
    assert datasheet.folder_figures(CASE / "absent") is None


# ---------------------------------------------------------------- curves

def test_curves_are_png():
    frequency = np.linspace(2.2e9, 2.7e9, 51)
    curves = {"tt": (frequency, 1.8 + 0.1 * (frequency / 1e9 - 2.44) ** 2),
              "ss_hot": (frequency, 2.4 + 0.1 * (frequency / 1e9 - 2.44) ** 2)}
    data = datasheet.plot_nf(curves)

    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    sweeps = {"tt": datasheet.Sweep(np.array([-40.0, -20.0, -10.0]), np.array([15.0, 14.8, 13.5]), [])}
    assert datasheet.plot_gain(sweeps)[:4] == b"\x89PNG"


# ---------------------------------------------------------------- writing

def bare_sheet(root):
    sheet = object.__new__(datasheet.Datasheet)
    sheet.root, sheet.outputs, sheet.removed = Path(root), {}, []
    return sheet


def test_failure_leaves_every_file_as_it_was(tmp_path, monkeypatch):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet.rst").write_text("old page\n")
    (tmp_path / "doc" / "datasheet_gain.png").write_bytes(b"old curve")
    sheet = bare_sheet(tmp_path)

    def build():
        sheet.output("doc/datasheet_sparams.png", b"new curve")
        sheet.removed.append("doc/datasheet_gain.png")
        raise MeasurementError("the noise run at ss_cold is missing")

    monkeypatch.setattr(sheet, "build", build)
    with pytest.raises(MeasurementError, match="ss_cold"):
        sheet.write()
    assert (tmp_path / "doc" / "datasheet.rst").read_text() == "old page\n"
    assert (tmp_path / "doc" / "datasheet_gain.png").read_bytes() == b"old curve"
    assert not (tmp_path / "doc" / "datasheet_sparams.png").exists()


def test_write_puts_every_output_in_place(tmp_path, monkeypatch):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet_gain.png").write_bytes(b"old curve")
    sheet = bare_sheet(tmp_path)

    def build():
        sheet.output("doc/datasheet.rst", "new page\n")
        sheet.output("build/datasheet/lna_tt.s2p", "! touchstone\n")
        sheet.removed.append("doc/datasheet_gain.png")

    monkeypatch.setattr(sheet, "build", build)
    sheet.write()
    assert (tmp_path / "doc" / "datasheet.rst").read_text() == "new page\n"
    assert (tmp_path / "build" / "datasheet" / "lna_tt.s2p").is_file()
    assert not (tmp_path / "doc" / "datasheet_gain.png").exists()


def test_readme_table_goes_between_its_markers(tmp_path, monkeypatch):
    sheet = bare_sheet(tmp_path)
    monkeypatch.setattr(sheet, "results", lambda: ["| Row | tt |", "|---|---|", "| S21 | 14.83 |"])
    text = f"# title\n\n{datasheet.RESULTS_BEGIN}\n| Row | tt |\n| S21 | 9.1 |\n{datasheet.RESULTS_END}\n\n## next\n"
    again = sheet.readme(text)

    assert "| S21 | 14.83 |" in again and "9.1" not in again
    assert again.startswith("# title\n") and again.endswith("\n\n## next\n")
    assert sheet.readme(again) == again


@pytest.mark.parametrize("text", ["# title\n", f"{datasheet.RESULTS_BEGIN}\n{datasheet.RESULTS_BEGIN}\n"
                                               f"{datasheet.RESULTS_END}\n"])
def test_readme_without_its_markers_fails(tmp_path, text):
    with pytest.raises(MeasurementError, match="markers"):
        bare_sheet(tmp_path).readme(text)
