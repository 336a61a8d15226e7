# ----------------------------------------------------------------------------
# test_records.py  linearity page and sweep table from run folders
# ----------------------------------------------------------------------------

import shutil

import pytest

from nookcoil import records
from nookcoil.errors import MeasurementError

CASE = records.ROOT / "tests" / "cases" / "records" / "spec"
ORIGIN = ("abc1234", False, "2026-12-24")
TWO_TONE_LEVELS = [-35.0, -30.0, -25.0]
SWEEP_LEVELS = [-40.0, -38.0, -36.0, -34.0, -32.0, -30.0]


@pytest.fixture
def spec(tmp_path):
    """A private copy of the case's run folders."""
    target = tmp_path / "spec"
    shutil.copytree(CASE, target)
    return target


def case_runs(spec, sweep_levels=SWEEP_LEVELS, returncode=0):
    def run(number, bench, levels):
        command = records.command_for(bench, "tt", levels, "build/records/case", 3)
        result = records.Run(number, bench, "tt", command, 1.5, returncode)
        result.points = records.read_points(spec, bench, "tt", levels)
        return result

    return [run(1, "tone", None), run(2, "sweep", sweep_levels), run(3, "twotone", TWO_TONE_LEVELS)]


MODEL = {"tt": -6.25}


def page(runs, model=MODEL):
    return "\n".join(records.page_lines(runs, model, ORIGIN, ""))


# ---------------------------------------------------------------- run folders

def test_case_is_read(spec):
    tone, sweep, two_tone = case_runs(spec)

    assert tone.points[0].figures["hd2_dbc"] == -24.0904
    assert [point.figures["gain_db"] for point in sweep.points] == [14.8, 14.79, 14.7, 14.4, 13.9, 13.2]
    assert [point.figures["iip3_dbm"] for point in two_tone.points] == [-5.1, -5.1, -4.15]
    assert not any(run.failed for run in (tone, sweep, two_tone))
    assert two_tone.status() == "finished"


def test_command():
    command = records.command_for("twotone", "ss_hot", TWO_TONE_LEVELS, "build/records/twotone_ss_hot", 3)

    assert " ".join(command) == ("signoff sim signoff/lna.toml twotone --corner ss_hot --samples 0 "
                                 "--at pin=-35,-30,-25 -j 3 --out build/records/twotone_ss_hot")
    assert "--at" not in records.command_for("tone", "tt", None, "build/records/tone_tt", 3)


def test_missing_level_is_recorded_as_failed(spec):
    shutil.rmtree(spec / "twotone" / "tt_pin_-30.0")
    two_tone = case_runs(spec)[2]
    text = page(case_runs(spec))

    assert two_tone.failed
    assert two_tone.status() == "failed, 1 of 3 points lost"
    assert "post.log missing" in two_tone.points[1].failure
    assert "tt            -30  failed       failed      failed" in text
    assert "The points below did not finish." in text


def test_garbled_figure_is_a_failure(spec):
    (spec / "twotone" / "tt_pin_-25.0" / "post.log").write_text("pin_dbm = -25\niip3_dbm = nan\n")
    point = case_runs(spec)[2].points[2]

    assert point.figures is None
    assert "cannot read" in point.failure


def test_figure_left_out_is_a_failure(spec):
    (spec / "tone" / "tt" / "post.log").write_text("gain_db = 14.7939\ns21_db = 14.829\n")

    assert "lacks deviation_db, hd2_dbc" in case_runs(spec)[0].points[0].failure


def test_level_that_did_not_reach_the_deck_is_a_failure(spec):
    (spec / "sweep" / "tt_pin_-36.0" / "post.log").write_text("pin_dbm = -22\ngain_db = 14.79\n")
    sweep = case_runs(spec)[1]

    assert "reads pin_dbm = -22, not -36" in sweep.points[2].failure
    assert "The input P1dB at tt is not read, because 1 of 6 levels failed." in page(case_runs(spec))


def test_run_with_an_exit_code_is_failed(spec):
    runs = case_runs(spec, returncode=1)

    assert runs[2].failed
    assert runs[2].status() == "failed, exit code 1, 0 of 3 points lost"
    assert records.Run(4, "tone", "tt", [], 0.0, None).status() == "did not start"


# ---------------------------------------------------------------- figures

def test_compression_point_of_the_case(spec):
    text, small, reason = records.compression_text([case_runs(spec)[1]])

    assert text == "-31.7"
    assert small == "14.80"
    assert reason == ""


def test_sweep_that_never_compresses(spec):
    text, _, _ = records.compression_text([case_runs(spec, SWEEP_LEVELS[:4])[1]])

    assert text == "not reached up to -34 dBm"


def test_slopes_and_the_one_away_from_three(spec):
    rows = records.slope_rows([case_runs(spec)[2]])

    assert [(low, high) for _, low, high, _, _ in rows] == [(-35, -30), (-30, -25)]
    assert [round(im3, 3) for *_, im3 in rows] == [3.0, 2.6]
    assert [round(tone, 3) for _, _, _, tone, _ in rows] == [1.0, 0.98]
    assert "The IM3 slope is away from 3 at tt from -30 to -25 dBm (2.60)." in page(case_runs(spec))


