# ----------------------------------------------------------------------------
# corners.py  every bench figure over corners, mismatch and crossings
# ----------------------------------------------------------------------------

import argparse
import datetime
import math
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from nookcoil.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

CORNERS_CONFIG = "signoff/lna.toml"
CROSSINGS_CONFIG = "crossings/lna_crossings.toml"
CORNERS_PAGE = "doc/corners.rst"
CROSSINGS_PAGE = "doc/crossings.rst"
GENERATED = (CORNERS_PAGE, CROSSINGS_PAGE)

# bias mismatch beside the rows' own samples
BIAS_BENCH = "startup"
BIAS_CORNERS = ("tt", "ss_cold")
BIAS_FIGURES = ("core_current_ma", "settle_error_pct")
BIAS_SAMPLES = 16
SHARE_FIGURES = ("startup.core_current_ma",)

CORES = 2
CORE = "lna_core"

FIGURE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
VERDICT_LINE = re.compile(r"row ([\w.+-]+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)")
NETLIST_LINE = re.compile(r"Not a sign-off\. (?:Schematic of (.*)|Configured netlists|Extracted netlists); runs in ")
STATUSES = ("met", "missed", "measured")
PASSIVES = ("res", "cap", "hbt")


# ---------------------------------------------------------------- configuration

@dataclass
class Config:
    path: str
    name: str
    benches: dict
    rows: list
    corners: list
    own_corners: list
    layouts: list = field(default_factory=list)


def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasurementError(f"configuration {path} missing") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"configuration {path} cannot be read: {error}") from None


def read_config(path, root=ROOT):
    """The configuration with every included file added in, as signoff adds them up."""
    merged = {"bench": [], "spec": [], "corner": [], "cell": []}
    library = {}

    def add(file, chain):
        if file in chain:
            raise MeasurementError(f"configuration {file} includes itself")
        data = _load(file)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            add((root / name).resolve(), chain + [file])
        for key, entries in merged.items():
            entries.extend(data.get(key, []))
        library.update(data.get("library", {}))
        return data

    top = add((root / path).resolve(), [])
    benches = {entry["name"]: entry for entry in merged["bench"]}
    if not benches:
        raise MeasurementError(f"configuration {path} has no [[bench]]")
    if not merged["corner"]:
        raise MeasurementError(f"configuration {path} has no [[corner]]")
    return Config(path=str(path), name=top.get("name", Path(path).stem), benches=benches,
                  rows=merged["spec"], corners=merged["corner"], own_corners=top.get("corner", []),
                  layouts=layout_cells(library, merged["cell"]))


def layout_cells(library, cells):
    """Cells whose extraction is simulated in place of their schematic, as kind models asks for it."""
    keys = ("layout", "extracted", "parasitics", "netlist")
    found = [name for name in library.get("cells", []) if any(key in library for key in keys)]
    found += [cell["name"] for cell in cells if any(key in cell for key in keys)]
    return list(dict.fromkeys(found))


def require_layout(config, cell=CORE):
    if cell not in config.layouts:
        raise MeasurementError(f"configuration {config.path} gives {cell} no layout key, so its schematic "
                               "would be simulated")


def row_bench(row):
    return row.get("figure", "").rpartition(".")[0]


def row_quantity(row):
    return row.get("figure", "").rpartition(".")[2].lower()


def typical_corner(config):
    for corner in config.corners:
        if corner.get("process") == "tt" and all(corner.get(part, "typ") == "typ" for part in PASSIVES):
            return corner["name"]
    raise MeasurementError(f"configuration {config.path} has no typical corner")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "no limit"


def stated_at(row):
    if row.get("samples"):
        return f"{', '.join(row.get('corners', ['tt']))}, {row['samples']} samples"
    return ", ".join(row["corners"]) if row.get("corners") else "every corner"


def passives_text(corner):
    kinds = {corner.get(part, "typ") for part in PASSIVES}
    if len(kinds) == 1:
        return kinds.pop()
    return ", ".join(f"{part} {corner.get(part, 'typ')}" for part in PASSIVES)


