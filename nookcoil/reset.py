# ----------------------------------------------------------------------------
# reset.py  reset bench of the gain-step logic in Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from nookcoil.errors import MeasurementError
from nookcoil.post import print_figures

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gain_ctrl.sv"
TESTBENCH = ROOT / "benches" / "reset_tb.sv"
TOP = "reset_tb"
OUTPUTS = ("main_on", "dump_on", "low_gain")
PHASES = ("reset", "run")

# fewest samples that each phase must hold
MINIMUM_SAMPLES = 10

SAMPLE = re.compile(r"^sample (reset|run) (\d+) ([01xXzZ]) ([01xXzZ]) ([01xXzZ])$")
DONE = re.compile(r"^done (\d+)$")


# ---------------------------------------------------------------- log

def unknown_outputs(text):
    """Names of the outputs that are X or Z in any sample of the log, and the samples of each phase.

    Every line must be a sample or the closing count, and the count must match,
    so that a run cut short or a changed testbench fails instead of passing.
    """
    unknown = set()
    counts = dict.fromkeys(PHASES, 0)
    closed = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if closed is not None:
            raise MeasurementError(f"line {number} follows the closing count: {line!r}")
        match = SAMPLE.match(line)
        if match:
            counts[match[1]] += 1
            unknown.update(name for name, value in zip(OUTPUTS, match.groups()[2:]) if value in "xXzZ")
            continue
        done = DONE.match(line)
        if done is None:
            raise MeasurementError(f"unparsed line {number} of the reset run: {line!r}")
        closed = int(done[1])

    if closed is None:
        raise MeasurementError("the reset run has no closing count, so it stopped early")
    if closed != sum(counts.values()):
        raise MeasurementError(f"the reset run counted {closed} samples, {sum(counts.values())} were read")
    short = [phase for phase in PHASES if counts[phase] < MINIMUM_SAMPLES]
    if short:
        raise MeasurementError(f"fewer than {MINIMUM_SAMPLES} samples in phase {', '.join(short)}")
    return sorted(unknown, key=OUTPUTS.index), counts


# ---------------------------------------------------------------- run

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH")
    return path


def simulate(folder, rtl=RTL, testbench=TESTBENCH):
    """Compile and run the reset testbench in folder, and give vvp's output."""
    for source in (rtl, testbench):
        if not Path(source).is_file():
            raise MeasurementError(f"{source} missing")
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = Path(folder) / "reset.vvp"

    compiled = subprocess.run([iverilog, "-g2012", "-Wall", "-s", TOP, "-o", str(image), str(rtl), str(testbench)],
                              capture_output=True, text=True)
    (Path(folder) / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise MeasurementError(f"iverilog failed on {rtl}: {(compiled.stdout + compiled.stderr).strip()}")

    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (Path(folder) / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"vvp failed with exit {run.returncode}: {run.stderr.strip()}")
    if run.stderr.strip():
        raise MeasurementError(f"vvp wrote to stderr: {run.stderr.strip()}")
    return run.stdout


def bench(folder, rtl=RTL, testbench=TESTBENCH):
    unknown, counts = unknown_outputs(simulate(folder, rtl, testbench))
    for name in unknown:
        print(f"unknown: {name}", file=sys.stderr)
    return {"unknown_outputs": len(unknown), "reset_samples": counts["reset"], "run_samples": counts["run"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nookcoil.reset")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--testbench", type=Path, default=TESTBENCH)
    parser.add_argument("--dir", type=Path, help="run folder; SIGNOFF_DIR, else a temporary folder")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            print_figures(bench(folder, arguments.rtl, arguments.testbench))
        else:
            with tempfile.TemporaryDirectory(prefix="nookcoil_reset_") as scratch:
                print_figures(bench(scratch, arguments.rtl, arguments.testbench))
    except MeasurementError as error:
        print(f"nookcoil.reset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
