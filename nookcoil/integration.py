# ----------------------------------------------------------------------------
# integration.py  bond wire, ground return and pad record
# ----------------------------------------------------------------------------

import argparse
import csv
import io
import json
import math
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from nookcoil import budget, corners, records
from nookcoil.errors import MeasurementError

ROOT = corners.ROOT

CONFIG = "signoff/lna.toml"
BENCH = "package"
PAGE = "doc/integration.rst"
DATA = "doc/integration.csv"
OUT = "build/integration"
MANIFEST = "runs.json"
JOBS = 2

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
PARAMETERS = ("lbond", "rbond", "lret", "cpad")
BENCH_DEFAULTS = {"lbond": "1n", "rbond": "0.5", "lret": "0", "cpad": "0"}

# A zero rbond is set to 1e-12 ohm by ngspice, which spoils the solution, so 1 mohm stands for none.
NO_BOND = {"lbond": "0", "rbond": "1m"}
CONDITIONS = {
    "no bond wire":                {**NO_BOND},
    "bond wire":                   {},
    "bond wire, 0.1 nH return":    {"lret": "0.1n"},
    "bond wire, 0.2 nH return":    {"lret": "0.2n"},
    "bond wire, 150 fF pad":       {"cpad": "150f"},
    "0.2 nH return, no bond wire": {**NO_BOND, "lret": "0.2n"},
    "150 fF pad, no bond wire":    {**NO_BOND, "cpad": "150f"},
}
REFERENCE = "no bond wire"

FIGURES = {
    "s21_db":     "S21 (dB)",
    "s11_max_db": "S11 (dB)",
    "s22_max_db": "S22 (dB)",
    "k_min":      "K least",
    "delta_max":  "|delta| greatest",
}
COLUMNS = ("condition", "corner", *PARAMETERS, *FIGURES)
FAILED = "failed"

# signoff names a run folder by its changes in name order, a plain number made a float
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


# ---------------------------------------------------------------- runs

@dataclass
class Point:
    condition: str
    corner: str
    figures: dict | None = None
    failure: str = ""


@dataclass
class Run:
    number: int
    condition: str
    command: list
    minutes: float
    returncode: int | None
    points: list = field(default_factory=list)

    @property
    def failed(self):
        return self.returncode not in (0, 1) or any(point.failure for point in self.points)

    def status(self):
        if self.returncode is None:
            return "did not start"
        lost = sum(bool(point.failure) for point in self.points)
        if self.returncode not in (0, 1):
            return f"failed, exit code {self.returncode}, {lost} of {len(self.points)} corners lost"
        if lost:
            return f"failed, {lost} of {len(self.points)} corners lost"
        return "finished" + ", a row missed" * (self.returncode == 1)


def settings(condition):
    """Every bench parameter of a condition, the bench's own defaults filled in."""
    if condition not in CONDITIONS:
        raise MeasurementError(f"no condition {condition!r}")
    return BENCH_DEFAULTS | CONDITIONS[condition]


def folder_name(corner, changes):
    words = [corner] + [f"{name}={float(value) if NUMBER.fullmatch(value) else value}"
                        for name, value in sorted(changes.items())]
    return re.sub(r"[^\w.+-]", "_", " ".join(words))


def slug(condition):
    return re.sub(r"[^a-z0-9]+", "_", condition.lower()).strip("_")


def read_point(spec_folder, condition, corner):
    point = Point(condition, corner)
    folder = Path(spec_folder) / BENCH / folder_name(corner, CONDITIONS[condition])
    try:
        figures = corners.read_folder(folder, True)
        lacking = [name for name in FIGURES if name not in figures]
        if lacking:
            raise MeasurementError(f"{folder} prints no {', '.join(lacking)}")
        point.figures = {name: figures[name] for name in FIGURES}
    except MeasurementError as error:
        point.failure = str(error)
    return point


def read_points(spec_folder, condition, corner_names):
    return [read_point(spec_folder, condition, corner) for corner in corner_names]


