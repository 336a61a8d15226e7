# ----------------------------------------------------------------------------
# test_corners.py  figures read from signoff sim runs
# ----------------------------------------------------------------------------

import shutil

import pytest

from nookcoil import corners
from nookcoil.errors import MeasurementError

CASE = "tests/cases/corners"
STDOUT = (corners.ROOT / CASE / "stdout.txt").read_text()


@pytest.fixture
def config():
    return corners.read_config(f"{CASE}/case.toml")


@pytest.fixture
def spec(tmp_path):
    """A private copy of the case's run folders."""
    target = tmp_path / "spec"
    shutil.copytree(corners.ROOT / CASE / "spec", target)
    return target


def read(config, spec, stdout=STDOUT, returncode=0, samples=2):
    return corners.read_run(config, "sparams", "tt", samples, stdout, returncode, spec)[0]


# ---------------------------------------------------------------- log lines

def test_figure_from_known_lines():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "S21_dB = 15.2927\n"
            "heap = 4096 bytes.\n"
            "No. of Data Rows : 231\n")
    assert corners.parse_figures(text, "run.log") == {"s21_db": 15.2927}


@pytest.mark.parametrize("line", ["s21_db = 15.29x", "s21_db = nan", "s21_db = failed", "s21_db ="])
def test_garbled_line_fails(line):
    with pytest.raises(MeasurementError, match="cannot read"):
        corners.parse_figures(f"k_min = 4.4\n{line}\n", "post.log")


def test_figure_printed_twice_with_two_values_fails():
    with pytest.raises(MeasurementError, match="twice"):
        corners.parse_figures("s21_db = 15.2\ns21_db = 15.3\n", "post.log")


# ---------------------------------------------------------------- one run

def test_case_run_is_read(config, spec):
    run = read(config, spec)
    assert run.figures == {"supply_current_ma": 3.53425, "s21_db": 15.2927, "k_min": 4.40086}
    assert [one["s21_db"] for one in run.sample_figures] == [15.0341, 15.8858]
    assert run.verdicts["s21"][0] == "met"
    assert set(run.verdicts) == {"s21", "s21_mismatch", "k"}


# ---------------------------------------------------------------- runs at an 'at'

LOW_LINE = "sparams tt gain_low=1: supply_current_ma=3.5, s21_db=-0.7, k_min=76\n"
LOW_ROW = {"name": "k_low", "figure": "sparams.k_min", "min": 1, "at": {"gain_low": 1}}


def with_low_row(config):
    return corners.Config(config.path, config.name, config.benches, [*config.rows, LOW_ROW],
                          config.corners, config.own_corners)


def low_case(spec):
    folder = spec / "sparams" / "tt_gain_low_1"
    folder.mkdir()
    (folder / "run.log").write_text("supply_current_ma = 3.5\n")
    (folder / "post.log").write_text("s21_db = -0.7\nk_min = 76\n")
    return STDOUT.replace("row k,", "row k_low, met on the schematic: 76 (at least 1) at tt gain_low=1\nrow k,") + LOW_LINE


def test_run_at_an_at_is_read_beside_the_bench(config, spec):
    high, low = corners.read_run(with_low_row(config), "sparams", "tt", 2, low_case(spec), 0, spec)
    assert low.bench == "sparams gain_low=1"
    assert low.figures == {"supply_current_ma": 3.5, "s21_db": -0.7, "k_min": 76}
    assert high.verdicts["k_low"][0] == "met"
    assert high.figures["s21_db"] == 15.2927


def test_run_at_an_at_without_its_folder_fails(config, spec):
    stdout = low_case(spec)
    shutil.rmtree(spec / "sparams" / "tt_gain_low_1")
    with pytest.raises(MeasurementError, match="tt_gain_low_1 missing"):
        corners.read_run(with_low_row(config), "sparams", "tt", 2, stdout, 0, spec)


def test_row_at_an_at_without_its_figures_fails(config, spec):
    stdout = low_case(spec).replace(LOW_LINE, "")
    with pytest.raises(MeasurementError, match="no figures at gain_low=1"):
        corners.read_run(with_low_row(config), "sparams", "tt", 2, stdout, 0, spec)


def test_at_text_and_folder():
    row = {"at": {"gain_low": 1, "pin": -10}}
    assert corners.at_text(row) == "gain_low=1 pin=-10"
    assert corners.at_folder("ss_hot", corners.at_text(row)) == "ss_hot_gain_low_1_pin_-10"


def test_missing_run_folder_fails(config, spec):
    shutil.rmtree(spec / "sparams" / "tt_sample_2")
    with pytest.raises(MeasurementError, match="tt_sample_2 missing"):
        read(config, spec)


def test_missing_post_log_fails(config, spec):
    (spec / "sparams" / "tt" / "post.log").unlink()
    with pytest.raises(MeasurementError, match="post.log missing"):
        read(config, spec)


def test_command_bench_folder_is_read(spec):
    figures = corners.read_folder(spec / "model" / "tt", False)
    assert figures["s21_error_db"] == -0.0534
    assert figures["transistor_s21_db"] == 14.8265


