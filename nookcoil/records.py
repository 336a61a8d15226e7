# ----------------------------------------------------------------------------
# records.py  linearity records of make iip3
# ----------------------------------------------------------------------------

import argparse
import json
import math
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from nookcoil import corners, linearity
from nookcoil.errors import MeasurementError

ROOT = corners.ROOT

CONFIG = "signoff/lna.toml"
PAGE = "doc/iip3.rst"
TABLE = "doc/linearity.csv"
MODEL = "build/model/iip3.csv"
OUT = "build/records"
MANIFEST = "runs.json"
JOBS = 2

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TWO_TONE_CORNERS = CORNERS
TWO_TONE_LEVELS = (-40.0, -35.0, -30.0)
SWEEP_CORNERS = CORNERS
SWEEP_LEVELS = tuple(float(level) for level in range(-40, 1, 2))
HARMONIC_CORNERS = CORNERS

FIGURES = {
    "twotone": ("pin_dbm", "p_fund_dbm", "p_im3_dbm", "iip3_dbm"),
    "sweep": ("pin_dbm", "gain_db"),
    "tone": ("gain_db", "s21_db", "deviation_db", "hd2_dbc"),
}

IM3_SLOPE = 3.0
SLOPE_TOLERANCE = 0.3

# The deck sets the level, so a reading further off than this means the level never reached it.
LEVEL_TOLERANCE_DB = 0.01


# ---------------------------------------------------------------- runs

@dataclass
class Point:
    level: float | None
    figures: dict | None = None
    failure: str = ""


@dataclass
class Run:
    number: int
    bench: str
    corner: str
    command: list
    minutes: float
    returncode: int | None
    points: list = field(default_factory=list)

    @property
    def failed(self):
        return self.returncode != 0 or any(point.failure for point in self.points)

    def status(self):
        if self.returncode is None:
            return "did not start"
        lost = sum(bool(point.failure) for point in self.points)
        if self.returncode != 0:
            return f"failed, exit code {self.returncode}, {lost} of {len(self.points)} points lost"
        if lost:
            return f"failed, {lost} of {len(self.points)} points lost"
        return "finished"


def point_folder(spec_folder, bench, corner, level):
    name = corner if level is None else f"{corner}_pin_{float(level)}"
    return Path(spec_folder) / bench / name


def read_point(folder, bench, level):
    """The post's figures of one run folder, or the reason they cannot be read."""
    log = Path(folder) / "post.log"
    point = Point(level)
    try:
        if not log.is_file():
            raise MeasurementError(f"{log} missing")
        figures = corners.parse_figures(log.read_text(errors="replace"), log)
        lacking = [name for name in FIGURES[bench] if name not in figures]
        if lacking:
            raise MeasurementError(f"{log} lacks {', '.join(lacking)}")
        if level is not None and abs(figures["pin_dbm"] - level) > LEVEL_TOLERANCE_DB:
            raise MeasurementError(f"{log} reads pin_dbm = {figures['pin_dbm']:g}, not {level:g}")
        point.figures = {name: figures[name] for name in FIGURES[bench]}
    except MeasurementError as error:
        point.failure = str(error)
    return point


def read_points(spec_folder, bench, corner, levels):
    return [read_point(point_folder(spec_folder, bench, corner, level), bench, level)
            for level in (levels if levels is not None else [None])]


def command_for(bench, corner, levels, out, jobs, config=CONFIG):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    if levels is not None:
        command += ["--at", "pin=" + ",".join(f"{level:g}" for level in levels)]
    return command + ["-j", str(jobs), "--out", out]


def run_signoff(command, out, root=ROOT):
    """(minutes, exit code) of one signoff sim into an emptied out folder; the code is None
    when signoff is not on PATH."""
    print(" ".join(command), flush=True)
    shutil.rmtree(root / out, ignore_errors=True)
    begin = time.monotonic()
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
        returncode = done.returncode
        print(done.stdout, end="", flush=True)
        if done.stderr.strip():
            print(done.stderr, end="", file=sys.stderr, flush=True)
    except FileNotFoundError:
        print("signoff is not on PATH", file=sys.stderr)
        returncode = None
    return (time.monotonic() - begin) / 60, returncode


