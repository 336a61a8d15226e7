# ----------------------------------------------------------------------------
# test_integration.py  integration record from package run folders
# ----------------------------------------------------------------------------

import shutil

import pytest

from nookcoil import integration
from nookcoil.errors import MeasurementError

CASE = integration.ROOT / "tests" / "cases" / "integration" / "spec"
ORIGIN = ("abc1234", False, "2026-12-24")
CASE_CORNERS = ["tt", "ss_hot"]
CASE_CONDITIONS = ["no bond wire", "bond wire"]


@pytest.fixture
def spec(tmp_path):
    """A private copy of the case's run folders."""
    target = tmp_path / "spec"
    shutil.copytree(CASE, target)
    return target


def case_runs(spec, corner_names=CASE_CORNERS, returncode=0):
    runs = []
    for number, condition in enumerate(CASE_CONDITIONS, 1):
        command = integration.command_for(condition, corner_names, f"build/integration/{number}", 2)
        run = integration.Run(number, condition, command, 0.5, returncode)
        run.points = integration.read_points(spec, condition, corner_names)
        runs.append(run)
    return runs


def record(runs):
    return integration.parse_data(integration.data_text(runs, ORIGIN, "extracted"), "integration.csv")


# ---------------------------------------------------------------- conditions and commands

def test_folder_names_follow_signoff():
    assert integration.folder_name("tt", {}) == "tt"
    assert integration.folder_name("tt", {"lbond": "0", "rbond": "1m"}) == "tt_lbond_0.0_rbond_1m"
    assert integration.folder_name("ss_hot", {"lret": "0.1n"}) == "ss_hot_lret_0.1n"
    assert integration.folder_name("tt", {"lret": "2e-10"}) == "tt_lret_2e-10"
    assert integration.folder_name("tt", {"lbond": "0", "rbond": "1m", "lret": "0.2n"}) == \
        "tt_lbond_0.0_lret_0.2n_rbond_1m"


def test_command():
    command = integration.command_for("0.2 nH return, no bond wire", ["tt", "ss_cold"], "build/integration/x", 2)

    assert " ".join(command) == ("signoff sim signoff/lna.toml package --corner tt,ss_cold --samples 0 "
                                 "--at lbond=0 --at rbond=1m --at lret=0.2n -j 2 --out build/integration/x")
    assert "--at" not in integration.command_for("bond wire", ["tt"], "build/integration/y", 2)


def test_settings_fill_in_the_bench_defaults():
    assert integration.settings("bond wire") == {"lbond": "1n", "rbond": "0.5", "lret": "0", "cpad": "0"}
    assert integration.settings("150 fF pad, no bond wire") == {"lbond": "0", "rbond": "1m", "lret": "0",
                                                                 "cpad": "150f"}
    with pytest.raises(MeasurementError, match="no condition"):
        integration.settings("bond wire, 1 nH return")