def command_for(condition, corner_names, out, jobs, config=CONFIG):
    command = ["signoff", "sim", config, BENCH, "--corner", ",".join(corner_names), "--samples", "0"]
    for name, value in CONDITIONS[condition].items():
        command += ["--at", f"{name}={value}"]
    return command + ["-j", str(jobs), "--out", out]


def simulate(number, condition, corner_names, out, jobs, root=ROOT):
    command = command_for(condition, corner_names, out, jobs)
    minutes, returncode = records.run_signoff(command, out, root)
    run = Run(number, condition, command, minutes, returncode)
    run.points = read_points(root / out / "spec", condition, corner_names)
    return run


def run_folder(run, root=ROOT):
    return Path(root) / run.command[run.command.index("--out") + 1]


def run_source(runs, root=ROOT):
    """'extracted' when every run simulated the extraction of the core, else 'schematic'."""
    found = {budget.netlist_source(run_folder(run, root)) for run in runs}
    return "extracted" if found == {"extracted"} else "schematic"


# ---------------------------------------------------------------- manifest

def save_manifest(path, origin, runs, source):
    commit, changed, date = origin
    data = {"commit": commit, "changed": changed, "date": date, "source": source,
            "runs": [{key: value for key, value in asdict(run).items() if key != "points"}
                     | {"corners": [point.corner for point in run.points]} for run in runs]}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load_manifest(path, root=ROOT):
    """Origin, source and runs of an earlier make integration, read again from its run folders."""
    try:
        data = json.loads(Path(path).read_text())
        origin = (data["commit"], data["changed"], data["date"])
        runs = []
        for entry in data["runs"]:
            run = Run(entry["number"], entry["condition"], entry["command"], entry["minutes"], entry["returncode"])
            run.points = read_points(run_folder(run, root) / "spec", run.condition, entry["corners"])
            runs.append(run)
        source = data["source"]
    except FileNotFoundError:
        raise MeasurementError(f"{path} missing, so there are no earlier runs to write from") from None
    except (KeyError, ValueError, TypeError) as error:
        raise MeasurementError(f"{path} cannot be read ({type(error).__name__}: {error})") from None
    return origin, source, runs


# ---------------------------------------------------------------- data file

def note_text(origin, source):
    commit, changed, date = origin
    return (f"generated by make integration (python3 -m nookcoil.integration) from the runs of commit {commit}"
            f"{' with uncommitted changes' if changed else ''} on {date}, {source}")


NOTE = re.compile(r"^generated by make integration \(python3 -m nookcoil\.integration\) from the runs of commit "
                  r"(?P<commit>[0-9a-f]+)(?P<changed> with uncommitted changes)? on (?P<date>\S+), "
                  r"(?P<source>extracted|schematic)$")


def read_note(note):
    """(commit, changed, date, source) of the data file's comment line."""
    match = NOTE.match(note)
    if not match:
        raise MeasurementError(f"cannot read the runs from the comment line {note!r}")
    return match["commit"], bool(match["changed"]), match["date"], match["source"]