def simulate(number, bench, corner, levels, out, jobs, root=ROOT):
    """One signoff sim of a bench at one corner, its levels in parallel."""
    command = command_for(bench, corner, levels, out, jobs)
    minutes, returncode = run_signoff(command, out, root)
    run = Run(number, bench, corner, command, minutes, returncode)
    run.points = read_points(root / out / "spec", bench, corner, levels)
    return run


# ---------------------------------------------------------------- manifest

def save_manifest(path, origin, runs):
    commit, changed, date = origin
    data = {"commit": commit, "changed": changed, "date": date,
            "runs": [{key: value for key, value in asdict(run).items() if key != "points"}
                     | {"levels": [point.level for point in run.points]} for run in runs]}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load_manifest(path, root=ROOT):
    """Origin and runs of an earlier make iip3, read again from its run folders."""
    try:
        data = json.loads(Path(path).read_text())
        origin = (data["commit"], data["changed"], data["date"])
        runs = []
        for entry in data["runs"]:
            levels = entry["levels"]
            levels = None if levels == [None] else levels
            out = entry["command"][entry["command"].index("--out") + 1]
            run = Run(entry["number"], entry["bench"], entry["corner"], entry["command"],
                      entry["minutes"], entry["returncode"])
            run.points = read_points(root / out / "spec", run.bench, run.corner, levels)
            runs.append(run)
    except FileNotFoundError:
        raise MeasurementError(f"{path} missing, so there are no earlier runs to write from") from None
    except (KeyError, ValueError, TypeError) as error:
        raise MeasurementError(f"{path} cannot be read ({type(error).__name__}: {error})") from None
    return origin, runs


# ---------------------------------------------------------------- model figures

def read_model(path):
    """{corner: IIP3 in dBm} from the model bench's file, or {} where there is no file."""
    path = Path(path)
    if not path.is_file():
        return {}
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or lines[0][1].replace(" ", "") != "corner,iip3_dbm":
        raise MeasurementError(f"{path} does not begin with the header corner,iip3_dbm")
    figures = {}
    for number, line in lines[1:]:
        fields = [part.strip() for part in line.split(",")]
        try:
            value = float(fields[1]) if len(fields) == 2 else math.nan
        except ValueError:
            value = math.nan
        if not fields[0] or not math.isfinite(value):
            raise MeasurementError(f"{path} line {number}: cannot read {line!r}")
        if fields[0] in figures:
            raise MeasurementError(f"{path} line {number}: corner {fields[0]} given twice")
        figures[fields[0]] = value
    return figures


def require_model(model, corner_names, path=MODEL):
    lacking = [corner for corner in corner_names if corner not in model]
    if lacking:
        raise MeasurementError(f"{path} gives no IIP3 of the model at {', '.join(lacking)}; "
                               "run python3 -m nookcoil.modelbench record first")


# ---------------------------------------------------------------- figures

def levels_text(levels):
    return ", ".join(f"{level:g}" for level in levels)


def good_points(runs):
    return [point for run in runs for point in run.points if not point.failure]


def sweep_of(runs, corner):
    return [run for run in runs if run.bench == "sweep" and run.corner == corner]


def compression_text(runs):
    """(input P1dB, gain at the lowest level, reason) of one corner's sweep runs.

    The point is read only when every level finished.
    """
    points = [point for run in runs for point in run.points]
    lost = [point for point in points if point.failure]
    if lost:
        return "not read", "", f"{len(lost)} of {len(points)} levels failed"
    levels = [point.figures["pin_dbm"] for point in points]
    gains = [point.figures["gain_db"] for point in points]
    point = linearity.compression_point(levels, gains)
    return point.text(), number(point.small_signal_db), ""


def slope_rows(runs):
    """(corner, low, high, tone slope, IM3 slope) between neighbouring finished levels."""
    rows = []
    for run in runs:
        points = [point for point in run.points if not point.failure]
        if len(points) < 2:
            continue
        levels = [point.figures["pin_dbm"] for point in points]
        tone = linearity.slopes(levels, [point.figures["p_fund_dbm"] for point in points])
        product = linearity.slopes(levels, [point.figures["p_im3_dbm"] for point in points])
        for (low, high, fundamental), (_, _, im3) in zip(tone, product):
            rows.append((run.corner, low, high, fundamental, im3))
    return rows


def near_three(slope):
    return abs(slope - IM3_SLOPE) <= SLOPE_TOLERANCE


