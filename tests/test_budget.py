# ----------------------------------------------------------------------------
# test_budget.py  noise budget read from noise run folders
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from nookcoil import budget
from nookcoil.errors import MeasurementError

CASE = Path(__file__).resolve().parent / "cases" / "budget"
CORNERS = [{"name": "tt", "temp": 27}, {"name": "ss_hot", "temp": 85}]
ORIGIN = ("abc1234", False, "2026-12-24")
COMMAND = "signoff sim signoff/lna.toml noise --corner tt,ss_hot --samples 0 -j 2"


@pytest.fixture
def spec(tmp_path):
    """A private copy of the case's run folders, laid out as SPEC/noise/CORNER."""
    target = tmp_path / "spec"
    shutil.copytree(CASE, target / "noise")
    return target


def edit(spec, corner, old, new):
    log = spec / "noise" / corner / "post.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


# ---------------------------------------------------------------- run folders

def test_case_budget_is_read(spec):
    tt, hot = budget.read_runs(spec, CORNERS)

    assert tt.corner == "tt" and hot.corner == "ss_hot"
    assert tt.shares["gate_coil"] == 0.305321
    assert tt.shares["m1"] == 0.111265
    assert tt.excess == pytest.approx(0.52526, abs=2e-6)
    assert tt.nf_max_db == 1.83881
    assert hot.shares["gate_coil"] == 0.43709
    assert list(tt.shares) == list(budget.GROUPS)


def test_missing_group_fails(spec):
    edit(spec, "ss_hot", "nf_share_m2 = 0.0478521\n", "")
    with pytest.raises(MeasurementError, match="lacks nf_share_m2"):
        budget.read_runs(spec, CORNERS)


def test_unknown_group_fails(spec):
    edit(spec, "tt", "nf_share_sum", "nf_share_pad = 0\nnf_share_sum")
    with pytest.raises(MeasurementError, match="nf_share_pad"):
        budget.read_runs(spec, CORNERS)


def test_doubled_share_fails(spec):
    edit(spec, "tt", "nf_share_m1 = 0.111265", "nf_share_m1 = 0.22253")
    with pytest.raises(MeasurementError, match="sum"):
        budget.read_runs(spec, CORNERS)


def test_garbled_figure_fails(spec):
    edit(spec, "tt", "nf_share_load_coil = 0.0271873", "nf_share_load_coil = nan")
    with pytest.raises(MeasurementError, match="cannot read"):
        budget.read_runs(spec, CORNERS)


def test_missing_post_log_fails(spec):
    (spec / "noise" / "ss_hot" / "post.log").unlink()
    with pytest.raises(MeasurementError, match="post.log missing"):
        budget.read_runs(spec, CORNERS)


# ---------------------------------------------------------------- gate resistance

def test_gate_resistance_follows_absolute_temperature():
    assert budget.gate_resistance_share(27) == pytest.approx(0.076, rel=1e-9)
    assert budget.gate_resistance_share(85) == pytest.approx(0.076 * 358.15 / 300.15, rel=1e-9)
    assert budget.gate_resistance_share(-40) == pytest.approx(0.076 * 233.15 / 300.15, rel=1e-9)


def test_estimate_adds_to_noise_factor(spec):
    tt, _ = budget.read_runs(spec, CORNERS)
    assert tt.with_estimate_db() == pytest.approx(10 * math.log10(1.52526 + 0.076), abs=1e-9)


# ---------------------------------------------------------------- data file

def test_data_round_trip(spec, tmp_path):
    budgets = budget.read_runs(spec, CORNERS)
    path = tmp_path / "budget.csv"
    path.write_text(budget.write_data(budgets, budget.note_text(COMMAND, ORIGIN, "extracted")))

    note, again = budget.read_data(path)
    assert budget.read_note(note) == (COMMAND, "abc1234", False, "2026-12-24", "extracted")
    assert [entry.corner for entry in again] == ["tt", "ss_hot"]
    assert again[1].shares == budgets[1].shares
    assert again[1].gate_resistance == pytest.approx(0.090686, abs=1e-6)


def test_data_with_garbled_line_fails(spec, tmp_path):
    budgets = budget.read_runs(spec, CORNERS)
    text = budget.write_data(budgets, budget.note_text(COMMAND, ORIGIN, "extracted"))
    path = tmp_path / "budget.csv"
    path.write_text(text.replace("0.305321", "0.3o5321"))
    with pytest.raises(MeasurementError, match="no number"):
        budget.read_data(path)


@pytest.mark.parametrize("change", ["comment", "columns"])
def test_data_without_comment_or_columns_fails(spec, tmp_path, change):
    budgets = budget.read_runs(spec, CORNERS)
    lines = budget.write_data(budgets, budget.note_text(COMMAND, ORIGIN, "extracted")).splitlines()
    if change == "comment":
        lines.pop(0)
    else:
        lines[1] = lines[1].replace("m2,", "")
    path = tmp_path / "budget.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        budget.read_data(path)


def test_missing_data_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        budget.read_data(tmp_path / "budget.csv")


def test_unreadable_note_fails():
    with pytest.raises(MeasurementError, match="comment line"):
        budget.read_note("written by hand")


# ---------------------------------------------------------------- netlist and page

@pytest.mark.parametrize("title, source", [("* lna_core, extracted by Magic", "extracted"),
                                           ("* lna_core.spice  drawn core", "schematic")])
def test_netlist_source(tmp_path, title, source):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "lna_core.spice").write_text(f"{title}\n.subckt lna_core a b\n.ends\n")
    assert budget.netlist_source(tmp_path) == source


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        budget.netlist_source(tmp_path)


def test_page_names_run_and_source(spec):
    text = "\n".join(budget.page(budget.read_runs(spec, CORNERS), ORIGIN, COMMAND, "extracted"))
    assert "commit abc1234 on 2026-12-24" in " ".join(text.split())
    assert COMMAND in " ".join(text.split())
    assert "marked extracted" in " ".join(text.split())
    assert "0.0907" in text