def data_text(runs, origin, source):
    text = io.StringIO()
    text.write(f"# {note_text(origin, source)}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for run in runs:
        for point in run.points:
            values = ([FAILED] * len(FIGURES) if point.failure
                      else [f"{point.figures[name]:.6g}" for name in FIGURES])
            writer.writerow([run.condition, point.corner, *settings(run.condition).values(), *values])
    return text.getvalue()


@dataclass
class Record:
    note: str
    figures: dict
    conditions: list
    corners: list


def read_data(path):
    """The record of make integration; a point that failed holds None."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} missing; make integration writes it")
    return parse_data(path.read_text(), path)


def parse_data(text, path):
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise MeasurementError(f"{path} does not start with its comment line")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise MeasurementError(f"{path} columns are not {','.join(COLUMNS)}")

    record = Record(lines[0][2:], {}, [], [])
    read_note(record.note)
    for number, row in enumerate(rows[1:], 3):
        if len(row) != len(COLUMNS):
            raise MeasurementError(f"{path} line {number} has {len(row)} fields, not {len(COLUMNS)}")
        condition, corner, *rest = row
        if condition not in CONDITIONS:
            raise MeasurementError(f"{path} line {number}: no condition {condition!r}")
        if dict(zip(PARAMETERS, rest)) != settings(condition):
            raise MeasurementError(f"{path} line {number}: the parameters are not those of {condition!r}")
        if (condition, corner) in record.figures:
            raise MeasurementError(f"{path} gives {condition} at {corner} twice")
        fields = rest[len(PARAMETERS):]
        if all(text == FAILED for text in fields):
            record.figures[(condition, corner)] = None
        else:
            try:
                values = [float(text) for text in fields]
            except ValueError:
                raise MeasurementError(f"{path} line {number} holds a field that is no number") from None
            if not all(map(math.isfinite, values)):
                raise MeasurementError(f"{path} line {number} holds NaN or infinity")
            record.figures[(condition, corner)] = dict(zip(FIGURES, values))
        record.conditions += [condition] * (condition not in record.conditions)
        record.corners += [corner] * (corner not in record.corners)
    lacking = [f"{condition} at {corner}" for condition in record.conditions for corner in record.corners
               if (condition, corner) not in record.figures]
    if lacking:
        raise MeasurementError(f"{path} lacks {', '.join(lacking)}")
    if not record.figures:
        raise MeasurementError(f"{path} holds no point")
    return record


# ---------------------------------------------------------------- tables

def number(value, digits=2):
    return f"{value:.{digits}f}"


def condition_table():
    rows = [[condition, *settings(condition).values()] for condition in CONDITIONS]
    return corners.simple_table(["Condition", "lbond (H)", "rbond (ohm)", "lret (H)", "cpad (F)"], rows)


def figure_table(record, source):
    rows = []
    for condition in record.conditions:
        for corner in record.corners:
            figures = record.figures[(condition, corner)]
            if figures is None:
                rows.append([condition, corner, *[FAILED] * len(FIGURES), source])
            else:
                rows.append([condition, corner, *(number(figures[name], 4 if name == "delta_max" else 2)
                                                  for name in FIGURES), source])
    labels = [label.replace("|", "\\|") for label in FIGURES.values()]
    return corners.simple_table(["Condition", "Corner", *labels, "Source"], rows)


def shifts(record, condition, name, reference=REFERENCE):
    """{corner: change of a figure from the reference condition}, None where either point failed."""
    found = {}
    for corner in record.corners:
        one, other = record.figures.get((condition, corner)), record.figures.get((reference, corner))
        found[corner] = None if one is None or other is None else one[name] - other[name]
    return found


def shift_text(record):
    """A sentence on the S21 that the bond wire and the ground return move."""
    if REFERENCE not in record.conditions:
        return ""
    parts = []
    named = {"bond wire": "the bond wire", "0.2 nH return, no bond wire": "0.2 nH of return alone"}
    for condition, words in named.items():
        if condition not in record.conditions:
            continue
        moved = shifts(record, condition, "s21_db")
        read = [f"{value:+.2f} dB at {corner}" for corner, value in moved.items() if value is not None]
        if read:
            parts.append(f"{words} moves it by {corners.listing(read)}")
    if not parts:
        return ""
    return f"Against S21 with no bond wire, {corners.listing(parts)}."


# ---------------------------------------------------------------- page

def page_lines(runs, record, origin, source, page=PAGE, data=DATA):
    commit, changed, date = origin
    tree = (" The tree held uncommitted changes, so the figures may differ from that commit."
            if changed else "")
    title = "nookcoil-lna integration conditions"
    lines = [".. " + "-" * 76, f".. {Path(page).name}  integration record, generated by make integration",
             ".. " + "-" * 76, "", "=" * len(title), title, "=" * len(title), ""]
    lines += corners.paragraph(
        "The sign-off benches hold vdd and vss ideal, while the load coil returns its RF current through "
        "vdd and the source coil through vss. The package bench repeats the S-parameter run with vdd "
        "through a bond wire (lbond in series with rbond) and only the core's own decoupling, with a "
        "ground-return inductance lret in series with the source coil and a pad capacitance cpad at rf_in. "
        f"Its rows in {CONFIG} hold the bench's defaults.")
    lines += corners.paragraph(
        f"This page is generated by ``make integration``, which runs ``python3 -m nookcoil.integration`` "
        f"(nookcoil/integration.py). It comes from the runs of commit {commit} on {date}, listed in "
        f"section 3, and {data} holds the figures of section 2.{tree} " + budget.source_sentence(source))

    lines += corners.section(1, "Conditions")
    lines += corners.paragraph(
        "The table below gives the bench parameters of each condition. A bond wire of 1 mohm and 0 H "
        "stands for none, because ngspice replaces a resistance of 0 by one too small to solve with.")
    lines += condition_table() + [""]

    lines += corners.section(2, "Figures")
    lines += corners.paragraph(
        "S21 is read at 2.44 GHz, S11 and S22 are the greatest over 2.40 to 2.48 GHz, and K and \\|delta\\| "
        "the least and greatest over 0.1 to 10 GHz. The table below gives them for each condition and "
        "corner.")
    lines += figure_table(record, source) + [""]
    text = shift_text(record)
    if text:
        lines += corners.paragraph(text)

    lines += corners.section(3, "Runs")
    lines += corners.paragraph(
        f"Every run below started from commit {commit} on {date}, in the order given, with each corner as "
        "its own simulation.")
    lines += ["The table below gives each run, its command, its time and how it ended.", ""]
    lines += corners.simple_table(
        ["Run", "Command", "Minutes", "Status"],
        [[run.number, " ".join(run.command), f"{run.minutes:.1f}", run.status()] for run in runs]) + [""]
    failures = [(run, point) for run in runs for point in run.points if point.failure]
    if failures:
        lines += ["The points below did not finish.", ""]
        lines += corners.simple_table(["Run", "Condition", "Corner", "Reason"],
                                      [[run.number, run.condition, point.corner, point.failure]
                                       for run, point in failures]) + [""]
    return lines


# ---------------------------------------------------------------- command line

def write(path, text, root=ROOT):
    (root / path).parent.mkdir(parents=True, exist_ok=True)
    (root / path).write_text(text)
    print(f"wrote {path}")


def make_integration(arguments):
    config = corners.read_config(CONFIG)
    corners.require_layout(config)
    if BENCH not in config.benches:
        raise MeasurementError(f"{CONFIG} has no bench {BENCH}")
    known = [corner["name"] for corner in config.corners]
    chosen = arguments.corner.split(",") if arguments.corner else list(CORNERS)
    lacking = [corner for corner in chosen if corner not in known]
    if lacking:
        raise MeasurementError(f"{CONFIG} has no corner {', '.join(lacking)}")

    manifest = ROOT / OUT / MANIFEST
    if arguments.write_only:
        origin, source, runs = load_manifest(manifest)
    else:
        origin = corners.provenance(generated=(arguments.page, arguments.data))
        runs = [simulate(number, condition, chosen, f"{OUT}/{slug(condition)}", arguments.jobs)
                for number, condition in enumerate(CONDITIONS, 1)]
        source = run_source(runs)
        save_manifest(manifest, origin, runs, source)

    text = data_text(runs, origin, source)
    record = parse_data(text, arguments.data)
    lines = page_lines(runs, record, origin, source, arguments.page, arguments.data)
    print("\n".join(figure_table(record, source)))
    write(arguments.page, "\n".join(lines).rstrip() + "\n")
    write(arguments.data, text)
    failed = [run for run in runs if run.failed]
    for run in failed:
        print(f"run {run.number} ({run.condition}): {run.status()}", file=sys.stderr)
    return 1 if failed else 0


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m nookcoil.integration",
        description=f"Runs the {BENCH} bench under each integration condition on the extracted core and "
                    f"writes {PAGE} and {DATA}.")
    top.add_argument("--corner", help=f"corners with commas between them, default {','.join(CORNERS)}")
    top.add_argument("--jobs", type=int, default=JOBS, help="parallel runs of each signoff sim")
    top.add_argument("--page", default=PAGE)
    top.add_argument("--data", default=DATA)
    top.add_argument("--write-only", action="store_true",
                     help=f"write the page and data again from the runs listed in {OUT}/{MANIFEST}")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return make_integration(arguments)
    except MeasurementError as error:
        print(f"nookcoil.integration: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
