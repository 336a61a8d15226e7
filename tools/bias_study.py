# ----------------------------------------------------------------------------
# bias_study.py  design runs of the gate bias outside signoff
# ----------------------------------------------------------------------------
"""Design runs of the gate bias, outside signoff.

mismatch: the core with mismatch switched on in one device group at a time.
Every other device gets mm_ok=0, so the spread of each run set belongs to the
group alone. With --netlist the core is the extracted lna_core of a signoff run
(spec/BENCH/CORNER/cells.spice of its folder), whose fingers are grouped by the
nets they connect.

loop-gain: the return ratio of the replica loop of bias_gate, broken at the
gates of the M_B units by a series source in a private copy of the blocks.

Usage: python3 tools/bias_study.py mismatch [--samples 16] [--corner tt] [--netlist PATH] [GROUP ...]
       python3 tools/bias_study.py loop-gain [--corners tt ...]
"""

import argparse
import os
import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"
COILS = ["coil_stack", "coil_gate", "coil_source", "coil_load"]

# corner: process, res and cap library, vdd, temp
CORNERS = {
    "tt":      ("tt", "typ", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", "wcs", 1.08, -40),
    "ss_hot":  ("ss", "wcs", "wcs", 1.08, 85),
    "ff_cold": ("ff", "bcs", "bcs", 1.32, -40),
}

# schematic groups of (subcircuit, instance name prefix), lower case
# xm1 takes the units xm1a to xm1h, xm2 the cascodes xm2k and xm2ma to xm2mg
GROUPS = {
    "m1":        [("lna_input", "xm1")],
    "m2":        [("lna_input", "xm2"), ("lna_input", "xmd")],
    "mb":        [("bias_gate", "xmb")],
    "mc":        [("bias_gate", "xmc")],
    "ms":        [("bias_gate", "xms")],
    "mt":        [("bias_gate", "xmt")],
    "mk":        [("bias_gate", "xmk")],
    "mirror":    [("bias_ref", "xmp1"), ("bias_ref", "xmp2"), ("bias_ref", "xmp3")],
    "pair":      [("bias_ref", "xmn1"), ("bias_ref", "xmn2"), ("bias_ref", "xr1")],
}

# extracted groups of (model, gate net, drain or source net), first match wins
# A resistor's gate is "-", and "*" matches any net.
EXTRACTED = [
    ("m1",     "sg13_lv_nmos", "gate",       "*"),
    ("m2",     "sg13_lv_nmos", "*",          "xinput_mid"),
    ("mt",     "sg13_lv_nmos", "xbias_gb",   "xbias_gb"),
    ("mb",     "sg13_lv_nmos", "xbias_gb",   "xbias_x"),
    ("mc",     "sg13_lv_nmos", "vcas",       "xbias_x"),
    ("ms",     "sg13_lv_pmos", "xbias_x",    "*"),
    ("mk",     "sg13_lv_pmos", "xbias_filt", "*"),
    ("mirror", "sg13_lv_pmos", "xref_vp",    "*"),
    ("pair",   "sg13_lv_nmos", "xref_vn",    "xref_vn"),
    ("pair",   "sg13_lv_nmos", "xref_vn",    "xref_ns"),
    ("pair",   "rppd",         "-",          "xref_ns"),
]

COMBINED = {"m1_mb": ["m1", "mb"], "ms_mt": ["ms", "mt"], "reference": ["mirror", "pair"]}
ALL = "all"
REST = "rest"

DEVICE = re.compile(r"^(x\w+)\s.*\b(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\b", re.I)

MISMATCH_DECK = """* core current under mismatch, seed {seed}
.lib {models}/cornerMOSlv.lib mos_{process}_mismatch
.lib {models}/cornerRES.lib res_{res}_mismatch
.lib {models}/cornerCAP.lib cap_{cap}_mismatch
.option seed={seed} method=gear reltol=1e-4
.temp {temp}
.param vdd={vdd}
.include cells.spice

Vdd vdd 0 pwl(0 0 100n {vdd})
Ven en_drive 0 pwl(0 0 100n {vdd})
Ren en_drive en 1k
Rmain vdd main_on 1k
Rdump dump_on 0 1k
Rin rf_in 0 50
Rout rf_out 0 50
{core}
Xlg gate lg_in 0 coil_gate
Xls source sense 0 coil_source
Vsense sense 0 0
Xld drain vdd 0 coil_load

.control
set num_threads=1
save i(vdd) i(vsense)
tran {step} 10u 0 {max_step}
meas tran core_a avg i(vsense) from=8u to=10u
meas tran supply_a avg i(vdd) from=8u to=10u
let bias_a = -supply_a - core_a
print core_a bias_a
.endc
.end
"""

# Vloop sits between gb and the M_B gates, so T = -v(gb) / v(gbp)
LOOP_SOURCE = "Vloop gbp gb dc 0 ac 1"
LOOP_DECK = """* return ratio of the replica loop
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.option method=gear reltol=1e-4
.temp {temp}
.param vdd={vdd}
.include cells.spice

Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Rmain vdd main_on 1k
Rdump dump_on 0 1k
Rin rf_in 0 50
Rout rf_out 0 50
{core}
Xlg gate lg_in 0 coil_gate
Xls source 0 0 coil_source
Xld drain vdd 0 coil_load

.control
set num_threads=1
save v(xcore.xbias.gb) v(xcore.xbias.gbp)
op
ac dec 100 10k 20G
let ratio = -v(xcore.xbias.gb) / v(xcore.xbias.gbp)
wrdata loop.txt ratio
.endc
.end
"""

# The kit's MOS models now and then stop with 'timestep too small' at the end of
# the ramp, so a failed seed is run once more with a finer step.
STEPS = [("2n", "10n"), ("1n", "3n")]


def block_names(top):
    """The blocks that circuit/TOP.spice includes, deepest first, and TOP itself."""
    names = []
    for line in (CIRCUIT / f"{top}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            names += [name for name in block_names(Path(words[1]).stem) if name not in names]
    return names + [top]


def core_instance(text):
    """The Xcore line for the lna_core of text, its ports tied by name to the deck's nets."""
    ports = re.search(r"^\.subckt\s+lna_core\s+(.*)$", text, re.M | re.I)
    if not ports:
        raise RuntimeError("no .subckt lna_core in the cells")
    nets = ["0" if port.lower() == "vss" else port for port in ports[1].split()]
    return "Xcore " + " ".join(nets) + " lna_core"


def blocks(edit, added=None, names=None):
    """The blocks as one text, each device line passed through edit(subckt, name, line).

    added maps a subcircuit to a line placed at its top.
    """
    lines = []
    for block in names or block_names("lna"):
        subckt = None
        for line in (CIRCUIT / f"{block}.spice").read_text().splitlines():
            if line.lower().startswith(".include"):
                continue
            words = line.split()
            match = DEVICE.match(line)
            lines.append(edit(subckt, match[1].lower(), line) if match else line)
            if words and words[0].lower() == ".subckt":
                subckt = words[1].lower()
                if added and subckt in added:
                    lines.append(added[subckt])
    return "\n".join(lines) + "\n"


def schematic_group(subckt, name):
    for group, members in GROUPS.items():
        if any(subckt == block and name.startswith(prefix) for block, prefix in members):
            return group
    return REST


MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


def extracted_group(line):
    words = [word.lower() for word in line.split()]
    model = next(word for word in words if word in MODELS)
    nets = words[1:words.index(model)]
    if model == "cap_cmim":
        return REST
    if model == "rppd":
        gate, channel = "-", nets[:2]
    else:
        gate, channel = nets[1], [nets[0], nets[2]]
    for group, rule_model, rule_gate, rule_channel in EXTRACTED:
        if (model == rule_model and rule_gate in ("*", gate)
                and (rule_channel == "*" or rule_channel in channel)):
            return group
    return REST


def members(group):
    return set(COMBINED.get(group, [group]))


def mismatch_only(enabled):
    """A schematic edit that gives mm_ok=0 to every device outside the enabled group."""
    def edit(subckt, name, line):
        if enabled == ALL or schematic_group(subckt, name) in members(enabled):
            return line
        return line + " mm_ok=0"
    return edit


def extracted_core(netlist):
    """The lines of the lna_core subcircuit in netlist, from .subckt to .ends."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+lna_core\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise RuntimeError(f"{netlist} holds no lna_core subcircuit")
    return found[0].splitlines()


def extracted_cells(netlist, enabled):
    """The extracted lna_core with mm_ok=0 outside the enabled group, and the coils."""
    lines = []
    found = set()
    for line in extracted_core(netlist):
        if DEVICE.match(line):
            group = extracted_group(line)
            found.add(group)
            if enabled != ALL and group not in members(enabled):
                line += " mm_ok=0"
        lines.append(line)
    missing = {rule[0] for rule in EXTRACTED} - found
    if missing:
        raise RuntimeError(f"{netlist} has no device of {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n" + blocks(lambda subckt, name, line: line, names=COILS)


def loop_break(subckt, name, line):
    """Moves the M_B gates from gb to gbp."""
    if subckt == "bias_gate" and name.startswith("xmb"):
        words = line.split()
        if words[2].lower() != "gb":
            raise RuntimeError(f"{words[0]} has its gate on {words[2]}, not gb")
        words[2] = "gbp"
        return " ".join(words)
    return line


def run_folder(prefix, text):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    folder = Path(tempfile.mkdtemp(prefix=prefix))
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted(osdi.glob("*.osdi"))))
    (folder / "cells.spice").write_text(text)
    return folder


def ngspice(folder, deck, text):
    (folder / deck).write_text(text)
    return subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})


def corner_values(corner):
    process, res, cap, vdd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    return dict(models=models, process=process, res=res, cap=cap, vdd=vdd, temp=temp)


# ---------------------------------------------------------------- mismatch

def mismatch_run(folder, seed, corner):
    for step, max_step in STEPS:
        done = ngspice(folder, f"seed{seed}.sp", MISMATCH_DECK.format(
            seed=seed, step=step, max_step=max_step, core=core_instance(cells(folder)),
            **corner_values(corner)))
        values = dict(re.findall(r"^(core_a|bias_a)\s*=\s*(\S+)", done.stdout, re.M))
        if done.returncode == 0 and len(values) == 2 and "aborted" not in done.stdout:
            return float(values["core_a"]) * 1e3, float(values["bias_a"]) * 1e3
    raise RuntimeError(f"seed {seed} failed in {folder}:\n{done.stdout[-1500:]}{done.stderr[-500:]}")


def cells(folder):
    return (folder / "cells.spice").read_text()


def mismatch(arguments):
    known = [ALL, *GROUPS, REST, *COMBINED]
    unknown = set(arguments.groups) - set(known)
    if unknown:
        raise SystemExit(f"unknown groups: {', '.join(sorted(unknown))}")
    print(f"{'group':10} {'core mean':>10} {'sigma':>8} {'sigma %':>8} {'bias sigma %':>13}")
    for group in arguments.groups or known:
        if arguments.netlist:
            text = extracted_cells(arguments.netlist, group)
        else:
            text = blocks(mismatch_only(group))
        folder = run_folder(f"mm_{group}_", text)
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(lambda seed: mismatch_run(folder, seed, arguments.corner),
                                    range(1, arguments.samples + 1)))
        core = [result[0] for result in results]
        bias = [result[1] for result in results]
        mean = statistics.mean(core)
        sigma = statistics.stdev(core)
        bias_pct = statistics.stdev(bias) / statistics.mean(bias) * 100
        print(f"{group:10} {mean:10.4f} {sigma:8.4f} {sigma / mean * 100:8.2f} {bias_pct:13.2f}",
              flush=True)


# ---------------------------------------------------------------- loop gain

def loop_figures(frequency, ratio):
    """DC return ratio, unity-gain frequency and phase margin of a return ratio."""
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise RuntimeError(f"return ratio at {frequency[0]:.3g} Hz is {magnitude[0]:.3g}, under 1")
    if np.real(ratio[0]) <= 0:
        raise RuntimeError("return ratio is not positive at low frequency, so the loop is not negative")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise RuntimeError("return ratio never falls under 1")
    index = below[0]
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    unity = float(np.exp(np.log(frequency[index - 1])
                         + share * (np.log(frequency[index]) - np.log(frequency[index - 1]))))
    phase = np.unwrap(np.angle(ratio))
    phase_at = float(np.interp(np.log(unity), np.log(frequency), phase))
    return float(magnitude[0]), unity, 180 + np.degrees(phase_at)


def loop_gain(arguments):
    print(f"{'corner':8} {'T at 10 kHz':>12} {'unity (MHz)':>12} {'margin (deg)':>13}")
    for corner in arguments.corners:
        folder = run_folder(f"loop_{corner}_", blocks(loop_break, {"bias_gate": LOOP_SOURCE}))
        done = ngspice(folder, "loop.sp", LOOP_DECK.format(core=core_instance(cells(folder)),
                                                           **corner_values(corner)))
        if done.returncode != 0 or not (folder / "loop.txt").is_file():
            raise RuntimeError(f"loop run failed in {folder}:\n{done.stdout[-1500:]}")
        table = np.loadtxt(folder / "loop.txt")
        dc, unity, margin = loop_figures(table[:, 0], table[:, 1] + 1j * table[:, 2])
        print(f"{corner:8} {dc:12.1f} {unity / 1e6:12.1f} {margin:13.1f}", flush=True)


def main():
    top = argparse.ArgumentParser(prog="python3 tools/bias_study.py")
    commands = top.add_subparsers(dest="study", required=True)

    command = commands.add_parser("mismatch", help="core current spread by device group")
    command.add_argument("--samples", type=int, default=16)
    command.add_argument("--corner", default="tt", choices=CORNERS)
    command.add_argument("--jobs", type=int, default=2)
    command.add_argument("--netlist", help="extracted lna_core, in place of the schematic core")
    command.add_argument("groups", nargs="*",
                         help=f"{ALL}, {REST} or one of {', '.join([*GROUPS, *COMBINED])}")
    command.set_defaults(action=mismatch)

    command = commands.add_parser("loop-gain", help="return ratio of the replica loop")
    command.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    command.set_defaults(action=loop_gain)

    arguments = top.parse_args()
    arguments.action(arguments)


if __name__ == "__main__":
    sys.exit(main())