def slope_text(slopes):
    """Where the IM3 slope is away from 3, and the corners with no step near 3."""
    away = {}
    for corner, low, high, _, im3 in slopes:
        if not near_three(im3):
            away.setdefault(corner, []).append(f"{low:g} to {high:g} dBm ({im3:.2f})")
    if not away:
        return "Every IM3 slope in the table is near 3."
    text = ("The IM3 slope is away from 3 " + corners.listing(
        f"at {corner} from {corners.listing(steps)}" for corner, steps in away.items())
        + ". The intercept read at the upper level of such a step lies outside the slope-3 region.")
    outside = [corner for corner in dict.fromkeys(row[0] for row in slopes)
               if all(not near_three(row[4]) for row in slopes if row[0] == corner)]
    if outside:
        text += (f" At {corners.listing(outside)} no step between the levels run is near 3, so no "
                 "level run there lies in the slope-3 region.")
    return text


# ---------------------------------------------------------------- page

def number(value, digits=2):
    return f"{value:.{digits}f}"


def page_lines(runs, model, origin, goal, page=PAGE, table=TABLE):
    commit, changed, date = origin
    tree = (" The tree held uncommitted changes, so the figures may differ from that commit."
            if changed else "")
    title = "nookcoil-lna linearity"
    two_tone = [run for run in runs if run.bench == "twotone"]
    tones = [run for run in runs if run.bench == "tone"]
    sweep_corners = list(dict.fromkeys(run.corner for run in runs if run.bench == "sweep"))

    lines = [".. " + "-" * 76, f".. {Path(page).name}  linearity records, generated by make iip3",
             ".. " + "-" * 76, "", "=" * len(title), title, "=" * len(title), ""]
    lines += corners.paragraph(
        "The amplifier is driven from a 50 ohm source at 2.44 GHz into a 50 ohm load at port 2, with "
        "the supply and enable of the tone bench. Input levels are the available power of the source. "
        "Every figure of the transistors is from the extracted core (Magic, capacitance only) with the "
        f"coil models, because every bench was run with ``signoff sim {CONFIG}`` without "
        "``--schematic``. The model's figures come from the Verilog-A model of the amplifier.")
    lines += corners.paragraph(
        f"This page is generated by ``make iip3``, which runs ``python3 -m nookcoil.records`` "
        f"(nookcoil/records.py). It comes from the runs of commit {commit} on {date}, listed in "
        f"section 5, and {table} holds the gain sweeps of section 3.{tree}")

    # intercept
    lines += corners.section(1, "Third-order intercept")
    lines += corners.paragraph(
        "The twotone bench drives two tones of equal available power at 2.440 and 2.441 GHz. After "
        "60 ns to settle, a 1 us window holds whole cycles of both tones and of the IM3 products at "
        "2.439 and 2.442 GHz. The intercept is read as IIP3 = Pin + (Pfund - PIM3)/2, with Pin "
        "per tone, the weaker output tone as Pfund and the stronger IM3 product as PIM3, both into "
        "50 ohm. The column IIP3 model holds the IIP3 of the model fitted at the same corner, from "
        f"the long two-tone that ``python3 -m nookcoil.modelbench record`` writes to {MODEL}." + goal)
    lines += ["The table below gives the intercept at each corner and tone level.", ""]
    require_model(model, [run.corner for run in two_tone])
    rows = []
    for run in two_tone:
        modelled = number(model[run.corner])
        for point in run.points:
            if point.failure:
                rows.append([run.corner, f"{point.level:g}", "failed", "failed", "failed", modelled, run.number])
            else:
                figures = point.figures
                rows.append([run.corner, f"{figures['pin_dbm']:g}", number(figures["p_fund_dbm"]),
                             number(figures["p_im3_dbm"]), number(figures["iip3_dbm"]), modelled, run.number])
    lines += corners.simple_table(["Corner", "Pin (dBm)", "Pfund (dBm)", "PIM3 (dBm)",
                                   "IIP3 extracted (dBm)", "IIP3 model (dBm)", "Run"], rows) + [""]
    others = sorted(set(model) - {run.corner for run in two_tone})
    if others:
        lines += corners.paragraph("The model file also gives " + corners.listing(
            f"{corner} ({number(model[corner])} dBm)" for corner in others)
            + ", where the transistors were not run.")

    # slopes
    lines += corners.section(2, "Slopes")
    slopes = slope_rows(two_tone)
    lines += corners.paragraph(
        "The intercept holds where the IM3 products rise 3 dB for every dB of input and the tones "
        f"1 dB. An IM3 slope within {IM3_SLOPE - SLOPE_TOLERANCE:g} to {IM3_SLOPE + SLOPE_TOLERANCE:g} "
        "is taken as near 3. The table below gives both slopes between neighbouring levels that "
        "finished.")
    lines += corners.simple_table(
        ["Corner", "From (dBm)", "To (dBm)", "Tone slope", "IM3 slope", "Near 3"],
        [[corner, f"{low:g}", f"{high:g}", number(tone), number(im3), "yes" if near_three(im3) else "no"]
         for corner, low, high, tone, im3 in slopes]) + [""]
    lines += corners.paragraph(slope_text(slopes))

    # compression
    lines += corners.section(3, "Compression")
    lines += corners.paragraph(
        "The sweep bench drives one tone at 2.44 GHz with the timing of the tone bench, at "
        f"{SWEEP_LEVELS[0]:g} to {SWEEP_LEVELS[-1]:g} dBm in 2 dB steps. Levels 1 dB apart are added "
        f"where the gain has moved more than {linearity.REFINE_MOVED_DB:g} dB from its value at the "
        f"lowest level. The input P1dB is the first level at which the gain is "
        f"{linearity.COMPRESSION_DB:g} dB below its value at the lowest level, interpolated linearly "
        "between neighbouring levels, and it is read only when every level finished.")
    lines += ["The table below gives the input P1dB at each corner of the sweep.", ""]
    rows = []
    for corner in sweep_corners:
        chosen = sweep_of(runs, corner)
        text, small, _ = compression_text(chosen)
        count = sum(len(run.points) for run in chosen)
        rows.append([corner, small, text, count, ", ".join(str(run.number) for run in chosen)])
    lines += corners.simple_table(["Corner", "Gain at lowest level (dB)", "Input P1dB extracted (dBm)",
                                   "Levels", "Runs"], rows) + [""]
    for corner in sweep_corners:
        _, _, reason = compression_text(sweep_of(runs, corner))
        if reason:
            lines += corners.paragraph(f"The input P1dB at {corner} is not read, because {reason}.")

    # second harmonic
    lines += corners.section(4, "Second harmonic")
    lines += corners.paragraph(
        "The tone bench drives one -22 dBm tone at 2.44 GHz and reads the output over the last 100 "
        "periods of a 101 ns run with steps of 5 ps or less, about 41 points for each period of the "
        "second harmonic at 4.88 GHz. HD2 is the second harmonic at the output against the "
        "fundamental.")
    lines += ["The table below gives the second harmonic and the gain at that level.", ""]
    rows = []
    for run in tones:
        for point in run.points:
            if point.failure:
                rows.append([run.corner, "failed", "failed", run.number])
            else:
                rows.append([run.corner, number(point.figures["hd2_dbc"]), number(point.figures["gain_db"], 3),
                             run.number])
    lines += corners.simple_table(["Corner", "HD2 extracted (dBc)", "Gain (dB)", "Run"], rows) + [""]

    # runs
    lines += corners.section(5, "Runs")
    lines += corners.paragraph(
        f"Every run below started from commit {commit} on {date}, in the order given, with each "
        "level of a run as its own simulation.")
    lines += ["The table below gives each run, its command, its time and how it ended.", ""]
    lines += corners.simple_table(
        ["Run", "Command", "Minutes", "Status"],
        [[run.number, " ".join(run.command), f"{run.minutes:.1f}", run.status()] for run in runs]) + [""]
    failures = [(run, point) for run in runs for point in run.points if point.failure]
    if failures:
        lines += ["The points below did not finish.", ""]
        lines += corners.simple_table(
            ["Run", "Corner", "Pin (dBm)", "Reason"],
            [[run.number, run.corner, "" if point.level is None else f"{point.level:g}", point.failure]
             for run, point in failures]) + [""]
    return lines