# ---------------------------------------------------------------- run folders

def parse_figures(text, source):
    """{name: value} of the 'name = number' lines, as the benches print them."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasurementError(f"{source} line {number}: cannot read a figure from {line.strip()!r}")
        if name in figures and figures[name] != value:
            raise MeasurementError(f"{source} prints {name} twice, as {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def read_folder(folder, has_post):
    """Figures of one run folder, from run.log (command.log for a command bench) and post.log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} missing")
    logs = [name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if len(logs) != 1:
        raise MeasurementError(f"{folder} holds {' and '.join(logs) or 'neither run.log nor command.log'}, "
                               "not one of them")
    logs += ["post.log"] * has_post
    figures = {}
    for name in logs:
        log = folder / name
        if not log.is_file():
            raise MeasurementError(f"{log} missing")
        for key, value in parse_figures(log.read_text(errors="replace"), log).items():
            if key in figures and figures[key] != value:
                raise MeasurementError(f"{folder} prints {key} as {figures[key]:g} and {value:g}")
            figures[key] = value
    if not figures:
        raise MeasurementError(f"{folder} holds no 'name = number' line")
    return figures


# ---------------------------------------------------------------- signoff sim output

def parse_summary(text, label):
    """{name: printed text} of a line such as 'sparams tt: s21_db=15.293, k_min=4.4009'."""
    more = re.search(r" and (\d+) more$", text)
    words = text[:more.start()] if more else text
    printed = {}
    for word in words.split(", "):
        match = re.fullmatch(r"(\w+)=(\S+(?:\(sigma \S+\))?)", word)
        if not match or match[2] == "none":
            raise MeasurementError(f"{label}: {text}")
        printed[match[1]] = match[2]
    return printed, int(more[1]) if more else 0


def summaries(stdout, bench):
    """{(corner, mismatch): text} of the bench's own lines, and {(corner, at): text} of its lines at an 'at'."""
    found, stated = {}, {}
    for line in stdout.splitlines():
        match = re.fullmatch(rf"{re.escape(bench)} (\S+?)((?: \w+=\S+?)*)( mismatch)?: (.*)", line.strip())
        if not match:
            continue
        if match[2]:
            if match[3]:
                raise MeasurementError(f"{bench}: mismatch figures at an 'at' cannot be tabulated yet: {line.strip()}")
            stated[(match[1], match[2].strip())] = match[4]
        else:
            found[(match[1], bool(match[3]))] = match[4]
    return found, stated


def at_folder(corner, at):
    """Run folder of a run at an 'at', such as tt_gain_low_1 for 'gain_low=1'."""
    return "_".join([corner] + [part.replace("=", "_") for part in at.split()])


def at_text(row):
    """The 'at' of a row as signoff sim prints it, such as 'gain_low=1 pin=-10'."""
    return " ".join(f"{key}={value:g}" if isinstance(value, (int, float)) else f"{key}={value}"
                    for key, value in row.get("at", {}).items())


def verdicts(stdout):
    return {match[1]: (match[2], match[3])
            for match in map(VERDICT_LINE.fullmatch, map(str.strip, stdout.splitlines())) if match}


def _compare(label, printed, hidden, figures, shown):
    """Names and values that signoff printed must be the ones read from the folders."""
    missing = sorted(set(printed) - set(figures))
    if missing:
        raise MeasurementError(f"{label}: {', '.join(missing)} printed by signoff sim but not found in the run folders")
    if len(printed) + hidden != len(figures):
        extra = sorted(set(figures) - set(printed))
        raise MeasurementError(f"{label}: the run folders hold {', '.join(extra)} beyond what signoff sim printed")
    for name, text in printed.items():
        if shown(name) != text:
            raise MeasurementError(f"{label}: signoff sim printed {name}={text}, the run folders give {shown(name)}")


# ---------------------------------------------------------------- one run

@dataclass
class Run:
    bench: str
    corner: str
    samples: int
    figures: dict
    sample_figures: list = field(default_factory=list)
    verdicts: dict = field(default_factory=dict)


def spread(values):
    if len(values) < 2:
        raise MeasurementError(f"a spread needs two or more samples, not {len(values)}")
    return {"least": min(values), "greatest": max(values),
            "mean": statistics.fmean(values), "sigma": statistics.stdev(values)}


def share(values):
    figures = spread(values)
    if figures["mean"] == 0:
        raise MeasurementError("sigma over mean of a figure whose mean is 0")
    return 100 * figures["sigma"] / abs(figures["mean"])


def check_extracted(label, stdout, layouts):
    """signoff sim must have simulated the extraction of every cell that has a layout key."""
    lines = [match for match in map(NETLIST_LINE.match, stdout.splitlines()) if match]
    if len(lines) != 1:
        raise MeasurementError(f"{label}: signoff sim printed {len(lines)} lines naming its netlists, not one")
    if lines[0][1] is None:
        return
    shown = lines[0][1]
    more = re.search(r" and \d+ more$", shown)
    names = set(shown[:more.start()].split(", ") if more else shown.split(", "))
    schematic = [cell for cell in layouts if cell in names]
    if schematic:
        raise MeasurementError(f"{label}: signoff sim ran the schematic of {', '.join(schematic)}, not its extraction")
    if more:
        raise MeasurementError(f"{label}: signoff sim shortened its list of schematic cells, so the extraction "
                               f"of {', '.join(layouts)} cannot be told from it")


def read_run(config, bench, corner, samples, stdout, returncode, spec_folder):
    """The figures of one signoff sim of one bench at one corner, checked against what it printed."""
    label = f"{bench} at {corner}"
    if returncode not in (0, 1):
        raise MeasurementError(f"{label}: signoff sim ended with exit code {returncode}")
    check_extracted(label, stdout, config.layouts)

    printed, stated_runs = summaries(stdout, bench)
    if (corner, False) not in printed:
        raise MeasurementError(f"{label}: signoff sim printed no figures")
    has_post = "post" in config.benches[bench]
    folder = Path(spec_folder) / bench
    figures = read_folder(folder / corner, has_post)
    _compare(label, *parse_summary(printed[(corner, False)], label), figures,
             lambda name: f"{figures[name]:.5g}")
    run = Run(bench, corner, samples, figures)

    if samples:
        if (corner, True) not in printed:
            raise MeasurementError(f"{label}: signoff sim printed no mismatch figures")
        run.sample_figures = [read_folder(folder / f"{corner}_sample_{index}", has_post)
                              for index in range(1, samples + 1)]
        for index, one in enumerate(run.sample_figures, 1):
            if set(one) != set(figures):
                raise MeasurementError(f"{label}: sample {index} prints {', '.join(sorted(set(one) ^ set(figures)))} "
                                       f"unlike the run without mismatch")

        def shown(name):
            values = [one[name] for one in run.sample_figures]
            if len(set(values)) == 1:
                return f"{values[0]:.5g}"
            return f"{min(values):.5g}..{max(values):.5g}(sigma {statistics.stdev(values):.3g})"

        _compare(f"{label} mismatch", *parse_summary(printed[(corner, True)], f"{label} mismatch"), figures, shown)

    said = verdicts(stdout)
    expected = [row for row in config.rows if row_bench(row) == bench and not (row.get("samples") and samples == 0)]
    for row in expected:
        if row["name"] not in said:
            raise MeasurementError(f"{label}: signoff sim gave no verdict for row {row['name']}")
        status, text = said[row["name"]]
        if status not in STATUSES:
            raise MeasurementError(f"{label}: row {row['name']} {status}: {text}")
        run.verdicts[row["name"]] = said[row["name"]]
    binding = [row for row in expected if not row.get("stretch")]
    if returncode and not any(run.verdicts[row["name"]][0] == "missed" for row in binding):
        raise MeasurementError(f"{label}: signoff sim failed, and no row was missed")

    lacking = {at_text(row) for row in expected if row.get("at")} - {at for (_, at) in stated_runs}
    if lacking:
        raise MeasurementError(f"{label}: signoff sim printed no figures at {', '.join(sorted(lacking))}")
    runs = [run]
    for (_, at), text in stated_runs.items():
        figures = read_folder(folder / at_folder(corner, at), has_post)
        _compare(f"{label} {at}", *parse_summary(text, f"{label} {at}"), figures,
                 lambda name: f"{figures[name]:.5g}")
        runs.append(Run(f"{bench} {at}", corner, 0, figures))
    return runs


def simulate(config, bench, corner, samples, cores, root=ROOT):
    """One bench at one corner, in a run folder of its own so that runs may go side by side."""
    out = root / "build" / "records" / config.name / f"{bench}.{corner}"
    command = ["signoff", "sim", config.path, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", str(out)]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("signoff is not on PATH") from None
    print(" ".join(command) + "\n" + done.stdout, end="", flush=True)
    if done.stderr.strip():
        print(done.stderr, end="", file=sys.stderr, flush=True)
    return read_run(config, bench, corner, samples, done.stdout, done.returncode, out / "spec")


def simulate_all(config, plan, runs, cores):
    """Every (bench, corner, samples) of the plan, runs at a time, in the plan's order."""
    with ThreadPoolExecutor(max_workers=runs) as pool:
        done = list(pool.map(lambda job: simulate(config, *job, cores), plan))
    return [run for found in done for run in found]


# ---------------------------------------------------------------- plans

def mismatch_plan(config):
    """{(bench, corner): samples} of the mismatch runs."""
    plan = {}
    typical = typical_corner(config)
    for row in config.rows:
        if row.get("samples") and row_bench(row) in config.benches:
            for corner in row.get("corners", [typical]):
                key = (row_bench(row), corner)
                plan[key] = max(plan.get(key, 0), row["samples"])
    if BIAS_BENCH not in config.benches:
        raise MeasurementError(f"configuration {config.path} has no bench {BIAS_BENCH}")
    for corner in BIAS_CORNERS:
        plan[(BIAS_BENCH, corner)] = max(plan.get((BIAS_BENCH, corner), 0), BIAS_SAMPLES)
    names = [corner["name"] for corner in config.corners]
    unknown = sorted({corner for _, corner in plan} - set(names))
    if unknown:
        raise MeasurementError(f"configuration {config.path} has no corner {', '.join(unknown)}")
    return plan


def spread_figures(config):
    """BENCH.NAME of every figure whose mismatch spread is tabulated."""
    chosen = [row["figure"].lower() for row in config.rows if row.get("samples") and row_bench(row) in config.benches]
    chosen += [f"{BIAS_BENCH}.{name}" for name in BIAS_FIGURES]
    return list(dict.fromkeys(chosen))


# ---------------------------------------------------------------- tables

def number(value, digits=5):
    return f"{value:.{digits}g}"


def simple_table(header, rows):
    """A reStructuredText simple table, text columns left and numbers right."""
    widths = [max(len(str(line[column])) for line in [header, *rows]) for column in range(len(header))]
    numeric = [column > 0 and all(_is_number(line[column]) or not line[column] for line in rows)
               for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).rjust(width) if right else str(cell).ljust(width)
                         for cell, width, right in zip(cells, widths, numeric)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def figure_rows(runs, corners):
    """(BENCH.NAME, {corner: value}) for every figure, in the benches' order."""
    order = {}
    for run in runs:
        values = order.setdefault(run.bench, {})
        for name, value in run.figures.items():
            values.setdefault(name, {})[run.corner] = value
    rows = []
    for bench, names in order.items():
        for name, values in names.items():
            lacking = [corner for corner in corners if corner not in values]
            if lacking:
                raise MeasurementError(f"{bench}.{name} was not printed at {', '.join(lacking)}")
            rows.append((f"{bench}.{name}", values))
    return rows


def corner_table(config, corners):
    header = ["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"]
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}", passives_text(corner)]
            for corner in corners]
    return simple_table(header, rows)


