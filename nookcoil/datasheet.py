# ----------------------------------------------------------------------------
# datasheet.py  datasheet and curves from the last signoff runs
# ----------------------------------------------------------------------------

import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nookcoil import budget, corners, integration, noise, sparams, tone
from nookcoil.errors import MeasurementError

ROOT = corners.ROOT

LNA = "lna"
CORE = "lna_core"
CONFIGS = {LNA: "signoff/lna.toml", CORE: "signoff/lna_core.toml"}
LOCKED = "signoff/lna.limits.toml"
CORE_LOCKED = "signoff/lna_core.limits.toml"
RUNS = "build/signoff"
GDS = "build/gds/lna_core.gds"
PLOT_SCRIPT = "doc/plot_layout.py"

PAGE = "doc/datasheet.rst"
README = "README.md"
BUDGET = budget.DATA
IIP3 = "doc/iip3.rst"
LINEARITY = "doc/linearity.csv"
GAIN_STEP_BLOCK = "circuit/lna_step.spice"
INTEGRATION = integration.DATA
RESULTS_BEGIN = "<!-- results table, written by make datasheet from the runs it names -->"
RESULTS_END = "<!-- end of the results table -->"
PICTURES = {
    "sparams": "doc/datasheet_sparams.png",
    "nf":      "doc/datasheet_nf.png",
    "gain":    "doc/datasheet_gain.png",
    "layout":  "doc/layout.png",
}
TOUCHSTONE = "build/datasheet"

NOT_RUN = "not run"
MODEL_BENCHES = ("model", "model_tone")
COIL_BENCHES = ("coils",)
RULE_BENCHES = ("rules",)
LOGIC_BENCHES = ("logic", "reset", "flow")
GAIN_STEP_ROWS = ("step", "step_mismatch", "package_step")
HISTORY_DEPTH = 200
AREA_TOLERANCE_UM2 = 1.0
COMPRESSION_DB = 1.0
GAIN_CURVE_CORNERS = ("tt", "ss_hot")
RECORD_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BAND_COLOUR = "#f3c969"
ZOOM_HZ = (1.9e9, 3.0e9)

PIN_TEXT = (134, 25)

AMPLIFIER_PINS = {
    "rf_in":  ("input",  "RF input from the antenna side, 50 ohm, AC coupled on chip"),
    "rf_out": ("output", "RF output into the mixer's 50 ohm input"),
    "en":     ("input",  "enable, CMOS level, high at vdd"),
    "main_on": ("input", "high-gain cascode select from gain_ctrl, CMOS level"),
    "dump_on": ("input", "low-gain dump select from gain_ctrl, CMOS level"),
    "vdd":    ("supply", "supply, 1.08 to 1.32 V, and return of the load coil"),
    "vss":    ("ground", "ground, substrate and return of the source coil"),
}
CORE_PINS = {
    "rf_in":  "antenna side, top plate of Cin",
    "lg_in":  "gate coil, far end, bottom plate of Cin",
    "gate":   "gate coil, near end",
    "source": "source coil",
    "vss":    "source coil return and ground",
    "drain":  "load coil, drain end",
    "vdd":    "load coil, supply end, and supply",
    "rf_out": "output, 50 ohm",
    "en":     "enable, CMOS level",
    "main_on": "high-gain cascode select, CMOS level",
    "dump_on": "low-gain dump select, CMOS level",
}

BLOCK_DIAGRAM = r"""
                               vdd
                                |
                            coil_load
                                |              lna_match
                              drain ---- Cs ----+---- rf_out (50 ohm mixer input)
                                |               |
                   vcas ------ M2               Cp
                                |               |
rf_in --- Cin --- coil_gate --- gate --- M1     vss
                                 |        |
                     R_iso (rppd)|      source
bias_ref -----> bias_gate -------+        |
(start-up, en)     |                 coil_source
                   +----> vcas            |
                                         vss
"""

BLOCKS = [
    ("lna_input", "input device M1 in eight units, cascode M2, gate-source cap_cmim"),
    ("bias_ref", "beta-multiplier reference with rppd, start-up and enable gating"),
    ("bias_gate", "1:8 replica of M1 and M2, each one unit drawn as theirs, RC filter, isolation resistor R_iso, cascode gate"),
    ("lna_load", "tank capacitor of the tuned load"),
    ("lna_match", "series and shunt cap_cmim of the output L-section"),
    ("lna_decap", "20 pF of cap_cmim from vdd to vss in twelve units, each damped by its own rppd"),
    ("coil_gate, coil_source, coil_load", "lumped stacked-spiral models, outside the drawn core"),
]

FURTHER = [
    ("sparams", "supply_current_ma", "supply current (mA)"),
    ("sparams", "core_current_ma", "core current (mA)"),
    ("startup", "bias_current_ma", "bias current (mA)"),
    ("startup", "power_mw", "power (mW)"),
    ("sparams", "s22_max_db", "S22, greatest over 2.40 to 2.48 GHz (dB)"),
    ("sparams", "s12_db", "S12 at 2.44 GHz (dB)"),
    ("tone", "gain_db", "gain at a -22 dBm tone at 2.44 GHz (dB)"),
]
STARTUP_FIGURES = [
    ("startup", "settle_time_us", "settle time after the 100 ns ramp (us)"),
    ("startup", "enable_settle_time_us", "settle time after en rises (us)"),
    ("loop", "supply_step_mv", "supply step of the loop bench (mV)"),
    ("loop", "first_peak_pct", "feedthrough peak after the step (% of the change)"),
]
COIL_FIGURES = [("l_{}_nh", "L from y11 (nH)"), ("l12_{}_nh", "L from y12 (nH)"), ("r_{}_ohm", "series R (ohm)")]
COILS = ("gate", "source", "load")

SOURCE_WORDS = {
    "extracted": "the Magic extraction of the drawn core (capacitance only) with the coil models",
    "extracted layout": "the Magic extraction of the drawn core in the core's own sign-off, with the coil models",
    "layout": "the project's own measure of the drawn GDS",
    "schematic": "SPICE netlists alone, with no layout",
    "model": "the Verilog-A model of the amplifier",
    "RTL": "the logic's SystemVerilog in Icarus, or its routed netlist",
}

# A row run at an 'at' names it after the corner (tt gain_low=1); every value of
# the row shares it, so it is read past.
WHERE = re.compile(r"^(\w+)(?: \w+=\S+)*(?: sample (\d+))?$")
WHERE_STATISTIC = re.compile(r"^(\w+)(?: \w+=\S+)*, (\S+) of (\d+) samples$")


# ---------------------------------------------------------------- values

@dataclass
class Value:
    value: float
    unit: str
    netlist: str


def read_values(path):
    """{row: {where: Value}} from a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} missing")
    with path.open(newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasurementError(f"{path} does not start with row,where,value,unit,netlist")
    values = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 5:
            raise MeasurementError(f"{path} line {number} has {len(row)} fields, not 5")
        name, where, text, unit, netlist = row
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasurementError(f"{path} line {number}: cannot read a value from {text!r}")
        if where in values.setdefault(name, {}):
            raise MeasurementError(f"{path} gives row {name} at {where} twice")
        values[name][where] = Value(value, unit, netlist)
    return values


LIMIT = re.compile(r"^(?:at least (?P<min>\S+?))?(?:, )?(?:at most (?P<max>\S+))?$")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


@dataclass
class TableLine:
    label: str
    limits: dict
    status: str


def parse_limit(text, source):
    """{'min': value or None, 'max': value or None} of signoff's limit words."""
    match = LIMIT.match(text)
    if text == "no limit":
        return {"min": None, "max": None}
    if not match or not (match["min"] or match["max"]):
        raise MeasurementError(f"{source}: cannot read the limit {text!r}")
    try:
        return {key: float(match[key]) if match[key] else None for key in ("min", "max")}
    except ValueError:
        raise MeasurementError(f"{source}: cannot read the limit {text!r}") from None