def table_lines(runs, origin):
    commit, _, date = origin
    lines = [f"# generated by make iip3 (python3 -m nookcoil.records) from the runs of commit {commit} "
             f"on {date}, extracted core with the coil models",
             "corner,pin_dbm,gain_db"]
    for corner in dict.fromkeys(run.corner for run in runs if run.bench == "sweep"):
        points = [point for run in sweep_of(runs, corner) for point in run.points]
        for point in sorted(points, key=lambda point: point.level):
            if point.failure:
                lines.append(f"{corner},{point.level:g},failed")
            else:
                level = round(point.figures["pin_dbm"], 4) + 0.0
                lines.append(f"{corner},{level:g},{point.figures['gain_db']:.6g}")
    return lines


def goal_text(config):
    """The specification's IIP3 row, which judges the model."""
    for row in config.rows:
        if row.get("name") == "iip3":
            kind = "stretch goal" if row.get("stretch") else "limit"
            return (f" The specification's {kind} of {corners.limit_text(row)} ({row['name']}) "
                    f"judges the model's figure, {row['figure']}.")
    return ""


# ---------------------------------------------------------------- command line

def write(path, lines, root=ROOT):
    (root / path).parent.mkdir(parents=True, exist_ok=True)
    (root / path).write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {path}")


def run_all(jobs):
    runs = []

    def add(bench, corner, levels, out):
        runs.append(simulate(len(runs) + 1, bench, corner, levels, out, jobs))
        return runs[-1]

    for corner in HARMONIC_CORNERS:
        add("tone", corner, None, f"{OUT}/tone_{corner}")
    for corner in SWEEP_CORNERS:
        coarse = add("sweep", corner, SWEEP_LEVELS, f"{OUT}/sweep_{corner}")
        points = [point for point in coarse.points if not point.failure]
        if len(points) >= 2:
            extra = linearity.refinement([point.level for point in points],
                                         [point.figures["gain_db"] for point in points])
            if extra:
                add("sweep", corner, extra, f"{OUT}/sweep_{corner}_fine")
    for corner in TWO_TONE_CORNERS:
        add("twotone", corner, TWO_TONE_LEVELS, f"{OUT}/twotone_{corner}")
    return runs


