# ----------------------------------------------------------------------------
# budget.py  noise budget by device group at every corner
# ----------------------------------------------------------------------------

import argparse
import csv
import io
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from nookcoil import corners
from nookcoil.errors import MeasurementError

ROOT = corners.ROOT
CONFIG = "signoff/lna.toml"
BENCH = "noise"
PAGE = "doc/budget.rst"
DATA = "doc/budget.csv"
PARALLEL_RUNS = 2

GROUPS = {
    "gate_coil":    "gate coil",
    "source_coil":  "source coil",
    "load_coil":    "load coil",
    "m1":           "input device M1",
    "m2":           "cascode M2",
    "iso_resistor": "isolation resistor",
    "input_shunt":  "low-gain input shunt and switches",
    "wiring":       "wire and via resistance (extraction with resistance only)",
    "other":        "other (bias, DC block, tank and match)",
}
FIGURES = ("nf_max_db", "nf_db", "noise_factor")
COLUMNS = ("corner", "temperature_c", *FIGURES, *GROUPS, "gate_resistance")

# M1 gate resistance, design note 14
GATE_RESISTANCE_OHM = 3.4
GATE_RESISTANCE_SHARE = 0.076
GATE_RESISTANCE_KELVIN = 300.15
GATE_RESISTANCE_OTHERS = 0.010
KELVIN = 273.15

# post.log prints six significant digits
SUM_TOLERANCE = 1e-4
DB_TOLERANCE = 5e-4

EXTRACTED_TITLE = "extracted by magic"


# ---------------------------------------------------------------- one corner

@dataclass
class CornerBudget:
    corner: str
    temperature_c: float
    nf_max_db: float
    nf_db: float
    noise_factor: float
    shares: dict

    @property
    def excess(self):
        return sum(self.shares.values())

    @property
    def gate_resistance(self):
        return gate_resistance_share(self.temperature_c)

    def with_estimate_db(self):
        return 10 * math.log10(self.noise_factor + self.gate_resistance)


def gate_resistance_share(temperature_c):
    """F - 1 share of M1's gate resistance, carried from tt by absolute temperature."""
    kelvin = temperature_c + KELVIN
    if not kelvin > 0:
        raise MeasurementError(f"temperature {temperature_c} C is at or below absolute zero")
    return GATE_RESISTANCE_SHARE * kelvin / GATE_RESISTANCE_KELVIN


def check(budget, label):
    """The shares must add up to F - 1 and NF must be 10 log10 F."""
    values = [budget.nf_max_db, budget.nf_db, budget.noise_factor, *budget.shares.values()]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{label}: the budget holds NaN or infinity")
    negative = [group for group, share in budget.shares.items() if share < 0]
    if negative:
        raise MeasurementError(f"{label}: negative share for {', '.join(negative)}")
    if budget.noise_factor < 1:
        raise MeasurementError(f"{label}: noise factor {budget.noise_factor:g} is under 1")
    if abs(budget.excess - (budget.noise_factor - 1)) > SUM_TOLERANCE * budget.noise_factor:
        raise MeasurementError(f"{label}: shares sum to {budget.excess:.6g}, "
                               f"not F - 1 = {budget.noise_factor - 1:.6g}")
    if abs(budget.nf_db - 10 * math.log10(budget.noise_factor)) > DB_TOLERANCE:
        raise MeasurementError(f"{label}: nf_db {budget.nf_db:g} is not 10 log10 of "
                               f"noise factor {budget.noise_factor:g}")
    if budget.nf_max_db < budget.nf_db - DB_TOLERANCE:
        raise MeasurementError(f"{label}: nf_max_db {budget.nf_max_db:g} is under nf_db {budget.nf_db:g}")


def read_corner(folder, corner, temperature_c):
    """The budget of one noise run folder, from the figures in its post.log."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise MeasurementError(f"{log} missing")
    figures = corners.parse_figures(log.read_text(errors="replace"), log)

    missing = [name for name in (*FIGURES, "nf_share_sum") if name not in figures]
    missing += [f"nf_share_{group}" for group in GROUPS if f"nf_share_{group}" not in figures]
    if missing:
        raise MeasurementError(f"{log} lacks {', '.join(missing)}")
    unknown = [name for name in figures if name.startswith("nf_share_")
               and name != "nf_share_sum" and name[len("nf_share_"):] not in GROUPS]
    if unknown:
        raise MeasurementError(f"{log} prints {', '.join(unknown)}, which no group of the budget holds")

    budget = CornerBudget(corner, temperature_c, figures["nf_max_db"], figures["nf_db"],
                          figures["noise_factor"],
                          {group: figures[f"nf_share_{group}"] for group in GROUPS})
    check(budget, log)
    if abs(figures["nf_share_sum"] - budget.excess) > SUM_TOLERANCE * budget.noise_factor:
        raise MeasurementError(f"{log}: nf_share_sum {figures['nf_share_sum']:g} is not the sum "
                               f"of the shares, {budget.excess:.6g}")
    return budget


def read_runs(spec_folder, corner_list):
    """CornerBudget of each corner, from SPEC/noise/CORNER of a signoff run."""
    return [read_corner(Path(spec_folder) / BENCH / corner["name"], corner["name"], corner["temp"])
            for corner in corner_list]


def netlist_source(run_folder):
    """'extracted' when the run simulated Magic's extraction of lna_core, else 'schematic'."""
    netlist = Path(run_folder) / "netlists" / "lna_core.spice"
    if not netlist.is_file():
        raise MeasurementError(f"{netlist} missing, so the core's netlist of the run is unknown")
    lines = netlist.read_text(errors="replace").splitlines()
    title = lines[0].lower() if lines else ""
    return "extracted" if EXTRACTED_TITLE in title else "schematic"