def read_table(path):
    """[TableLine] of a run's spec/table.md, in its order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} missing")
    lines = path.read_text().splitlines()

    def cells(line):
        parts = re.split(r"(?<!\\)\|", line.strip())
        if len(parts) < 3 or parts[0] or parts[-1]:
            raise MeasurementError(f"{path}: {line!r} is no table line")
        return [part.strip().replace("\\|", "|") for part in parts[1:-1]]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise MeasurementError(f"{path} does not start with the header {' | '.join(TABLE_HEADER)}")
    found = []
    for number, line in enumerate(lines[2:], 3):
        row = cells(line)
        if len(row) != len(TABLE_HEADER):
            raise MeasurementError(f"{path} line {number} has {len(row)} cells, not {len(TABLE_HEADER)}")
        found.append(TableLine(row[0], parse_limit(row[1], f"{path} line {number}"), row[7]))
    return found


def run_rows(config_rows, table, source):
    """Each configured row with the line that the run's table.md gives it, both in the configuration's order.

    table.md names a row by its about text, so rows that share one take its lines in turn.
    """
    lines = list(table)
    matched = []
    for row in config_rows:
        label = row.get("about") or row["name"]
        index = next((index for index, line in enumerate(lines) if line.label == label), None)
        if index is None:
            raise MeasurementError(f"{source} has no row {row['name']} ({label}); the run is older than "
                                   "the configuration, so run it again")
        line = lines.pop(index)
        for key in ("min", "max"):
            configured, given = row.get(key), line.limits[key]
            if (configured is None) != (given is None) or \
                    configured is not None and not math.isclose(configured, given, rel_tol=1e-6):
                raise MeasurementError(f"{source} holds row {row['name']} with the limit {line.limits}, which is "
                                       "not that of the configuration; run it again")
        matched.append((row, line))
    if lines:
        raise MeasurementError(f"{source} holds rows that the configuration lacks "
                               f"({', '.join(line.label for line in lines)}); run it again")
    return matched


def split_where(where):
    """(corner, sample or None, statistic or None) of a values.csv place."""
    match = WHERE.match(where)
    if match:
        return match[1], int(match[2]) if match[2] else None, None
    match = WHERE_STATISTIC.match(where)
    if match:
        return match[1], None, match[2]
    raise MeasurementError(f"cannot read the place {where!r} of a values.csv line")


def margin(row, value):
    """Distance of a value inside the row's nearest limit, negative when missed.

    A lower limit of 0 beside an upper one only keeps a figure that cannot be
    negative (NF, |delta|, Q) from passing by a sign error, so the margin is taken
    to the upper limit alone.
    """
    distances = []
    floor = row.get("min") == 0 and row.get("max") is not None
    if row.get("min") is not None and not floor:
        distances.append(value - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    if not distances:
        raise MeasurementError(f"row {row['name']} has no limit")
    return min(distances)


def worst(row, values):
    """The value of a list with the least margin."""
    if not values:
        raise MeasurementError(f"row {row['name']} has no value to pick from")
    return min(values, key=lambda value: margin(row, value))


def row_corners(row, corner_names, typical):
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        return [typical]
    return list(corner_names)


@dataclass
class Reading:
    """A row's value at one corner: the value itself, or the worst of its samples."""
    value: float
    samples: list = field(default_factory=list)
    statistic: str = None


def readings(row, values):
    """{corner: Reading} of a row, from its values.csv lines."""
    found = {}
    for where, entry in values.items():
        corner, sample, statistic = split_where(where)
        reading = found.setdefault(corner, Reading(math.nan))
        if sample is not None:
            reading.samples.append(entry.value)
        else:
            if not math.isnan(reading.value):
                raise MeasurementError(f"row {row['name']} has two values at {corner}")
            reading.value = entry.value
            reading.statistic = statistic
    for corner, reading in found.items():
        if reading.samples:
            if not math.isnan(reading.value):
                raise MeasurementError(f"row {row['name']} mixes samples and a value at {corner}")
            reading.value = worst(row, reading.samples)
    return found


# ---------------------------------------------------------------- runs

@dataclass
class Run:
    name: str
    folder: Path
    report: dict
    values: dict
    finished: str
    commit: str = None
    differing: list = field(default_factory=list)
    core: str = "schematic"
    statuses: dict = field(default_factory=dict)

    @property
    def verdict(self):
        return self.report.get("verdict", "unknown")

    @property
    def spec_run(self):
        return self.values is not None


def read_report(folder, name):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise MeasurementError(f"no signoff run of {name} in {folder} (report.json missing); "
                               f"run signoff run {CONFIGS.get(name, name)} first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None
    if not isinstance(report, dict) or report.get("name") != name:
        raise MeasurementError(f"{path} is not a report of {name}")
    return report


def read_run(folder, name, root=ROOT):
    folder = Path(folder)
    report = read_report(folder, name)
    values = None
    if "spec" not in report.get("not_run", []):
        values = read_values(folder / "spec" / "values.csv")
        if not (folder / "spec" / "table.md").is_file():
            raise MeasurementError(f"{folder / 'spec' / 'table.md'} missing")
    stamp = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    run = Run(name, folder, report, values, stamp.strftime("%Y-%m-%d %H:%M UTC"))
    run.commit, run.differing = run_commit(report.get("inputs", {}), root)
    if (folder / "netlists" / "lna_core.spice").is_file():
        run.core = budget.netlist_source(folder)
    elif name == CORE:
        run.core = "extracted layout"
    return run


def _git(arguments, root, binary=False):
    try:
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True)
    except FileNotFoundError:
        raise MeasurementError("git is not on PATH") from None
    if done.returncode:
        raise MeasurementError(f"git {' '.join(arguments)} failed: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout if binary else done.stdout.decode()


def run_commit(inputs, root=ROOT, depth=HISTORY_DEPTH):
    """(newest commit whose files match the run's inputs, inputs that the working tree changed).

    A run folder holds no commit, only the sha256 of each input, so the history is
    searched for it. Built files (build/) are left out, because every draw of the GDS
    differs in its time stamps.
    """
    tracked = {path: digest for path, digest in inputs.items() if not path.startswith("build/")}
    differing = []
    for path, digest in sorted(tracked.items()):
        file = Path(root) / path
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            differing.append(path)
    if not tracked:
        return None, differing

    blobs = {}
    for commit in _git(["rev-list", f"--max-count={depth}", "HEAD"], root).split():
        listing = _git(["ls-tree", "-r", commit, "--", *tracked], root)
        found = {}
        for line in listing.splitlines():
            meta, _, path = line.partition("\t")
            found[path] = meta.split()[2]
        if set(found) != set(tracked):
            continue
        for blob in found.values():
            if blob not in blobs:
                blobs[blob] = hashlib.sha256(_git(["cat-file", "blob", blob], root, binary=True)).hexdigest()
        if all(blobs[found[path]] == digest for path, digest in tracked.items()):
            return _git(["rev-parse", "--short", commit], root).strip(), differing
    return None, differing


# ---------------------------------------------------------------- records

@dataclass
class Sweep:
    levels: np.ndarray
    gains: np.ndarray
    failed: list


def note_source(note, path):
    words = note.lower().split()
    for source in ("extracted", "schematic", "model"):
        if source in words:
            return source
    raise MeasurementError(f"the comment line of {path} names no source (extracted, schematic or model)")


def read_linearity(path):
    """(comment, {corner: Sweep}) of the gain sweep record; a level that failed reads 'failed'."""
    path = Path(path)
    if not path.is_file():
        return None, {}
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise MeasurementError(f"{path} does not start with its comment line")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != ["corner", "pin_dbm", "gain_db"]:
        raise MeasurementError(f"{path} columns are not corner,pin_dbm,gain_db")
    found = {}
    for number, row in enumerate(rows[1:], 3):
        if len(row) != 3:
            raise MeasurementError(f"{path} line {number} has {len(row)} fields, not 3")
        try:
            level = float(row[1])
            gain = None if row[2] == "failed" else float(row[2])
        except ValueError:
            raise MeasurementError(f"{path} line {number} holds a field that is no number") from None
        if not math.isfinite(level) or (gain is not None and not math.isfinite(gain)):
            raise MeasurementError(f"{path} line {number} holds NaN or infinity")
        levels, gains, failed = found.setdefault(row[0], ([], [], []))
        if gain is None:
            failed.append(level)
        else:
            levels.append(level)
            gains.append(gain)
    if not found:
        raise MeasurementError(f"{path} holds no level")
    note = lines[0].lstrip("#").strip()
    note_source(note, path)
    sweeps = {}
    for corner, (levels, gains, failed) in found.items():
        if len(levels) < 2 and failed:
            sweeps[corner] = Sweep(np.asarray(levels, dtype=float), np.asarray(gains, dtype=float), failed)
        else:
            sweeps[corner] = Sweep(*sorted_sweep(levels, gains), failed)
    return note, sweeps


def sorted_sweep(levels, gains):
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.shape != gains.shape or levels.size < 2:
        raise MeasurementError("a gain sweep needs two or more levels, each with a gain")
    order = np.argsort(levels, kind="stable")
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) == 0):
        raise MeasurementError("a gain sweep gives one level twice")
    return levels, gains