def test_folder_with_two_logs_fails(spec):
    (spec / "model" / "tt" / "run.log").write_text("s21_db = 14.7731\n")
    with pytest.raises(MeasurementError, match="run.log and command.log"):
        corners.read_folder(spec / "model" / "tt", False)


def test_folder_without_a_log_fails(spec):
    (spec / "model" / "tt" / "command.log").unlink()
    with pytest.raises(MeasurementError, match="neither run.log nor command.log"):
        corners.read_folder(spec / "model" / "tt", False)


def test_garbled_run_folder_fails(config, spec):
    (spec / "sparams" / "tt_sample_1" / "post.log").write_text("s21_db = 15.0341\nk_min = -nan\n")
    with pytest.raises(MeasurementError, match="k_min = -nan"):
        read(config, spec)


def test_figure_left_out_of_a_sample_fails(config, spec):
    (spec / "sparams" / "tt_sample_1" / "post.log").write_text("s21_db = 15.0341\n")
    with pytest.raises(MeasurementError, match="sample 1 prints k_min"):
        read(config, spec)


def test_folder_unlike_printed_value_fails(config, spec):
    (spec / "sparams" / "tt" / "post.log").write_text("s21_db = 15.3927\nk_min = 4.40086\n")
    with pytest.raises(MeasurementError, match="s21_db=15.293"):
        read(config, spec)


def test_failed_bench_fails(config, spec):
    stdout = STDOUT.replace("sparams tt: supply_current_ma=3.5343, s21_db=15.293, k_min=4.4009",
                            "sparams tt: ngspice: Error: no such vector s21; see run.log")
    with pytest.raises(MeasurementError, match="no such vector"):
        read(config, spec, stdout, returncode=1)


def test_missing_verdict_fails(config, spec):
    stdout = STDOUT.replace("row k, met on the schematic: 4.40086 (at least 1) at tt\n", "")
    with pytest.raises(MeasurementError, match="no verdict for row k"):
        read(config, spec, stdout)


def test_failure_without_a_missed_row_fails(config, spec):
    with pytest.raises(MeasurementError, match="no row was missed"):
        read(config, spec, returncode=1)


def test_missed_row_is_recorded(config, spec):
    stdout = STDOUT.replace("row k, met on", "row k, missed on")
    run = read(config, spec, stdout, returncode=1)
    assert run.verdicts["k"][0] == "missed"
    assert run.verdicts["s21"][0] == "met"


def test_schematic_run_fails(config, spec):
    stdout = STDOUT.replace("Schematic of coil_stack, coil_source", "Schematic of lna_core, coil_stack, coil_source")
    with pytest.raises(MeasurementError, match="schematic of lna_core"):
        read(config, spec, stdout)


def test_shortened_cell_list_fails(config, spec):
    stdout = STDOUT.replace("Schematic of coil_stack, coil_source",
                            "Schematic of coil_stack, coil_source, bias_ref, lna_load, lna_match and 2 more")
    with pytest.raises(MeasurementError, match="cannot be told"):
        read(config, spec, stdout)


def test_run_without_its_netlist_line_fails(config, spec):
    stdout = "\n".join(line for line in STDOUT.splitlines() if not line.startswith("Not a sign-off"))
    with pytest.raises(MeasurementError, match="naming its netlists"):
        read(config, spec, stdout)


def test_run_on_extracted_netlists_alone_is_read(config, spec):
    stdout = STDOUT.replace("Schematic of coil_stack, coil_source", "Extracted netlists")
    assert read(config, spec, stdout).figures["s21_db"] == 15.2927


# ---------------------------------------------------------------- spread

@pytest.mark.parametrize("values", [[2.0, 4.0, 3.0], [4.0, 3.0, 2.0]])
def test_spread_in_either_order(values):
    assert corners.spread(values) == pytest.approx({"least": 2.0, "greatest": 4.0, "mean": 3.0, "sigma": 1.0})


def test_share_is_sigma_over_mean_in_percent():
    assert corners.share([9.0, 11.0]) == pytest.approx(100 * 2 ** 0.5 / 10)


def test_spread_of_one_sample_fails():
    with pytest.raises(MeasurementError, match="two or more"):
        corners.spread([3.0])


# ---------------------------------------------------------------- configurations

def test_included_files_add_up():
    config = corners.read_config(f"{CASE}/crossing.toml")
    assert list(config.benches) == ["sparams"]
    assert [corner["name"] for corner in config.corners] == ["tt", "ss_hot", "ss_bcs_hot"]
    assert [corner["name"] for corner in config.own_corners] == ["ss_bcs_hot"]
    assert config.name == "crossing"


def test_layout_key_is_read(config):
    assert config.layouts == ["lna_core"]
    corners.require_layout(config)


def test_configuration_without_the_layout_key_fails(config):
    schematic = corners.Config(config.path, config.name, config.benches, config.rows, config.corners,
                               config.own_corners)
    with pytest.raises(MeasurementError, match="no layout key"):
        corners.require_layout(schematic)