# ---------------------------------------------------------------- data file

def write_data(budgets, note):
    text = io.StringIO()
    text.write(f"# {note}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for budget in budgets:
        writer.writerow([budget.corner, f"{budget.temperature_c:g}",
                         *(f"{getattr(budget, name):.6g}" for name in FIGURES),
                         *(f"{budget.shares[group]:.6g}" for group in GROUPS),
                         f"{budget.gate_resistance:.6g}"])
    return text.getvalue()


def read_data(path):
    """(note, [CornerBudget]) from the data file that make budget writes."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise MeasurementError(f"{path} does not start with its comment line")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise MeasurementError(f"{path} columns are not {','.join(COLUMNS)}")

    budgets = []
    for number, row in enumerate(rows[1:], 3):
        if len(row) != len(COLUMNS):
            raise MeasurementError(f"{path} line {number} has {len(row)} fields, not {len(COLUMNS)}")
        try:
            values = [float(field) for field in row[1:]]
        except ValueError:
            raise MeasurementError(f"{path} line {number} holds a field that is no number") from None
        fields = dict(zip(COLUMNS[1:], values))
        budget = CornerBudget(row[0], fields["temperature_c"], fields["nf_max_db"], fields["nf_db"],
                              fields["noise_factor"], {group: fields[group] for group in GROUPS})
        check(budget, f"{path} line {number}")
        if abs(fields["gate_resistance"] - budget.gate_resistance) > 1e-5:
            raise MeasurementError(f"{path} line {number}: gate resistance share "
                                   f"{fields['gate_resistance']:g} is not {budget.gate_resistance:.6g}")
        budgets.append(budget)
    if not budgets:
        raise MeasurementError(f"{path} holds no corner")
    names = [budget.corner for budget in budgets]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path} lists a corner twice")
    return lines[0][2:], budgets


NOTE = re.compile(r"^generated by make budget \(python3 -m nookcoil\.budget\) from (?P<command>.+) at commit "
                  r"(?P<commit>[0-9a-f]+)(?P<changed> with uncommitted changes)? on (?P<date>\S+), "
                  r"(?P<source>extracted|schematic)$")


def note_text(command, origin, source):
    commit, changed, date = origin
    return (f"generated by make budget (python3 -m nookcoil.budget) from {command} at commit {commit}"
            f"{' with uncommitted changes' if changed else ''} on {date}, {source}")


def read_note(note):
    """(command, commit, changed, date, source) of the data file's comment line."""
    match = NOTE.match(note)
    if not match:
        raise MeasurementError(f"cannot read the run from the comment line {note!r}")
    return match["command"], match["commit"], bool(match["changed"]), match["date"], match["source"]


# ---------------------------------------------------------------- page

def budget_table(budgets, source):
    header = ["Share of F - 1", *(budget.corner for budget in budgets), "Source"]
    rows = [[label, *(f"{budget.shares[group]:.4f}" for budget in budgets), source]
            for group, label in GROUPS.items()]
    rows.append(["F - 1", *(f"{budget.excess:.4f}" for budget in budgets), source])
    rows.append(["NF at 2.44 GHz (dB)", *(f"{budget.nf_db:.3f}" for budget in budgets), source])
    rows.append(["NF, greatest over 2.40 to 2.48 GHz (dB)", *(f"{budget.nf_max_db:.3f}" for budget in budgets),
                 source])
    return corners.simple_table(header, rows)


def estimate_table(budgets):
    header = ["Estimate", *(budget.corner for budget in budgets)]
    rows = [
        ["temperature (C)", *(f"{budget.temperature_c:g}" for budget in budgets)],
        ["gate resistance share of F - 1", *(f"{budget.gate_resistance:.4f}" for budget in budgets)],
        ["F - 1 with the estimate", *(f"{budget.excess + budget.gate_resistance:.4f}" for budget in budgets)],
        ["NF at 2.44 GHz with the estimate (dB)", *(f"{budget.with_estimate_db():.3f}" for budget in budgets)],
    ]
    return corners.simple_table(header, rows)


def page(budgets, origin, command, source, path=PAGE):
    commit, changed, date = origin
    tree = (" The tree held uncommitted changes, so the figures may differ from that commit."
            if changed else "")
    names = [budget.corner for budget in budgets]
    title = "nookcoil-lna noise budget"
    lines = [
        ".. " + "-" * 76,
        f".. {Path(path).name}  noise budget by corner, generated by make budget",
        ".. " + "-" * 76,
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
    ]
    lines += corners.paragraph(
        "The noise factor F of the amplifier is split into the share of F - 1 that each device group adds "
        "at 2.44 GHz, with the source at 290 K. M1, M2 and the isolation resistor are found in the core by "
        "the nets on their terminals, and the coils by their instances. Every device that no group holds "
        "falls in other.")
    lines += corners.paragraph(
        f"This page is generated by ``make budget``, which runs ``{command}`` and then "
        f"``python3 -m nookcoil.budget`` (nookcoil/budget.py), and it comes from the run of commit "
        f"{commit} on {date}.{tree} The shares are read from the post.log of each run folder, where the "
        "noise bench prints them as nf_share figures. " + source_sentence(source))

    lines += corners.section(1, "Budget")
    lines += corners.paragraph(f"The table below gives the shares at {corners.listing(names)}, with F - 1, "
                               "NF at 2.44 GHz and the greatest NF over the band.")
    lines += budget_table(budgets, source) + [""]

    lines += corners.section(2, "Gate resistance of M1")
    lines += corners.paragraph(
        "The extraction holds capacitance only and the kit's transistor model has no gate resistance, so "
        f"M1's gate resistance is not in the budget above. Design note 14 estimates it at "
        f"{GATE_RESISTANCE_OHM:g} ohm from the drawn fingers, and its scratch run with that resistor in "
        f"series with the gate at tt gave it a share of {GATE_RESISTANCE_SHARE:g}.")
    lines += corners.paragraph(
        "The resistor lies in the series input loop with the source, so its share is close to Rg T / "
        "(Rs T0). The tt share is therefore carried to the other corners in proportion to the absolute "
        "temperature, with Rg held at its tt value. The change of the gate's sheet resistance with process "
        "and temperature is not carried. The same scratch run raised the other shares by "
        f"{GATE_RESISTANCE_OTHERS:.3f} in all, which is not carried either, so the NF with the estimate "
        "reads about 0.03 dB low at tt. The table below gives the estimate, which no bench holds.")
    lines += estimate_table(budgets) + [""]
    return lines


def source_sentence(source):
    if source == "extracted":
        return ("Every figure is marked extracted, because the runs simulate the Magic extraction of the drawn "
                "core (capacitance only) with the coil models.")
    return "Every figure is marked schematic, because the runs simulate the core's schematic."


# ---------------------------------------------------------------- command line

def command_line(config):
    names = ",".join(corner["name"] for corner in config.corners)
    return ["signoff", "sim", config.path, BENCH, "--corner", names, "--samples", "0",
            "-j", str(PARALLEL_RUNS)]


def simulate(command, root=ROOT):
    print(" ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("signoff is not on PATH") from None
    print(done.stdout, end="", flush=True)
    if done.stderr.strip():
        print(done.stderr, end="", file=sys.stderr, flush=True)
    # Exit code 1 is a missed row, so the figures are still read.
    if done.returncode not in (0, 1):
        raise MeasurementError(f"signoff sim ended with exit code {done.returncode}")


def make_budget(arguments):
    config = corners.read_config(arguments.config)
    command = command_line(config)
    origin = corners.provenance(generated=(arguments.page, arguments.data))
    simulate(command)

    run_folder = ROOT / "build" / "signoff" / f"{config.name}.sim.{BENCH}"
    source = netlist_source(run_folder)
    budgets = read_runs(run_folder / "spec", config.corners)
    text = " ".join(command)
    lines = page(budgets, origin, text, source, arguments.page)

    print("\n".join(budget_table(budgets, source) + [""] + estimate_table(budgets)))
    (ROOT / arguments.page).write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {arguments.page}")
    (ROOT / arguments.data).write_text(write_data(budgets, note_text(text, origin, source)))
    print(f"wrote {arguments.data}")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m nookcoil.budget",
                                  description="runs the noise bench at every corner and writes the budget")
    top.add_argument("--config", default=CONFIG)
    top.add_argument("--page", default=PAGE)
    top.add_argument("--data", default=DATA)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        make_budget(arguments)
    except MeasurementError as error:
        print(f"nookcoil.budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