def compression_point(levels, gains, drop=COMPRESSION_DB):
    """Input level where the gain first lies drop below its value at the lowest level, or None."""
    levels, gains = sorted_sweep(levels, gains)
    target = gains[0] - drop
    for index in range(1, levels.size):
        if gains[index] <= target:
            before, after = gains[index - 1], gains[index]
            return float(levels[index - 1] + (before - target) / (before - after)
                         * (levels[index] - levels[index - 1]))
    return None


def simple_tables(text):
    """(header, rows) of every reStructuredText simple table in a text."""
    lines = text.splitlines()
    rule = re.compile(r"^=+( +=+)*\s*$")
    tables, index = [], 0
    while index < len(lines):
        if not rule.match(lines[index]):
            index += 1
            continue
        spans = [(match.start(), match.end()) for match in re.finditer(r"=+", lines[index])]
        block, index = [], index + 1
        closing = 0
        while index < len(lines) and closing < 2:
            if rule.match(lines[index]):
                closing += 1
            elif lines[index].strip():
                block.append(lines[index])
            else:
                break
            index += 1
        index += 1

        def cells(line):
            edges = [start for start, _ in spans[1:]] + [None]
            return [line[start:end].strip() for (start, _), end in zip(spans, edges)]

        if block:
            tables.append((cells(block[0]), [cells(line) for line in block[1:]]))
    return tables


def list_tables(text):
    """(header, rows) of every list-table with one header row in a text."""
    tables = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() != ".. list-table::" and not line.strip().startswith(".. list-table:: "):
            continue
        rows, options = [], {}
        for body in lines[index + 1:]:
            stripped = body.strip()
            if body and not body[0].isspace():
                break
            if stripped.startswith(":") and not rows:
                key, _, value = stripped[1:].partition(":")
                options[key] = value.strip()
            elif stripped.startswith("* - "):
                rows.append([stripped[4:].strip()])
            elif stripped.startswith("- ") and rows:
                rows[-1].append(stripped[2:].strip())
            elif stripped == "* -" or stripped == "-":
                if stripped == "* -":
                    rows.append([""])
                elif rows:
                    rows[-1].append("")
        if options.get("header-rows") == "1" and len(rows) > 1:
            tables.append((rows[0], rows[1:]))
    return tables


def find_table(text, word):
    """The first table with a corner column and a column that names word, or None."""
    for header, rows in simple_tables(text) + list_tables(text):
        lowered = [cell.lower() for cell in header]
        if any("corner" in cell for cell in lowered) and any(word in cell for cell in lowered) and rows:
            return header, rows
    return None


def read_iip3(path):
    """(header, rows) of the IIP3 table of the two-tone record, or None when it is absent."""
    path = Path(path)
    if not path.is_file():
        return None
    found = find_table(path.read_text(), "iip3")
    if found is None:
        raise MeasurementError(f"{path} holds no table with a corner and an IIP3 column")
    return found


RECORD_ORIGIN = re.compile(r"from the runs of commit ([0-9a-f]+) on (\d{4}-\d{2}-\d{2})")


def record_origin(text, path):
    """(commit, date) that a generated record names for its runs."""
    match = RECORD_ORIGIN.search(" ".join(text.split()))
    if not match:
        raise MeasurementError(f"{path} names no commit and date of its runs")
    return match[1], match[2]


def predates_gain_step(commit, root=ROOT):
    """True where the commit's tree lacks the gain step's block, so its records are of the older amplifier."""
    return not _git(["ls-tree", "--name-only", commit, "--", GAIN_STEP_BLOCK], root).strip()


def check_record_table(header, rows, path, column=None, corner_names=RECORD_CORNERS):
    """A record's table must give every corner, and a figure in the named column on every line."""
    lowered = [cell.lower() for cell in header]
    place = next(index for index, cell in enumerate(lowered) if "corner" in cell)
    lacking = [corner for corner in corner_names if corner not in {row[place] for row in rows}]
    if lacking:
        raise MeasurementError(f"the table of {path} with the columns {', '.join(header)} lacks "
                               f"{', '.join(lacking)}; run its target again")
    if column is None:
        return
    places = [index for index, cell in enumerate(lowered) if column in cell]
    if not places:
        raise MeasurementError(f"the table of {path} with the columns {', '.join(header)} has no {column} column")
    for row in rows:
        for index in places:
            try:
                float(row[index])
            except ValueError:
                raise MeasurementError(f"{path} gives {row[index] or 'nothing'} in its {header[index]} column "
                                       f"at {row[place]}") from None


# ---------------------------------------------------------------- figures of run folders

def folder_figures(folder):
    """Figures of a run folder's run.log and post.log, or None when it was not run."""
    folder = Path(folder)
    if not folder.is_dir():
        return None
    return corners.read_folder(folder, (folder / "post.log").is_file())


def bench_figures(run, bench, corner_names):
    """{corner: figures} of one bench, every corner required."""
    found = {}
    for corner in corner_names:
        figures = folder_figures(run.folder / "spec" / bench / corner)
        if figures is None:
            raise MeasurementError(f"{run.folder / 'spec' / bench / corner} missing")
        found[corner] = figures
    return found


def sample_figures(run, bench, corner):
    folders = sorted((run.folder / "spec" / bench).glob(f"{corner}_sample_*"))
    return [corners.read_folder(folder, (folder / "post.log").is_file()) for folder in folders]


# ---------------------------------------------------------------- curves

def networks(run, corner_names):
    found = {}
    for corner in corner_names:
        folder = run.folder / "spec" / "sparams" / corner
        found[corner] = sparams.read_two_port(folder / "sp1.raw", folder / "sp2.raw")
    return found


def noise_curves(run, corner_names):
    found = {}
    for corner in corner_names:
        result = noise.read_noise(run.folder / "spec" / "noise" / corner / "noise.raw")
        found[corner] = (result.frequency, noise.factor_db(result.factor()))
    return found


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def png(figure, legend_rows=1):
    """PNG bytes of a figure whose one legend sits below its axes."""
    plt = _pyplot()
    handles, labels = figure.axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=max(1, math.ceil(len(labels) / legend_rows)),
                  fontsize=8, frameon=False)
    height = figure.get_size_inches()[1]
    figure.tight_layout(rect=(0, 0.3 * legend_rows / height, 1, 1))
    data = io.BytesIO()
    figure.savefig(data, format="png", dpi=90, metadata={"Software": None})
    plt.close(figure)
    return data.getvalue()


def mark_band(axis, band_hz, label=True):
    low, high = band_hz[0] / 1e9, band_hz[1] / 1e9
    axis.axvspan(low, high, color=BAND_COLOUR, alpha=0.45, linewidth=0, zorder=0)
    for edge in (low, high):
        axis.axvline(edge, color="0.25", linestyle="--", linewidth=0.7, zorder=1)
    if label:
        axis.annotate(f"band {low:.2f} to {high:.2f} GHz", xy=((low + high) / 2, 1.0),
                      xycoords=("data", "axes fraction"), xytext=(0, 3), textcoords="offset points",
                      ha="center", va="bottom", fontsize=7)


def plot_sparams(found, zoom_hz):
    plt = _pyplot()
    figure, axes = plt.subplots(2, 3, figsize=(9.6, 5.6))
    panels = [(0, 0, "S11"), (1, 0, "S21"), (1, 1, "S22")]
    for column, (row, port, name) in enumerate(panels):
        shown = []
        for corner, network in found.items():
            curve = sparams.db(network.s[:, row, port])
            for axis in axes[:, column]:
                axis.plot(network.f / 1e9, curve, linewidth=1, label=corner)
            shown.append(curve[(network.f >= zoom_hz[0]) & (network.f <= zoom_hz[1])])
        wide, narrow = axes[:, column]
        wide.set_xscale("log")
        wide.set_xlim(sparams.STABILITY_HZ[0] / 1e9, sparams.STABILITY_HZ[1] / 1e9)
        narrow.set_xlim(zoom_hz[0] / 1e9, zoom_hz[1] / 1e9)
        low, high = float(min(map(np.min, shown))), float(max(map(np.max, shown)))
        narrow.set_ylim(low - 0.1 * (high - low) - 0.5, high + 0.1 * (high - low) + 0.5)
        mark_band(wide, sparams.BAND_HZ, label=False)
        mark_band(narrow, sparams.BAND_HZ)
        for axis in (wide, narrow):
            axis.set_xlabel("frequency (GHz)")
            axis.set_ylabel(f"{name} (dB)")
            axis.grid(True, which="both", linewidth=0.3)
    return png(figure)


