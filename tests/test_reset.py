# ----------------------------------------------------------------------------
# test_reset.py  unknown outputs of the gain-step logic's reset run
# ----------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from nookcoil import reset
from nookcoil.errors import MeasurementError
from conftest import CASES, ROOT


def log(reset_lines, run_lines, closing=None):
    lines = [f"sample reset {1000 + 5000 * index} {values}" for index, values in enumerate(reset_lines)]
    lines += [f"sample run {400000 + 5000 * index} {values}" for index, values in enumerate(run_lines)]
    lines.append(f"done {len(lines) if closing is None else closing}")
    return "\n".join(lines) + "\n"


CLEAN = ["1 0 0"] * 12


def patched_rtl(tmp_path, patch_name):
    """A copy of rtl/gain_ctrl.sv with a deliberate test bug applied."""
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "gain_ctrl.sv", tmp_path / "rtl")
    done = subprocess.run(["patch", "-p1", "-i", str(CASES / patch_name)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "rtl" / "gain_ctrl.sv"


# ---------------------------------------------------------------- log

def test_clean_log_counts_none():
    unknown, counts = reset.unknown_outputs(log(CLEAN, CLEAN))
    assert unknown == []
    assert counts == {"reset": 12, "run": 12}


@pytest.mark.parametrize("reset_lines, run_lines, expected", [
    (["1 x 0"] + CLEAN, CLEAN, ["dump_on"]),
    (CLEAN, CLEAN + ["1 0 z"], ["low_gain"]),
    (["X 0 0"] + CLEAN, CLEAN + ["1 0 z"], ["main_on", "low_gain"]),
    (CLEAN + ["x x x"], CLEAN + ["z z z"], ["main_on", "dump_on", "low_gain"]),
])
def test_unknown_values_counted_in_either_phase(reset_lines, run_lines, expected):
    assert reset.unknown_outputs(log(reset_lines, run_lines))[0] == expected


@pytest.mark.parametrize("text, message", [
    (log(CLEAN, CLEAN).replace("done 24\n", ""), "no closing count"),
    (log(CLEAN, CLEAN, closing=30), "counted 30 samples"),
    (log(CLEAN, CLEAN).replace("sample run 400000 1 0 0", "sample run 400000 1 0"), "unparsed line"),
    (log(CLEAN, CLEAN) + "sample run 900000 1 0 0\n", "follows the closing count"),
    (log(CLEAN[:3], CLEAN), "fewer than 10 samples in phase reset"),
    ("", "no closing count"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        reset.unknown_outputs(text)


# ---------------------------------------------------------------- Icarus

def test_design_has_no_unknown_output(tmp_path):
    assert reset.bench(tmp_path)["unknown_outputs"] == 0


def test_output_left_out_of_reset_counted(tmp_path):
    rtl = patched_rtl(tmp_path, "gain_ctrl_no_reset.patch")
    assert reset.bench(tmp_path, rtl=rtl)["unknown_outputs"] == 1


def test_compile_error_fails(tmp_path, capsys):
    rtl = patched_rtl(tmp_path, "gain_ctrl_unclosed.patch")
    assert reset.main(["--rtl", str(rtl), "--dir", str(tmp_path)]) == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert reset.main(["--dir", str(tmp_path)]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        reset.bench(tmp_path, rtl=tmp_path / "gain_ctrl.sv")