def test_bench_defaults_are_those_of_the_deck():
    deck = (integration.ROOT / "benches" / "package.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith(".param lbond"))
    assert dict(word.split("=") for word in line.split()[1:]) == integration.BENCH_DEFAULTS


# ---------------------------------------------------------------- run folders

def test_case_is_read(spec):
    runs = case_runs(spec)

    assert runs[1].points[0].figures["s21_db"] == 15.1112
    assert runs[0].points[1].figures["k_min"] == 5.04601
    assert not any(run.failed for run in runs)
    assert runs[0].status() == "finished"


def test_missing_corner_is_a_failure(spec):
    shutil.rmtree(spec / "package" / "ss_hot")
    run = case_runs(spec)[1]

    assert run.failed
    assert run.status() == "failed, 1 of 2 corners lost"
    assert "ss_hot missing" in run.points[1].failure


def test_figure_left_out_is_a_failure(spec):
    (spec / "package" / "tt" / "post.log").write_text("s21_db = 15.1\nk_min = 3.2\ndelta_max = 0.99\n")

    assert "prints no s11_max_db, s22_max_db" in case_runs(spec)[1].points[0].failure


def test_garbled_figure_is_a_failure(spec):
    (spec / "package" / "tt" / "post.log").write_text("s21_db = nan\n")
    point = case_runs(spec)[1].points[0]

    assert point.figures is None
    assert "cannot read" in point.failure


def test_exit_code_of_a_crash_fails_but_a_missed_row_does_not(spec):
    assert case_runs(spec, returncode=2)[0].status() == "failed, exit code 2, 0 of 2 corners lost"
    assert case_runs(spec, returncode=1)[0].status() == "finished, a row missed"
    assert not case_runs(spec, returncode=1)[0].failed


# ---------------------------------------------------------------- data file

def test_data_reads_back(spec):
    found = record(case_runs(spec))

    assert found.conditions == CASE_CONDITIONS
    assert found.corners == CASE_CORNERS
    assert found.figures[("bond wire", "ss_hot")]["s22_max_db"] == -8.112
    assert integration.read_note(found.note) == ("abc1234", False, "2026-12-24", "extracted")


def test_failed_point_reads_back_as_failed(spec):
    shutil.rmtree(spec / "package" / "tt")
    text = integration.data_text(case_runs(spec), ORIGIN, "extracted")
    found = integration.parse_data(text, "integration.csv")

    assert "bond wire,tt,1n,0.5,0,0,failed,failed,failed,failed,failed" in text
    assert found.figures[("bond wire", "tt")] is None
    assert found.figures[("bond wire", "ss_hot")]["s21_db"] == 13.7215


@pytest.mark.parametrize("old, new, message", [
    ("# generated by make integration", "generated by make integration", "comment line"),
    ("from the runs of commit", "from the run of commit", "cannot read the runs"),
    ("condition,corner,lbond", "condition,corner,lb", "columns"),
    ("bond wire,tt,1n,0.5,0,0,15.1112", "bond wire,tt,1n,0.5,0,0,15.11x2", "no number"),
    ("bond wire,tt,1n,0.5,0,0,15.1112", "bond wire,tt,1n,0.5,0,0,nan", "NaN"),
    ("bond wire,tt,1n,0.5,0,0,15.1112,", "bond wire,tt,1n,0.5,0,", "fields"),
    ("bond wire,tt,1n,0.5,0,0", "bond wire,tt,2n,0.5,0,0", "parameters"),
    ("bond wire,tt,1n", "long wire,tt,1n", "no condition"),
    ("bond wire,ss_hot,", "bond wire,tt,", "twice"),
])
def test_garbled_data_fails(spec, tmp_path, old, new, message):
    text = integration.data_text(case_runs(spec), ORIGIN, "extracted")
    assert old in text
    path = tmp_path / "integration.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError, match=message):
        integration.read_data(path)


def test_data_lacking_a_point_fails(spec, tmp_path):
    text = integration.data_text(case_runs(spec), ORIGIN, "extracted")
    path = tmp_path / "integration.csv"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("bond wire,ss_hot")))
    with pytest.raises(MeasurementError, match="lacks bond wire at ss_hot"):
        integration.read_data(path)


def test_missing_data_fails(tmp_path):
    with pytest.raises(MeasurementError, match="make integration"):
        integration.read_data(tmp_path / "integration.csv")


# ---------------------------------------------------------------- page

def test_bond_wire_shift_in_both_orders(spec):
    found = record(case_runs(spec))
    moved = integration.shifts(found, "bond wire", "s21_db")

    assert moved["tt"] == pytest.approx(0.2847)
    assert moved["ss_hot"] == pytest.approx(0.3309)
    assert integration.shifts(found, "no bond wire", "s21_db", "bond wire")["tt"] == pytest.approx(-0.2847)
    assert integration.shift_text(found) == ("Against S21 with no bond wire, the bond wire moves it by +0.28 dB "
                                             "at tt and +0.33 dB at ss_hot.")


def test_page_lists_every_figure_and_run(spec):
    runs = case_runs(spec)
    text = "\n".join(integration.page_lines(runs, record(runs), ORIGIN, "extracted"))

    assert "commit abc1234 on 2026-12-24" in text
    assert "bond wire     tt         15.11    -21.15     -8.60     3.22              0.9928  extracted" in text
    assert "\\|delta\\| the least" in text
    assert "--at lbond=0 --at rbond=1m" in text
    assert "Every figure is marked extracted" in text


def test_page_lists_points_that_failed(spec):
    shutil.rmtree(spec / "package" / "ss_hot")
    runs = case_runs(spec)
    text = "\n".join(integration.page_lines(runs, record(runs), ORIGIN, "extracted"))

    assert "The points below did not finish." in text
    assert "bond wire     ss_hot  failed    failed    failed    failed   failed" in text


# ---------------------------------------------------------------- manifest

def test_manifest_reads_back(spec, tmp_path):
    runs = case_runs(spec)
    for run in runs:
        run.command[run.command.index("--out") + 1] = "out"
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "spec").symlink_to(spec)
    integration.save_manifest(tmp_path / "runs.json", ORIGIN, runs, "extracted")
    origin, source, again = integration.load_manifest(tmp_path / "runs.json", root=tmp_path)

    assert origin == ORIGIN and source == "extracted"
    assert again == runs


def test_missing_manifest_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        integration.load_manifest(tmp_path / "runs.json")