# ---------------------------------------------------------------- provenance

def _git(*arguments, root=ROOT):
    try:
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("git is not on PATH") from None
    if done.returncode:
        raise MeasurementError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def provenance(root=ROOT, generated=GENERATED):
    """(commit, changed, date) of the tree that the runs start from."""
    commit = _git("rev-parse", "--short", "HEAD", root=root).strip()
    # The pages themselves are outputs, so a stale copy of one does not count as a change.
    changed = _git("status", "--porcelain", "--", ".", *(f":(exclude){page}" for page in generated),
                   root=root).strip()
    return commit, bool(changed), datetime.date.today().isoformat()


def header(page, about, target, kind, origin, config):
    commit, changed, date = origin
    tree = (" The tree held uncommitted changes, so the figures may differ from that commit."
            if changed else "")
    title = f"nookcoil-lna {about}"
    return [
        ".. " + "-" * 76,
        f".. {Path(page).name}  {about}, generated by make {target}",
        ".. " + "-" * 76,
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
    ] + paragraph(f"This page is generated by ``make {target}``, which runs ``python3 -m nookcoil.corners "
                  f"{kind}`` (nookcoil/corners.py). It comes from the run of commit {commit} on {date}.{tree} "
                  f"Every figure is from the extracted core (Magic, capacitance only) with the coil models, "
                  f"because {config.path} gives {', '.join(config.layouts)} a layout key and no bench was run "
                  "with ``--schematic``.")