def plot_nf(curves):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(5.6, 3.6))
    for corner, (frequency, nf_db) in curves.items():
        axis.plot(frequency / 1e9, nf_db, linewidth=1, label=corner)
    mark_band(axis, noise.BAND_HZ)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.grid(True, linewidth=0.3)
    return png(figure)


def plot_gain(sweeps):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(5.6, 3.6))
    for corner, sweep in sweeps.items():
        axis.plot(sweep.levels, sweep.gains, marker=".", linewidth=1, label=corner)
        point = compression_point(sweep.levels, sweep.gains)
        if point is not None:
            axis.plot([point], [sweep.gains[0] - COMPRESSION_DB], marker="o", markersize=9, fillstyle="none",
                      markeredgewidth=1.5, color=axis.lines[-1].get_color(), linestyle="none")
    axis.plot([], [], marker="o", markersize=9, fillstyle="none", markeredgewidth=1.5, color="0.2",
              linestyle="none", label="input P1dB")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("transducer gain (dB)")
    axis.grid(True, linewidth=0.3)
    return png(figure)


def plot_layout(gds, root=ROOT):
    with tempfile.TemporaryDirectory() as folder:
        picture = Path(folder) / "layout.png"
        done = subprocess.run([sys.executable, str(root / PLOT_SCRIPT), str(gds), str(picture)], cwd=root,
                              capture_output=True, text=True)
        if done.returncode or not picture.is_file():
            raise MeasurementError(f"{PLOT_SCRIPT} failed: {(done.stderr or done.stdout).strip()}")
        return picture.read_bytes()


def touchstone(found):
    """{file name: Touchstone text} of every corner."""
    return {f"lna_{corner}.s2p": network.write_touchstone(filename=f"lna_{corner}", return_string=True)
            for corner, network in found.items()}


# ---------------------------------------------------------------- layout

@dataclass
class Drawing:
    name: str
    width: float
    height: float
    pins: dict


def read_drawing(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} missing; draw it with make gds")
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasurementError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    box = top.dbbox()
    pins = {}
    index = layout.find_layer(*PIN_TEXT)
    if index is not None:
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                pins[text.string] = (text.x * layout.dbu - box.left, text.y * layout.dbu - box.bottom)
            shapes.next()
    return Drawing(top.name, box.width(), box.height(), pins)


def edge(drawing, x, y):
    distances = {"west": x, "east": drawing.width - x, "south": y, "north": drawing.height - y}
    return min(distances, key=distances.get)


# ---------------------------------------------------------------- text

def number(value, digits=4):
    return f"{value:.{digits}g}"


def table(header, rows):
    return corners.simple_table(header, rows) + [""]


def intro(text):
    return corners.paragraph(text)


def escaped(text):
    return re.sub(r"([|*`])", r"\\\1", text)


def escaped_markdown(text):
    return text.replace("|", "\\|")


def bullet(text):
    first, *rest = corners.paragraph(text)
    return ["- " + first, *("  " + line if line else line for line in rest)]


def row_label(row):
    return row["name"] + " (stretch)" * bool(row.get("stretch"))


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise MeasurementError(f"{path} has no subcircuit {name}")


# ---------------------------------------------------------------- the datasheet