def make_records(arguments):
    model = read_model(ROOT / arguments.model)
    require_model(model, TWO_TONE_CORNERS, arguments.model)
    config = corners.read_config(CONFIG)
    corners.require_layout(config)
    known = {corner["name"] for corner in config.corners}
    lacking = sorted({*TWO_TONE_CORNERS, *SWEEP_CORNERS, *HARMONIC_CORNERS} - known)
    if lacking:
        raise MeasurementError(f"{CONFIG} has no corner {', '.join(lacking)}")
    lacking = sorted(set(FIGURES) - set(config.benches))
    if lacking:
        raise MeasurementError(f"{CONFIG} has no bench {', '.join(lacking)}")

    manifest = ROOT / OUT / MANIFEST
    if arguments.write_only:
        origin, runs = load_manifest(manifest)
    else:
        origin = corners.provenance(generated=(arguments.page, arguments.table))
        runs = run_all(arguments.jobs)
        save_manifest(manifest, origin, runs)

    write(arguments.page, page_lines(runs, model, origin, goal_text(config), arguments.page, arguments.table))
    write(arguments.table, table_lines(runs, origin))
    failed = [run for run in runs if run.failed]
    for run in failed:
        print(f"run {run.number} ({run.bench} at {run.corner}): {run.status()}", file=sys.stderr)
    return 1 if failed else 0


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m nookcoil.records",
        description="Runs the twotone, sweep and tone benches on the extracted core and writes "
                    f"{PAGE} and {TABLE}.")
    top.add_argument("--model", default=MODEL,
                     help="IIP3 of the model by corner, a CSV file with the header corner,iip3_dbm and "
                          "one line a corner (lines starting with # are comments), written by the model "
                          "bench. It must give every corner of the two-tone runs. "
                          f"Default {MODEL}")
    top.add_argument("--jobs", type=int, default=JOBS, help="parallel runs of each signoff sim")
    top.add_argument("--page", default=PAGE)
    top.add_argument("--table", default=TABLE)
    top.add_argument("--write-only", action="store_true",
                     help=f"write the page and table again from the runs listed in {OUT}/{MANIFEST}")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return make_records(arguments)
    except MeasurementError as error:
        print(f"nookcoil.records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