def test_library_layout_key_covers_its_cells():
    library = {"cells": ["lna_core", "bias_ref"], "layout": "build/gds/{cell}.gds"}
    assert corners.layout_cells(library, []) == ["lna_core", "bias_ref"]
    assert corners.layout_cells({"cells": ["lna_core"]}, [{"name": "coil_stack"}]) == []


def test_missing_configuration_fails():
    with pytest.raises(MeasurementError, match="missing"):
        corners.read_config(f"{CASE}/absent.toml")


def test_crossings_share_the_benches_and_cross_the_passives():
    signoff = corners.read_config(corners.CORNERS_CONFIG)
    crossing = corners.read_config(corners.CROSSINGS_CONFIG)
    assert crossing.benches == signoff.benches
    assert crossing.rows == signoff.rows
    assert crossing.layouts == signoff.layouts == ["lna_core"]
    crossed = {"ss": "bcs", "ff": "wcs"}
    for corner in crossing.own_corners:
        assert {corner[part] for part in corners.PASSIVES} == {crossed[corner["process"]]}


def test_mismatch_plan_of_the_project():
    plan = corners.mismatch_plan(corners.read_config(corners.CORNERS_CONFIG))
    assert plan[("sparams", "tt")] == plan[("noise", "tt")] == 16
    assert plan[("startup", "tt")] == plan[("startup", "ss_cold")] == 16
    assert ("startup", "ss_hot") not in plan


def test_limit_text():
    assert corners.limit_text({"min": 12, "unit": "dB"}) == "at least 12 dB"
    assert corners.limit_text({"max": 4}) == "at most 4"
    assert corners.limit_text({"min": -1, "max": 1, "unit": "dB"}) == "-1 to 1 dB"


# ---------------------------------------------------------------- pages

def test_verdict_table_records_a_miss(config):
    run = corners.Run("sparams", "ss_bcs_hot", 0, {"supply_current_ma": 3.1, "s21_db": 11.5, "k_min": 4.2},
                      verdicts={"s21": ("missed", "11.5 dB"), "k": ("met", "4.2")})
    table, missed = corners.verdict_table(config, [run], ["ss_bcs_hot"])
    text = "\n".join(table)
    assert missed == [("s21", "ss_bcs_hot")]
    assert "missed 11.5" in text and "met 4.2" in text
    assert "not run" in text and "no bench" in text


def with_typical_row(config):
    row = {"name": "k_typical", "figure": "sparams.k_min", "min": 1, "corners": ["tt"]}
    return corners.Config(config.path, config.name, config.benches, [*config.rows, row],
                          config.corners, config.own_corners)


def test_row_outside_its_corners_is_read_not_missed(config):
    run = corners.Run("sparams", "ss_bcs_hot", 0, {"supply_current_ma": 3.1, "s21_db": 13.5, "k_min": 0.8},
                      verdicts={"s21": ("met", "13.5 dB"), "k": ("missed", "0.8"),
                                "k_typical": ("missed", "0.8")})
    table, missed = corners.verdict_table(with_typical_row(config), [run], ["ss_bcs_hot"])
    text = "\n".join(table)

    assert missed == [("k", "ss_bcs_hot")]
    assert "read 0.8" in text and "missed 0.8" in text


@pytest.mark.parametrize("order", [1, -1])
def test_missed_text_keeps_stated_misses_apart(config, order):
    runs = [corners.Run("sparams", "tt", 0, {}, verdicts={"k_typical": ("missed", "0.7 at tt")}),
            corners.Run("sparams", "ss_hot", 0, {}, verdicts={"k_typical": ("missed", "0.9 at ss_hot")})]
    text = "\n".join(corners.missed_text(with_typical_row(config), runs[::order]))
    stated, _, outside = text.partition("Each run gives")

    assert "0.7 at tt" in stated and "0.9 at ss_hot" not in stated
    assert "0.9 at ss_hot" in outside


def test_missed_text_without_misses(config):
    run = corners.Run("sparams", "tt", 0, {}, verdicts={"k": ("met", "4.2")})
    text = "\n".join(corners.missed_text(config, [run]))

    assert "no row missed" in text and "Each run gives" not in text


def test_header_names_the_run(config):
    clean = "\n".join(corners.header("doc/corners.rst", "figures by corner", "corners", "corners",
                                     ("8b22c59", False, "2026-12-24"), config))
    changed = "\n".join(corners.header("doc/corners.rst", "figures by corner", "corners", "corners",
                                       ("8b22c59", True, "2026-12-24"), config))
    assert "commit 8b22c59 on 2026-12-24" in clean and "extracted core" in clean
    assert "case.toml gives lna_core a layout key" in clean
    assert "uncommitted" not in clean and "uncommitted" in changed


def test_simple_table_aligns_numbers_right():
    table = corners.simple_table(["Figure", "tt"], [["s21_db", "15.293"], ["k_min", "4.4"]])
    assert table[0] == table[2] == table[-1] == "======  ======"
    assert table[3:5] == ["s21_db  15.293", "k_min      4.4"]