class Datasheet:
    def __init__(self, root=ROOT):
        self.root = Path(root)
        for name in (LNA, CORE):
            if not (self.root / RUNS / name).is_dir():
                raise MeasurementError(f"no signoff run in {RUNS}/{name}; run make layout (or signoff run "
                                       f"{CONFIGS[name]}) first")
        self.config = corners.read_config(CONFIGS[LNA], root=self.root)
        self.core_config = corners.read_config(CONFIGS[CORE], root=self.root)
        self.locked = [row["name"] for row in corners._load(self.root / LOCKED).get("spec", [])]
        self.core_locked = [row["name"] for row in corners._load(self.root / CORE_LOCKED).get("spec", [])]
        self.corner_names = [corner["name"] for corner in self.config.corners]
        self.typical = corners.typical_corner(self.config)
        self.lna = read_run(self.root / RUNS / LNA, LNA, self.root)
        self.core = read_run(self.root / RUNS / CORE, CORE, self.root)
        if not self.lna.spec_run:
            raise MeasurementError(f"the run in {RUNS}/{LNA} left its rows out (verdict {self.lna.verdict}); "
                                   f"run signoff run {CONFIGS[LNA]} whole")
        self.lna_rows = self.matched(self.lna, self.config)
        self.core_rows = self.matched(self.core, self.core_config)
        # The records name their own runs, so a fresh uncommitted record is no change of the tree.
        self.origin = corners.provenance(self.root, generated=(PAGE, README, *PICTURES.values(), BUDGET,
                                                               budget.PAGE, IIP3, LINEARITY, INTEGRATION,
                                                               integration.PAGE))
        self.missing_records = []
        self.outputs = {}
        self.removed = []
        self.numbers = [0, 0]
        self.places = {}

    def matched(self, run, config):
        """[(row, run)] of every row of the configuration, checked against the run's table.md."""
        if not run.spec_run:
            return [(row, run) for row in config.rows]
        path = run.folder / "spec" / "table.md"
        pairs = run_rows(config.rows, read_table(path), path)
        for row, line in pairs:
            run.statuses[row["name"]] = line.status
        return [(row, run) for row, _ in pairs]

    def section(self, title):
        self.numbers = [self.numbers[0] + 1, 0]
        self.places[title] = self.numbers[0]
        return corners.section(self.numbers[0], title)

    def subsection(self, title):
        self.numbers[1] += 1
        heading = f"{self.numbers[0]}.{self.numbers[1]} {title}"
        return [heading, "-" * len(heading), ""]

    def before_gain_step(self, commit):
        """Warning for a record older than the gain step, whose figures are not the built amplifier's."""
        if not predates_gain_step(commit, self.root):
            return ""
        return (" This record was made on the amplifier before the gain step was added, and its figures are not "
                "those of the amplifier as built; the transistors' IIP3 is lower today.")

    def output(self, path, data):
        self.outputs[path] = data
        return Path(path).name

    # ------------------------------------------------------------ rows

    def source(self, row, run):
        bench = corners.row_bench(row)
        if bench in MODEL_BENCHES:
            return "model"
        if bench in COIL_BENCHES:
            return "schematic"
        if bench in RULE_BENCHES:
            return "layout"
        if bench in LOGIC_BENCHES:
            return "RTL"
        if run is self.core:
            return "extracted layout"
        return run.core

    def readings(self, row, run):
        """{corner: Reading} of a row, or None where the run gives it no value."""
        if not run.spec_run or row["name"] not in run.values:
            return None
        return readings(row, run.values[row["name"]])

    def row_cells(self, row, run):
        """Value and margin cells at every corner where the row is stated."""
        stated = row_corners(row, self.corner_names, self.typical)
        found = self.readings(row, run)
        if found is None:
            # A row with no value reads as the run's own status, such as "not measured".
            word = run.statuses.get(row["name"], NOT_RUN) if run.spec_run else NOT_RUN
        cells = []
        for corner in self.corner_names:
            if corner not in stated:
                cells += ["", ""]
            elif found is None:
                cells += [word, ""]
            elif corner not in found:
                raise MeasurementError(f"row {row['name']} has no value at {corner} in {run.folder}")
            else:
                reading = found[corner]
                cells += [number(reading.value), number(margin(row, reading.value), 3)]
        return cells

    def rows_tables(self, entries):
        definitions = [[row_label(row), escaped(row.get("about", "")), corners.limit_text(row),
                        corners.stated_at(row)] for row, _ in entries]
        header = ["Row"]
        for corner in self.corner_names:
            header += [corner, "margin"]
        header.append("Source")
        values = [[row_label(row), *self.row_cells(row, run), self.source(row, run)] for row, run in entries]
        return table(["Row", "Figure", "Limit", "Stated at"], definitions), table(header, values)

    def row_figures(self, run):
        rows = self.lna_rows if run is self.lna else self.core_rows
        return {row["figure"].lower() for row, _ in rows}

    def figure_table(self, run, entries, corner_names=None, label="Figure"):
        """Figures that the benches print with no row, each required at every corner."""
        corner_names = corner_names or self.corner_names
        used = self.row_figures(run)
        benches = {}
        rows = []
        for bench, name, text in entries:
            if f"{bench}.{name}" in used:
                continue
            if bench not in benches:
                benches[bench] = bench_figures(run, bench, corner_names)
            cells = []
            for corner in corner_names:
                if name not in benches[bench][corner]:
                    raise MeasurementError(f"{bench} at {corner} prints no {name}")
                cells.append(number(benches[bench][corner][name]))
            rows.append([text, *cells, self.bench_source(bench, run)])
        return table([label, *corner_names, "Source"], rows) if rows else []

    def bench_source(self, bench, run):
        return self.source({"figure": f"{bench}.x"}, run)

    # ------------------------------------------------------------ sections

    def header(self):
        commit, changed, date = self.origin
        title = "nookcoil-lna datasheet"
        lines = [".. " + "-" * 76,
                 f".. {Path(PAGE).name}  datasheet of nookcoil-lna, generated by make datasheet",
                 ".. " + "-" * 76, "",
                 "=" * len(title), title, "=" * len(title), ""]
        lines += intro(
            "nookcoil-lna is a 2.4 GHz low-noise amplifier IP for the receive path of a Bluetooth-class radio "
            "on IHP SG13G2. It is a cascoded common-source stage with inductive source degeneration, matched "
            "to 50 ohms on chip at both ports, and runs from 1.08 to 1.32 V over -40 to 85 C. Its three coils "
            "are compact, low-Q stacked spirals, each simulated as a lumped equivalent circuit and placed "
            "outside the drawn core.")
        tree = (" The tree held uncommitted changes at that time." if changed else "")
        lines += intro(
            f"This datasheet is generated by ``make datasheet`` (``python3 -m nookcoil.datasheet``, "
            f"nookcoil/datasheet.py) at commit {commit} on {date}.{tree} Every table names the run that its "
            "figures come from, and marks each figure with its source. The runs are listed under Runs and "
            "sources in section 1.")
        return lines

    def description(self):
        lines = self.section("Description")
        lines += intro(
            "An rf_in signal passes the DC block Cin and the gate coil to the gate of M1, whose source returns "
            "to ground through the source coil. The cascode M2 drives the tuned load, the load coil with its "
            "tank capacitor, and the output L-section matches the drain to the 50 ohm input of the mixer. A "
            "beta-multiplier reference feeds a 1:8 replica of M1, which sets the RF gate through the rppd "
            "isolation resistor R_iso and also biases the cascode gate vcas. The enable pin en is a CMOS "
            "input. With en low every branch is off and both the RF gate and vcas are pulled to vss. The "
            "start-up circuit senses the reference's own state, so it acts at power-up, on a slow supply ramp "
            "and on every rise of en. The load coil returns to vdd, so 20 pF of damped decoupling in the core "
            "keeps the tank's return low at 2.44 GHz when the supply comes through a bond wire.")
        lines += self.subsection("Block diagram")
        lines += ["The diagram below shows the signal path and the bias.", "", "::", ""]
        lines += ["    " + line if line else "" for line in BLOCK_DIAGRAM.strip("\n").splitlines()] + [""]
        lines += self.subsection("Blocks")
        lines += ["The table below lists the blocks. Every block but the coils is drawn as one layout, lna_core.", ""]
        lines += table(["Block", "Contents"], [list(block) for block in BLOCKS])
        lines += self.subsection("Runs and sources")
        lines += intro("The table below lists the runs that the figures come from. A run folder holds no "
                       "commit, so the commit given for a signoff run is the newest one whose files equal the "
                       "inputs that the run recorded, built files aside. A record names its own commit.")
        lines += table(["Run", "Command", "Verdict", "Finished", "Sources"],
                       [self.run_line(self.lna), self.run_line(self.core), *self.record_lines()])
        for run in (self.lna, self.core):
            if run.differing:
                lines += intro(f"The inputs of the {run.name} run differ from the working tree's "
                               f"{corners.listing(run.differing)}, so its figures do not reflect "
                               f"{'that file' if len(run.differing) == 1 else 'those files'} as committed.")
        if not self.core.spec_run:
            lines += intro(f"The {self.core.name} run was partial (verdict {self.core.verdict}), and its rows "
                           f"were not run, so they read \"{NOT_RUN}\" below. It left out "
                           f"{corners.listing(self.core.report.get('not_run', []))}.")
        lines += intro("The table below gives the meaning of each source label.")
        lines += table(["Source", "Netlist simulated or measured"], [[key, words] for key, words in SOURCE_WORDS.items()])
        return lines

    def run_line(self, run):
        sources = f"commit {run.commit}" if run.commit else "no commit of the last 200"
        return [f"{run.name} run", f"``signoff run {CONFIGS[run.name]}``", run.verdict, run.finished, sources]

    def record_lines(self):
        lines = []
        path = self.root / BUDGET
        if path.is_file():
            note, _ = budget.read_data(path)
            command, commit, changed, date, _ = budget.read_note(note)
            lines.append(["budget record", f"``make budget`` (``{command}``)", "", date,
                          f"commit {commit}" + " with uncommitted changes" * changed])
        else:
            lines.append(["budget record", "``make budget``", NOT_RUN, "", ""])
        path = self.root / IIP3
        if path.is_file():
            commit, date = record_origin(path.read_text(), path)
            lines.append(["linearity record", "``make iip3``", "", date, f"commit {commit}"])
        else:
            lines.append(["linearity record", "``make iip3``", NOT_RUN, "", ""])
        path = self.root / INTEGRATION
        if path.is_file():
            commit, changed, date, _ = integration.read_note(integration.read_data(path).note)
            lines.append(["integration record", "``make integration``", "", date,
                          f"commit {commit}" + " with uncommitted changes" * changed])
        else:
            lines.append(["integration record", "``make integration``", NOT_RUN, "", ""])
        return lines

    def pins(self):
        lines = self.section("Pins")
        ports = subckt_ports(self.root / "circuit" / "lna.spice", "lna")
        lacking = [port for port in ports if port not in AMPLIFIER_PINS]
        if lacking:
            raise MeasurementError(f"no description of the pins {', '.join(lacking)}")
        lines += intro("The table below gives the pins of the amplifier lna, which holds the core and the three "
                       "coils.")
        lines += table(["Pin", "Kind", "Description"], [[port, *AMPLIFIER_PINS[port]] for port in ports])
        lines += intro("The coils are placed outside the drawn core, so the core has four more pins for them. "
                       "Their places on the core's edges are given in the section Layout.")
        return lines

    def conditions(self):
        lines = self.section("Operating conditions")
        supplies = [corner["vdd"] for corner in self.config.corners]
        temperatures = [corner["temp"] for corner in self.config.corners]
        typical = next(corner for corner in self.config.corners if corner["name"] == self.typical)
        level = 10 * math.log10(tone.TONE_EMF ** 2 / (8 * sparams.REFERENCE_OHM) / 1e-3)
        lines += intro("The table below gives the conditions under which the figures of this datasheet hold.")
        rows = [
            ["supply vdd", f"{min(supplies):.2f}", f"{typical['vdd']:.2f}", f"{max(supplies):.2f}", "V"],
            ["temperature", f"{min(temperatures):g}", f"{typical['temp']:g}", f"{max(temperatures):g}", "C"],
            ["band", f"{sparams.BAND_HZ[0] / 1e9:.2f}", f"{sparams.CENTRE_HZ / 1e9:.2f}",
             f"{sparams.BAND_HZ[1] / 1e9:.2f}", "GHz"],
            ["source and load resistance", "", f"{sparams.REFERENCE_OHM:g}", "", "ohm"],
            ["input level of the compression row", "", f"{level:.1f}", "", "dBm"],
        ]
        lines += table(["Condition", "Min", "Typ", "Max", "Unit"], rows)
        lines += intro("en is driven through 1 kohm in every testbench. The table below gives the corners of "
                       "the specification, at which every figure is given.")
        lines += corners.corner_table(self.config, self.config.corners) + [""]
        lines += intro("The datasheet gives no maximum input level. At a -10 dBm input in high gain, the off trim "
                       "switch MT of lna_load exceeds the kit's 1.5 V drain-source maximum for lv MOS, so a strong "
                       "signal must be met in low gain.")
        return lines

    def locked_rows(self):
        """Locked rows of the lna run, then the core's locked rows that the lna run lacks."""
        names = {row["name"] for row, _ in self.lna_rows}
        chosen = [(row, run) for row, run in self.lna_rows if row["name"] in self.locked]
        chosen += [(row, run) for row, run in self.core_rows if row["name"] in self.core_locked
                   and row["name"] not in names]
        return chosen

    def own_rows(self):
        return [(row, run) for row, run in self.lna_rows if row["name"] not in self.locked]

    def low_gain_rows(self):
        """Own rows of the gain step: the step itself and every row run in low gain."""
        def chosen(row):
            return (row.get("at", {}).get("gain_low") or corners.row_bench(row) == "step"
                    or row["name"] in GAIN_STEP_ROWS)
        return [(row, run) for row, run in self.own_rows() if chosen(row)]

    def electrical(self):
        lines = self.section("Electrical characteristics")
        definitions, values = self.rows_tables(self.locked_rows())
        lines += intro(f"The rows of the specification are locked in {LOCKED} and {CORE_LOCKED}. The table "
                       "below defines them. A mismatch row holds every sample, and its value below is the "
                       "worst one.")
        lines += definitions
        lines += intro(f"The table below gives each row's value and its margin to the nearest limit at each "
                       f"corner, from the lna run, and from the {CORE} run for a row of {CORE_LOCKED} alone, "
                       "in the row's unit. A negative margin is a miss. Where a row's lower limit of 0 only "
                       "guards a figure that cannot be negative, the margin is taken to its upper limit.")
        lines += values

        own = self.own_rows()
        if own:
            definitions, values = self.rows_tables(own)
            lines += self.subsection("Own rows")
            lines += intro(f"The project adds the rows below in {CONFIGS[LNA]}.")
            lines += definitions
            lines += intro("The table below gives their values and margins, from the lna run.")
            lines += values

        further = self.figure_table(self.lna, FURTHER)
        lines += self.subsection("Further figures")
        if further:
            lines += intro("The benches print the figures below beside the rows, with no limit. They come from "
                           "the run folders of the lna run.")
            lines += further
        coil_rows = [[text, number(self.coil_figure(name.format(coil))), f"{coil} coil"]
                     for coil in COILS for name, text in COIL_FIGURES]
        lines += intro(f"The table below gives the coils at 2.44 GHz and {self.typical}, from the coils bench of "
                       "the lna run, with the far port grounded. Each is marked schematic, because the coils "
                       "are models with no layout.")
        lines += table(["Figure", self.typical, "Coil"], coil_rows)

        lines += self.subsection("S-parameters")
        found = networks(self.lna, self.corner_names)
        name = self.output(PICTURES["sparams"], plot_sparams(found, ZOOM_HZ))
        for file, text in touchstone(found).items():
            self.output(f"{TOUCHSTONE}/{file}", text)
        lines += intro(f"The figure below gives S11, S21 and S22 at the four corners, from the sparams runs of "
                       f"the lna run ({self.lna.core}). The upper row spans 0.1 to 10 GHz and the lower row "
                       f"{ZOOM_HZ[0] / 1e9:.1f} to {ZOOM_HZ[1] / 1e9:.1f} GHz. The band of 2.40 to 2.48 GHz is "
                       f"shaded between dashed lines. ``make datasheet`` also writes the S-parameters as "
                       f"Touchstone files to {TOUCHSTONE}/, one for each corner.")
        lines += [f".. image:: {name}", ""]
        return lines

    def coil_figure(self, name):
        figures = folder_figures(self.lna.folder / "spec" / "coils" / self.typical)
        if figures is None or name not in figures:
            raise MeasurementError(f"the coils run at {self.typical} prints no {name}")
        return figures[name]

    def mismatch(self):
        lines = self.section("Mismatch spread")
        rows = [row for row in self.config.rows if row.get("samples")]
        lines += intro("Mismatch is simulated with fixed seeds. The table below gives the spread of every row "
                       "that holds samples, from the lna run, with the margin of the worst sample. A row with "
                       "a statistic holds that statistic over the samples.")
        body = []
        for row in rows:
            found = self.readings(row, self.lna)
            if found is None:
                raise MeasurementError(f"row {row['name']} has no samples in the lna run")
            for corner in row_corners(row, self.corner_names, self.typical):
                if corner not in found:
                    raise MeasurementError(f"row {row['name']} has no samples at {corner} in the lna run")
                reading = found[corner]
                if reading.statistic:
                    body.append([row_label(row), corner, f"{row['samples']}", "", "", "",
                                 f"{reading.statistic} {number(reading.value)}",
                                 number(margin(row, reading.value), 3), self.source(row, self.lna)])
                    continue
                samples = reading.samples
                if len(samples) != row["samples"]:
                    raise MeasurementError(f"row {row['name']} holds {len(samples)} samples at {corner}, "
                                           f"not {row['samples']}")
                body.append([row_label(row), corner, f"{len(samples)}", number(min(samples)),
                             number(max(samples)), number(float(np.mean(samples))),
                             f"sigma {number(float(np.std(samples, ddof=1)), 3)}",
                             number(margin(row, reading.value), 3), self.source(row, self.lna)])
        lines += table(["Row", "Corner", "Samples", "Least", "Greatest", "Mean", "Spread", "Margin", "Source"],
                       body)

        spread = []
        for corner in self.corner_names:
            samples = sample_figures(self.lna, "startup", corner)
            if not samples:
                continue
            currents = [figures["core_current_ma"] for figures in samples if "core_current_ma" in figures]
            if len(currents) != len(samples) or len(currents) < 2:
                raise MeasurementError(f"startup samples at {corner} do not all print core_current_ma")
            spread.append([corner, f"{len(currents)}", number(min(currents)), number(max(currents)),
                           number(100 * float(np.std(currents, ddof=1) / np.mean(currents)), 3),
                           self.bench_source("startup", self.lna)])
        if spread:
            lines += intro("The table below gives the core current over the startup bench's samples, read from "
                           "the sample folders of the lna run.")
            lines += table(["Corner", "Samples", "Least (mA)", "Greatest (mA)", "Sigma over mean (%)", "Source"],
                           spread)
        return lines

    def startup(self):
        lines = self.section("Start-up and enable")
        lines += intro(
            "The startup bench ramps vdd from 0 in 100 ns with en following it, reads the bias and core "
            "currents 2 us later, then takes en low for 5 us and high again. A second run ramps vdd in 1 ms "
            "with en tied to vdd. The loop bench steps vdd by 30 mV in 4 ns and reads the core current's "
            "response through the gate-bias loop. The rows of both benches are in section "
            f"{self.places['Electrical characteristics']}.")
        figures = self.figure_table(self.lna, STARTUP_FIGURES)
        if figures:
            lines += intro("The table below gives the times and currents that the benches print with no limit, "
                           "from the run folders of the lna run.")
            lines += figures
        return lines

    def noise_budget(self):
        lines = self.section("Noise budget")
        path = self.root / BUDGET
        if not path.is_file():
            self.missing_records.append("The noise budget was not run (make budget).")
            lines += intro(f"The noise budget was {NOT_RUN}. ``make budget`` writes it.")
        else:
            note, budgets = budget.read_data(path)
            self.check_budget(budgets)
            source = budget.read_note(note)[-1]
            lines += intro(
                "The noise factor F is split into the share of F - 1 that each device group adds at 2.44 GHz, "
                "with the source at 290 K. The table below gives the budget of the budget record, whose NF "
                "equals that of the lna run at every corner.")
            lines += budget.budget_table(budgets, source) + [""]
            lines += intro(
                f"M1's gate resistance is not in the extraction. It is estimated at "
                f"{budget.GATE_RESISTANCE_OHM:g} ohm in design note 14, with a share of "
                f"{budget.GATE_RESISTANCE_SHARE:g} at tt from a scratch run. The budget carries it to the other "
                "corners in proportion to the absolute temperature, and the table below gives that estimate, "
                "which no bench holds.")
            lines += budget.estimate_table(budgets) + [""]

        curves = noise_curves(self.lna, self.corner_names)
        name = self.output(PICTURES["nf"], plot_nf(curves))
        low = max(float(frequency[0]) for frequency, _ in curves.values())
        high = min(float(frequency[-1]) for frequency, _ in curves.values())
        lines += intro(f"The figure below gives NF over {low / 1e9:.2f} to {high / 1e9:.2f} GHz at the four "
                       f"corners, from the noise runs of the lna run ({self.lna.core}). The band of 2.40 to "
                       "2.48 GHz is shaded between dashed lines.")
        lines += [f".. image:: {name}", ""]
        return lines

    def check_budget(self, budgets):
        values = self.lna.values.get("nf", {})
        for entry in budgets:
            if entry.corner not in values:
                raise MeasurementError(f"{BUDGET} has corner {entry.corner}, which the lna run lacks")
            if abs(values[entry.corner].value - entry.nf_max_db) > 1e-4:
                raise MeasurementError(
                    f"{BUDGET} gives NF {entry.nf_max_db:g} dB at {entry.corner}, the lna run "
                    f"{values[entry.corner].value:g} dB; run make budget again")
        lacking = [corner for corner in self.corner_names if corner not in {entry.corner for entry in budgets}]
        if lacking:
            raise MeasurementError(f"{BUDGET} lacks {', '.join(lacking)}")

    def linearity(self):
        lines = self.section("Linearity")
        lines += intro(f"The compression row of section {self.places['Electrical characteristics']} gives the "
                       "gain at a -22 dBm tone against S21 at every corner.")

        note, sweeps = read_linearity(self.root / LINEARITY)
        lines += self.subsection("Gain against input level")
        if not sweeps:
            # Removed, so that the curve of an earlier record is not left in doc/.
            self.removed.append(PICTURES["gain"])
            self.missing_records.append("The gain sweep and the input P1dB were not run (make iip3).")
            lines += intro(f"The gain sweep and the input 1 dB compression point were {NOT_RUN}. "
                           "``make iip3`` writes the sweep.")
        else:
            lacking = [corner for corner in GAIN_CURVE_CORNERS if corner not in sweeps]
            if lacking:
                raise MeasurementError(f"{LINEARITY} holds no sweep at {', '.join(lacking)}; run make iip3 again")
            source = note_source(note, LINEARITY)
            rows = []
            for corner, sweep in sweeps.items():
                levels = sorted([*sweep.levels, *sweep.failed])
                if sweep.failed:
                    reached = f"not read, {len(sweep.failed)} failed"
                else:
                    point = compression_point(sweep.levels, sweep.gains)
                    reached = number(point) if point is not None else f"above {number(levels[-1])}"
                rows.append([corner, f"{number(levels[0])} to {number(levels[-1])}",
                             number(float(sweep.gains[0])) if sweep.gains.size else "failed", reached, source])
            commit, _ = record_origin(note, LINEARITY)
            lines += intro(f"The linearity record in {LINEARITY} ({note}) holds the gain against the available "
                           f"input power.{self.before_gain_step(commit)} The table below gives the input 1 dB "
                           "compression point, where the gain first lies 1 dB under its value at the lowest level, "
                           "interpolated between levels. It is not read at a corner where a level failed.")
            lines += table(["Corner", "Levels (dBm)", "Gain at the lowest level (dB)", "Input P1dB (dBm)",
                            "Source"], rows)
            shown = {corner: sweeps[corner] for corner in GAIN_CURVE_CORNERS}
            name = self.output(PICTURES["gain"], plot_gain(shown))
            lines += intro(f"The figure below gives the gain against the input level at "
                           f"{corners.listing(GAIN_CURVE_CORNERS)} from the same record, with a circle at the "
                           "input P1dB. At the strong levels of the high-gain curve MT is stressed beyond the "
                           f"kit's maximum (section {self.places['Operating conditions']}).")
            lines += [f".. image:: {name}", ""]

        lines += self.subsection("IIP3")
        found = read_iip3(self.root / IIP3)
        if found is None:
            self.missing_records.append("The two-tone IIP3 on the transistors was not run (make iip3).")
            lines += intro(f"The two-tone IIP3 on the transistors was {NOT_RUN}. ``make iip3`` records it.")
        else:
            header, rows = found
            check_record_table(header, rows, IIP3, "model")
            commit, _ = record_origin((self.root / IIP3).read_text(), IIP3)
            lines += intro(f"The table below repeats the IIP3 table of the two-tone record in {IIP3}, where its "
                           f"runs and the source of each figure are given.{self.before_gain_step(commit)} "
                           "The model's IIP3 stands beside the transistors' at each corner.")
            lines += table(header, rows)

        lines += self.subsection("Second harmonic")
        figures = {corner: folder_figures(self.lna.folder / "spec" / "tone" / corner) for corner in self.corner_names}
        record = (self.root / IIP3).read_text() if (self.root / IIP3).is_file() else None
        if all(figures[corner] and "hd2_dbc" in figures[corner] for corner in self.corner_names) \
                and "tone.hd2_dbc" not in self.row_figures(self.lna):
            lines += intro("The table below gives the output's second harmonic against its fundamental at a "
                           "-22 dBm tone, from the tone runs of the lna run.")
            lines += table(["Figure", *self.corner_names, "Source"],
                           [["second harmonic (dBc)", *(number(figures[corner]["hd2_dbc"]) for corner in
                                                        self.corner_names), self.bench_source("tone", self.lna)]])
        elif record is not None:
            found = find_table(record, "hd2")
            if found is None:
                raise MeasurementError(f"{IIP3} holds no table with a corner and an HD2 column")
            header, rows = found
            check_record_table(header, rows, IIP3)
            lines += intro("The table below repeats the second harmonic at a -22 dBm tone from "
                           f"{IIP3}, where its runs and the source of each figure are given.")
            lines += table(header, rows)
        else:
            self.missing_records.append("The second harmonic was not run (make iip3).")
            lines += intro(f"The second harmonic was {NOT_RUN}, because the tone runs of the lna run print "
                           f"no hd2_dbc and {IIP3} is absent.")
        return lines

    def integration(self):
        lines = self.section("Integration conditions")
        lines += intro(
            "The sign-off benches hold vdd and vss ideal, while the load coil returns its RF current through "
            "vdd and the source coil through vss. The package bench repeats the S-parameter run with vdd "
            "through a bond wire and only the core's own decoupling, with a ground-return inductance in "
            "series with the source coil (lret) and a pad capacitance at rf_in (cpad). Its rows, with a "
            "bond wire of 1 nH and 0.5 ohm and no return or pad, are in section "
            f"{self.places['Electrical characteristics']}.")
        path = self.root / INTEGRATION
        if not path.is_file():
            self.missing_records.append("The integration conditions were not run (make integration).")
            lines += intro(f"The integration record was {NOT_RUN}. ``make integration`` writes it.")
            return lines
        record = integration.read_data(path)
        lacking = [corner for corner in RECORD_CORNERS if corner not in record.corners]
        if lacking:
            raise MeasurementError(f"{INTEGRATION} lacks {', '.join(lacking)}; run make integration again")
        commit, _, date, source = integration.read_note(record.note)
        lines += intro(f"The integration record in {INTEGRATION} comes from ``make integration`` at commit "
                       f"{commit} on {date}, which runs ``signoff sim {integration.CONFIG} package`` with "
                       "``--at`` for each condition below. The table below gives the bench parameters of "
                       "each condition.")
        lines += integration.condition_table() + [""]
        lines += intro("S21 is read at 2.44 GHz, S11 and S22 are the greatest over 2.40 to 2.48 GHz, and K "
                       "and \\|delta\\| the least and greatest over 0.1 to 10 GHz. The table below gives them for "
                       "each condition and corner.")
        lines += integration.figure_table(record, source) + [""]
        text = integration.shift_text(record)
        if text:
            lines += intro(text)
        return lines

    def model(self):
        lines = self.section("Model")
        lines += intro("model/lna.va is a continuous-time Verilog-A two-port (rf_in, rf_out, vss) that OpenVAF "
                       "compiles. Its input loop holds the gate coil, the DC block, the stage's input capacitance "
                       "and the source coil with a bias feed to vss, its device current has a signed "
                       "third-order term in phase (g3) and in quadrature (q3) under two bounds of its own, one on "
                       "M1's current and one on the drain's swing, and its drain carries a parallel tank, a "
                       "reverse path and the output L-section. The bench model fits every linear parameter at "
                       "its own corner from block runs of the extracted core and the coil models, never from "
                       "S21, and model_tone fits the bounds to the transistors' gain at levels up to compression "
                       "and g3 and q3 to the products of a short two-tone on the transistors (design notes 32 "
                       "to 36).")
        lines += intro(f"The model's rows are in section {self.places['Electrical characteristics']}, and its "
                       "IIP3 is given beside the transistors' in the section Linearity.")
        used = self.row_figures(self.lna)
        rows = []
        for bench in MODEL_BENCHES:
            if bench not in self.config.benches:
                raise MeasurementError(f"{CONFIGS[LNA]} has no bench {bench}")
            found = bench_figures(self.lna, bench, self.corner_names)
            names = list(dict.fromkeys(name for corner in self.corner_names for name in found[corner]))
            for name in names:
                if f"{bench}.{name}" in used:
                    continue
                lacking = [corner for corner in self.corner_names if name not in found[corner]]
                if lacking:
                    raise MeasurementError(f"{bench} prints {name} at some corners but not at {', '.join(lacking)}")
                rows.append([f"{bench}.{name}", *(number(found[corner][name]) for corner in self.corner_names),
                             "model" if not name.startswith("transistor") else self.lna.core])
        if rows:
            lines += intro("The table below gives every other figure that the model benches print, from their "
                           "runs in the lna run. A figure named transistor is the transistors' own, read by the "
                           "same bench for the fit.")
            lines += table(["Figure", *self.corner_names, "Source"], rows)
        return lines

    def layout(self):
        lines = self.section("Layout")
        figures = self.core.report.get("figures", {})
        if f"{CORE}.area_um2" not in figures:
            raise MeasurementError(f"the {CORE} run gives no {CORE}.area_um2")
        area = float(figures[f"{CORE}.area_um2"])
        drawing = read_drawing(self.root / GDS)
        if abs(drawing.width * drawing.height - area) > AREA_TOLERANCE_UM2:
            raise MeasurementError(f"{GDS} is {drawing.width:g} um by {drawing.height:g} um, which is not the "
                                   f"{area:g} um2 of the {CORE} run; draw it again with make gds")
        checks = self.core.report.get("checks", {})
        said = {"pass": "passed", "fail": "failed", "open": "stayed open", "n/a": "had nothing to judge"}
        status = {name: said.get(checks[name].get("status"), f"ended {checks[name].get('status')}")
                  if name in checks else "was not run" for name in ("drc", "lvs", "pex")}
        lines += intro(
            f"The core is drawn by layout/lna_core.py (``make gds``). It is {drawing.width:g} um by "
            f"{drawing.height:g} um, and its core area (lna_core.area_um2) is {area:.0f} um2, with no limit, from "
            f"the {CORE} run. In that run DRC {status['drc']}, LVS {status['lvs']} and the extraction "
            f"{status['pex']}.")
        notes = [note for name in ("drc", "lvs", "pex") for note in checks.get(name, {}).get("notes", [])]
        if notes:
            lines += ["signoff noted the following for these checks.", ""]
            for note in notes:
                lines += bullet(f"{note[0].upper()}{note[1:]}.")
            lines += [""]

        ports = subckt_ports(self.root / "circuit" / "lna_core.spice", CORE)
        lacking = [port for port in ports if port not in drawing.pins or port not in CORE_PINS]
        if lacking:
            raise MeasurementError(f"pins {', '.join(lacking)} of {CORE} have no label in {GDS} or no description")
        lines += intro("The table below gives the core's pins, each a TopMetal2 pad at an edge, at the label "
                       "of the drawn GDS with the lower-left corner at the origin.")
        lines += table(["Pin", "Edge", "x (um)", "y (um)", "Use"],
                       [[port, edge(drawing, *drawing.pins[port]), f"{drawing.pins[port][0]:.2f}",
                         f"{drawing.pins[port][1]:.2f}", CORE_PINS[port]] for port in ports])

        lna_names = {row["name"]: run for row, run in self.lna_rows}
        own = [(row, run) for row, run in self.core_rows if row["name"] not in self.core_locked
               and row["name"] not in lna_names]
        repeated = [row for row, _ in self.core_rows if row["name"] in lna_names]
        if own:
            definitions, values = self.rows_tables(own)
            lines += intro(f"The core's own sign-off, {CONFIGS[CORE]}, adds the rows below to the extraction. "
                           "The table below defines them.")
            lines += definitions
            lines += intro(f"The table below gives their values and margins, from the {CORE} run.")
            lines += values
        if repeated:
            differing = [row["name"] for row in repeated if self.core.spec_run
                         and self.readings(row, self.core) != self.readings(row, self.lna)]
            text = (f"{CONFIGS[CORE]} repeats the rows {corners.listing(row['name'] for row in repeated)} of "
                    "the amplifier on the extraction, so that a lost layout fails there.")
            if not self.core.spec_run:
                text += f" They were {NOT_RUN} in the {CORE} run."
            elif differing:
                text += (f" The {CORE} run gives {corners.listing(differing)} other values than the lna run, so "
                         "the two runs simulated different netlists.")
            else:
                text += f" The {CORE} run gives each of them exactly the values of the lna run."
            lines += intro(text)

        name = self.output(PICTURES["layout"], plot_layout(self.root / GDS, self.root))
        lines += intro(f"The figure below is a plot of {GDS}, drawn by {PLOT_SCRIPT}.")
        lines += [f".. image:: {name}", ""]
        return lines

    def not_covered(self):
        lines = self.section("Not covered")
        lines += intro("The list below gives what this release and this datasheet leave out.")
        items = [
            "This release holds no logic. The switched gain step of later work brings its own logic, with "
            "its own bench and checks.",
            f"M1's gate resistance is an estimate (section {self.places['Noise budget']}), because the "
            "extraction holds capacitance only and the transistor model has no gate resistance. Wire "
            "resistance is not extracted.",
            "The coils are equivalent-circuit models with no drawn layout and no electromagnetic "
            "simulation.",
            "The Verilog-A model stands for the enabled amplifier at one corner's bias. It has no supply or "
            "enable pin, no reverse transmission and no noise, and its elements are fitted at 2.44 GHz.",
            "Pads, ESD protection and the package are not part of the IP. Section "
            f"{self.places['Integration conditions']} gives the bond wire, ground return and pad capacitance "
            "that were simulated.",
        ]
        items += self.missing_records
        for item in items:
            lines += bullet(item)
        return lines

    # ------------------------------------------------------------ README

    def results(self):
        """The README's table of the locked rows, then the gain step's own rows, in Markdown."""
        header = ["Row", "Limit", *self.corner_names, "Netlist"]
        body = []
        for row, run in [*self.locked_rows(), *self.low_gain_rows()]:
            cells = self.row_cells(row, run)[0::2]
            body.append([escaped_markdown(row.get("about") or row["name"]), corners.limit_text(row), *cells,
                         self.source(row, run)])
        lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        lines += ["| " + " | ".join(cells) + " |" for cells in body]
        run = self.lna
        sources = f"commit {run.commit}" if run.commit else "a tree that matches no commit of the last 200"
        text = (f"The figures come from `signoff run {CONFIGS[LNA]}` (SIGNOFF {run.verdict}, {sources}, finished "
                f"{run.finished}), and a row of {CORE_LOCKED} alone from `signoff run {CONFIGS[CORE]}`. The "
                "locked rows come first, then the project's own rows of the step and of low gain. A mismatch "
                "row gives its worst sample.")
        return [*corners.paragraph(text), *lines]

    def readme(self, text):
        if text.count(RESULTS_BEGIN) != 1 or text.count(RESULTS_END) != 1:
            raise MeasurementError(f"{README} does not hold the results markers exactly once each")
        before, rest = text.split(RESULTS_BEGIN)
        _, after = rest.split(RESULTS_END)
        return before + RESULTS_BEGIN + "\n" + "\n".join(self.results()) + "\n" + RESULTS_END + after

    # ------------------------------------------------------------ writing

    def build(self):
        lines = self.header()
        for part in (self.description, self.pins, self.conditions, self.electrical, self.mismatch, self.startup,
                     self.noise_budget, self.linearity, self.integration, self.model, self.layout,
                     self.not_covered):
            lines += part()
        self.output(PAGE, "\n".join(lines).rstrip() + "\n")
        self.output(README, self.readme((self.root / README).read_text()))
        return self.outputs

    def write(self):
        """Every page, curve and file is built first, so that a failure leaves the old ones in place."""
        self.build()
        for path in self.removed:
            (self.root / path).unlink(missing_ok=True)
        for path, data in self.outputs.items():
            target = self.root / path
            target.parent.mkdir(parents=True, exist_ok=True)
            if isinstance(data, bytes):
                target.write_bytes(data)
            else:
                target.write_text(data)
            print(f"wrote {path}")


# ---------------------------------------------------------------- command line

def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m nookcoil.datasheet",
                            description=f"writes {PAGE} and its curves from the runs in {RUNS}").parse_args(argv)
    try:
        Datasheet().write()
    except MeasurementError as error:
        print(f"nookcoil.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