def test_slope_text_names_corners_with_no_step_near_three():
    slopes = [("tt", -35, -30, 1.0, 3.1), ("tt", -30, -25, 1.0, 4.6),
              ("ff_cold", -35, -30, 1.0, 3.4), ("ff_cold", -30, -25, 1.0, 5.3)]
    text = records.slope_text(slopes)

    assert text.startswith("The IM3 slope is away from 3 at tt from -30 to -25 dBm (4.60) and at "
                           "ff_cold from -35 to -30 dBm (3.40) and -30 to -25 dBm (5.30).")
    assert "At ff_cold no step" in text
    assert records.slope_text(slopes[:1]) == "Every IM3 slope in the table is near 3."


def test_page_lists_every_figure(spec):
    text = page(case_runs(spec))

    assert "commit abc1234 on 2026-12-24" in text
    assert "tt            -35       -20.20      -80.00                 -5.10             -6.25    3" in text
    assert "-24.09" in text
    assert "finished" in text
    assert "--schematic``." in text


def test_page_without_the_model_at_a_corner_fails(spec):
    with pytest.raises(MeasurementError, match="no IIP3 of the model at tt"):
        page(case_runs(spec), {"ss_hot": -7.0})


def test_model_must_give_every_two_tone_corner():
    records.require_model({"tt": -6.0, "ss_hot": -7.0, "ss_cold": -6.5, "ff_cold": -8.0}, records.TWO_TONE_CORNERS)
    with pytest.raises(MeasurementError, match="ss_cold, ff_cold"):
        records.require_model({"tt": -6.0, "ss_hot": -7.0}, records.TWO_TONE_CORNERS)


def test_every_record_runs_at_the_four_corners():
    assert records.TWO_TONE_CORNERS == records.SWEEP_CORNERS == records.HARMONIC_CORNERS
    assert set(records.TWO_TONE_CORNERS) == {"tt", "ss_hot", "ss_cold", "ff_cold"}


# ---------------------------------------------------------------- model file

def test_model_figures_fill_their_column(spec, tmp_path):
    path = tmp_path / "iip3.csv"
    path.write_text("# model bench\ncorner,iip3_dbm\ntt,-6.25\nss_cold,-8\n")
    model = records.read_model(path)
    text = page(case_runs(spec), model)

    assert model == {"tt": -6.25, "ss_cold": -8.0}
    assert "-5.10             -6.25    3" in text
    assert "also gives ss_cold (-8.00 dBm)" in text


def test_missing_model_file_fails_the_record(tmp_path):
    model = records.read_model(tmp_path / "none.csv")

    assert model == {}
    with pytest.raises(MeasurementError, match="no IIP3 of the model"):
        records.require_model(model, records.TWO_TONE_CORNERS)


@pytest.mark.parametrize("content, message", [
    ("tt,-6\n", "header"),
    ("corner,iip3_dbm\ntt,abc\n", "line 2"),
    ("corner,iip3_dbm\ntt,nan\n", "line 2"),
    ("corner,iip3_dbm\ntt,-6,1\n", "line 2"),
    ("corner,iip3_dbm\ntt,-6\ntt,-7\n", "given twice"),
])
def test_garbled_model_file_fails(tmp_path, content, message):
    path = tmp_path / "iip3.csv"
    path.write_text(content)
    with pytest.raises(MeasurementError, match=message):
        records.read_model(path)


# ---------------------------------------------------------------- sweep table and manifest

def test_sweep_table(spec):
    shutil.rmtree(spec / "sweep" / "tt_pin_-34.0")
    runs = case_runs(spec, [-30.0, -40.0, -34.0, -38.0])
    lines = records.table_lines(runs, ORIGIN)

    assert lines[0].startswith("# generated by make iip3")
    assert lines[1:] == ["corner,pin_dbm,gain_db", "tt,-40,14.8", "tt,-38,14.79", "tt,-34,failed", "tt,-30,13.2"]


def test_sweep_table_rounds_the_level_read_back(spec):
    (spec / "sweep" / "tt_pin_-30.0" / "post.log").write_text("pin_dbm = -30.0000012\ngain_db = 13.2\n")
    (spec / "sweep" / "tt_pin_-32.0").rename(spec / "sweep" / "tt_pin_0.0")
    (spec / "sweep" / "tt_pin_0.0" / "post.log").write_text("pin_dbm = -1.2234e-07\ngain_db = 4.4676\n")
    lines = records.table_lines(case_runs(spec, [-30.0, 0.0])[1:2], ORIGIN)

    assert lines[2:] == ["tt,-30,13.2", "tt,0,4.4676"]


def test_manifest_reads_back(spec, tmp_path):
    runs = case_runs(spec)
    for run in runs:
        run.command[run.command.index("--out") + 1] = "spec_parent"
    (tmp_path / "spec_parent").symlink_to(spec.parent)
    records.save_manifest(tmp_path / "runs.json", ORIGIN, runs)
    origin, again = records.load_manifest(tmp_path / "runs.json", root=tmp_path)

    assert origin == ORIGIN
    assert again == runs


def test_missing_manifest_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        records.load_manifest(tmp_path / "runs.json")