def section(index, title):
    heading = f"{index} {title}"
    return [heading, "=" * len(heading), ""]


def listing(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " * (len(items) > 1) + items[-1]


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 88:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


# ---------------------------------------------------------------- corners

def corners_page(config, runs, origin, samples_text, page=CORNERS_PAGE):
    corners = [corner["name"] for corner in config.corners]
    table = corners_table(config, runs)
    lines = header(page, "figures by corner", "corners", "corners", origin, config)
    lines += paragraph("The amplifier is simulated on transistors at the corners of the specification. "
                       f"Each bench of {config.path} is run on its own at each corner with ``signoff sim "
                       f"{config.path} BENCH --corner CORNER --samples N --out build/records/{config.name}/"
                       "BENCH.CORNER``, several side by side, and every figure is read from those run folders.")
    lines += section(1, "Corners")
    lines += ["The corners are set by the locked limits of the specification.", ""]
    lines += corner_table(config, config.corners) + [""]
    lines += section(2, "Figures")
    lines += paragraph(f"The table below gives every figure that a bench prints, at {listing(corners)}. "
                       f"{samples_text} The least, greatest, mean and sigma over the samples stand under "
                       "the figure they belong to, in the column of the corner where the samples were run.")
    lines += table + [""]
    lines += section(3, "Rows missed")
    lines += missed_text(config, runs)
    return lines, table


def corners_table(config, runs):
    corners = [corner["name"] for corner in config.corners]
    chosen = spread_figures(config)
    sampled = {}
    for run in runs:
        if run.sample_figures:
            sampled.setdefault(run.bench, {})[run.corner] = run.sample_figures
    rows, shown = [], set()
    for figure, values in figure_rows(runs, corners):
        rows.append([figure, *(number(values[corner]) for corner in corners)])
        bench, _, name = figure.partition(".")
        if figure not in chosen:
            continue
        if bench not in sampled:
            raise MeasurementError(f"{figure} has no mismatch run")
        shown.add(figure)
        spreads = {corner: spread([one[name] for one in samples])
                       for corner, samples in sampled[bench].items()}
        count = {len(samples) for samples in sampled[bench].values()}
        count = count.pop() if len(count) == 1 else "N"
        for key in ("least", "greatest", "mean", "sigma"):
            rows.append([f"{figure}, {key} of {count}",
                         *(number(spreads[corner][key], 3 if key == "sigma" else 5) if corner in spreads else ""
                           for corner in corners)])
        if figure in SHARE_FIGURES:
            rows.append([f"{figure}, sigma/mean (%) of {count}",
                         *(number(share([one[name] for one in sampled[bench][corner]]), 3)
                           if corner in sampled[bench] else "" for corner in corners)])
    lacking = sorted(set(chosen) - shown)
    if lacking:
        raise MeasurementError(f"no figure {', '.join(lacking)} was printed")
    return simple_table(["Figure", *corners], rows)


def stated(row, corner):
    """Whether the row is stated at the corner."""
    return not row.get("corners") or corner in row["corners"]


def missed_text(config, runs):
    rows = {row["name"]: row for row in config.rows}
    missed = [(name, run.corner, text) for run in runs for name, (status, text) in run.verdicts.items()
              if status == "missed"]
    judged = [miss for miss in missed if stated(rows[miss[0]], miss[1])]
    outside = [miss for miss in missed if not stated(rows[miss[0]], miss[1])]
    lines = []
    if judged:
        lines += paragraph("signoff sim reported the rows below missed at corners where they are stated.")
        lines += simple_table(["Row", "Corner", "Stated at", "signoff sim"],
                              [[name, corner, stated_at(rows[name]), text] for name, corner, text in judged])
        lines += [""]
    else:
        lines += ["signoff sim reported no row missed at a corner where the row is stated.", ""]
    if outside:
        lines += paragraph("Each run gives every row the corner of the run, so rows stated at tt alone are "
                           "judged at the other corners too. Those readings, below, are outside the rows' "
                           "corners and are not misses of the specification.")
        lines += simple_table(["Row", "Corner", "Stated at", "signoff sim"],
                              [[name, corner, stated_at(rows[name]), text] for name, corner, text in outside])
        lines += [""]
    return lines


def make_corners(arguments):
    origin = provenance()
    config = read_config(arguments.config)
    require_layout(config)
    plan = mismatch_plan(config)
    jobs = [(bench, corner["name"], plan.get((bench, corner["name"]), 0))
            for bench in config.benches for corner in config.corners]
    runs = simulate_all(config, jobs, arguments.runs, arguments.cores)
    planned = listing(f"{bench} at {corner} ({count} samples)" for (bench, corner), count in plan.items())
    samples_text = (f"The mismatch runs are {planned}, each with fixed seeds. "
                    f"Their spread is tabulated for {listing(spread_figures(config))}.")
    lines, table = corners_page(config, runs, origin, samples_text, arguments.page)
    print("\n".join(table))
    write(arguments.page, lines)


# ---------------------------------------------------------------- crossings

def crossings_page(config, runs, origin, page=CROSSINGS_PAGE):
    crossings = [corner["name"] for corner in config.own_corners]
    supplies = [corner["vdd"] for corner in config.corners]
    temperatures = [corner["temp"] for corner in config.corners]
    figures = simple_table(["Figure", *crossings],
                           [[figure, *(number(values[corner]) for corner in crossings)]
                            for figure, values in figure_rows(runs, crossings)])
    rows, missed = verdict_table(config, runs, crossings)

    lines = header(page, "figures at the crossings", "crossings", "crossings", origin, config)
    lines += paragraph("The locked corners pair slow transistors with worst-case passives and fast transistors "
                       "with best-case passives. The crossings pair them the other way round, within the "
                       f"specification's range of {min(supplies):.2f} to {max(supplies):.2f} V and "
                       f"{min(temperatures):g} to {max(temperatures):g} C. {config.path} includes "
                       f"{listing(_includes(config))} and adds only the crossing corners, so it shares every "
                       "bench and row. It is kept out of signoff/, so CI does not run it. Each bench is run "
                       f"once at each crossing with ``signoff sim {config.path} BENCH --corner CORNER "
                       f"--samples 0 --out build/records/{config.name}/BENCH.CORNER``, several side by side.")
    lines += section(1, "Crossings")
    lines += ["The table below gives the crossing corners.", ""]
    lines += corner_table(config, config.own_corners) + [""]
    lines += section(2, "Figures")
    lines += ["The table below gives every figure that a bench prints, at each crossing.", ""]
    lines += figures + [""]
    lines += section(3, "Rows")
    lines += paragraph("The table below gives the status that signoff sim printed for each row at each crossing, "
                       "with the figure that the row judges. A row stated at tt alone is read at the "
                       "crossings but not judged there (read). Mismatch rows are not run at the crossings, "
                       "and a row whose bench is not built yet has no value.")
    lines += rows + [""]
    if missed:
        where = {}
        for name, corner in missed:
            where.setdefault(name, []).append(corner)
        lines += paragraph(" ".join(f"The row {name} is missed at {listing(places)}." for name, places in where.items()))
    else:
        lines += ["No row is missed at a crossing.", ""]
    return lines, figures, rows


def _includes(config):
    included = _load(ROOT / config.path).get("include", [])
    return [included] if isinstance(included, str) else included


def verdict_table(config, runs, crossings):
    found = {(run.corner, name): verdict for run in runs for name, verdict in run.verdicts.items()}
    values = {(run.corner, f"{run.bench}.{name}"): value for run in runs for name, value in run.figures.items()}
    table, missed = [], []
    for row in config.rows:
        cells = []
        for corner in crossings:
            if row.get("samples"):
                cells.append("not run")
            elif row_bench(row) not in config.benches:
                cells.append("no bench")
            else:
                figure = " ".join(filter(None, [row_bench(row), at_text(row)])) + f".{row_quantity(row)}"
                if (corner, row["name"]) not in found or (corner, figure) not in values:
                    raise MeasurementError(f"row {row['name']} has no verdict or no {figure} at {corner}")
                status, _ = found[(corner, row["name"])]
                value = values[(corner, figure)]
                if not stated(row, corner):
                    cells.append(f"read {number(value)}")
                    continue
                cells.append(f"{status} {number(value)}")
                if status == "missed":
                    missed.append((row["name"], corner))
        name = row["name"] + " (stretch)" * bool(row.get("stretch"))
        table.append([name, limit_text(row), stated_at(row), *cells])
    return simple_table(["Row", "Limit", "Stated at", *crossings], table), missed


def make_crossings(arguments):
    origin = provenance()
    config = read_config(arguments.config)
    require_layout(config)
    if not config.own_corners:
        raise MeasurementError(f"{arguments.config} adds no [[corner]] of its own")
    jobs = [(bench, corner["name"], 0) for bench in config.benches for corner in config.own_corners]
    runs = simulate_all(config, jobs, arguments.runs, arguments.cores)
    lines, figures, rows = crossings_page(config, runs, origin, arguments.page)
    print("\n".join(figures + [""] + rows))
    write(arguments.page, lines)


# ---------------------------------------------------------------- command line

def write(page, lines):
    path = ROOT / page
    path.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {page}")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m nookcoil.corners")
    commands = top.add_subparsers(dest="kind", required=True)

    command = commands.add_parser("corners", help="every bench at every corner, with mismatch")
    command.add_argument("--config", default=CORNERS_CONFIG)
    command.add_argument("--page", default=CORNERS_PAGE)
    command.set_defaults(action=make_corners)

    command = commands.add_parser("crossings", help="every bench at the crossing corners")
    command.add_argument("--config", default=CROSSINGS_CONFIG)
    command.add_argument("--page", default=CROSSINGS_PAGE)
    command.set_defaults(action=make_crossings)

    for command in commands.choices.values():
        command.add_argument("--cores", type=int, default=CORES, help="cores for each signoff sim")
        command.add_argument("--runs", type=int, default=1, help="signoff sim runs side by side")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.action(arguments)
    except MeasurementError as error:
        print(f"nookcoil.corners {arguments.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
