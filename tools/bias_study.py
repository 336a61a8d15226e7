# ----------------------------------------------------------------------------
# bias_study.py  design runs of the gate bias on the schematic
# ----------------------------------------------------------------------------
"""Design runs of the gate bias, outside signoff and on the schematic only.

mismatch: the core with mismatch switched on in one device group at a time.
Every other device gets mm_ok=0, so the spread of each run set belongs to the
group alone.

loop-gain: the return ratio of the replica loop of bias_gate, broken at the
gates of the M_B units by a series source in a private copy of the blocks.

Usage: python3 tools/bias_study.py mismatch [--samples 16] [--corner tt] [GROUP ...]
       python3 tools/bias_study.py loop-gain [--corner tt ...]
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
BLOCKS = ["lna_input", "bias_ref", "bias_gate", "lna_load", "lna_match",
          "coil_stack", "coil_gate", "coil_source", "coil_load", "lna_core", "lna"]

# corner: process, res and cap library, vdd, temp
CORNERS = {
    "tt":      ("tt", "typ", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", "wcs", 1.08, -40),
    "ss_hot":  ("ss", "wcs", "wcs", 1.08, 85),
    "ff_cold": ("ff", "bcs", "bcs", 1.32, -40),
}

# groups of (subcircuit, instance name prefix), lower case; xm1 takes the units xm1a to xm1h
GROUPS = {
    "m1":        [("lna_input", "xm1")],
    "m2":        [("lna_input", "xm2")],
    "mb":        [("bias_gate", "xmb")],
    "mc":        [("bias_gate", "xmc")],
    "ms_mt":     [("bias_gate", "xms"), ("bias_gate", "xmt")],
    "mk":        [("bias_gate", "xmk")],
    "mirror":    [("bias_ref", "xmp1"), ("bias_ref", "xmp2"), ("bias_ref", "xmp3")],
    "pair":      [("bias_ref", "xmn1"), ("bias_ref", "xmn2"), ("bias_ref", "xr1")],
    "m1_mb":     [("lna_input", "xm1"), ("bias_gate", "xmb")],
}
ALL = "all"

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
Rin rf_in 0 50
Rout rf_out 0 50
Xcore rf_in lg_in gate source drain rf_out en vdd 0 lna_core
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
Rin rf_in 0 50
Rout rf_out 0 50
Xcore rf_in lg_in gate source drain rf_out en vdd 0 lna_core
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


def blocks(edit, added=None):
    """The blocks as one text, each device line passed through edit(subckt, name, line).

    added maps a subcircuit to a line placed at its top.
    """
    lines = []
    for block in BLOCKS:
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


def mismatch_only(enabled):
    """An edit that gives mm_ok=0 to every device outside the enabled group."""
    def edit(subckt, name, line):
        if enabled == ALL or any(subckt == block and name.startswith(prefix)
                                 for block, prefix in enabled):
            return line
        return line + " mm_ok=0"
    return edit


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
            seed=seed, step=step, max_step=max_step, **corner_values(corner)))
        values = dict(re.findall(r"^(core_a|bias_a)\s*=\s*(\S+)", done.stdout, re.M))
        if done.returncode == 0 and len(values) == 2 and "aborted" not in done.stdout:
            return float(values["core_a"]) * 1e3, float(values["bias_a"]) * 1e3
    raise RuntimeError(f"seed {seed} failed in {folder}:\n{done.stdout[-1500:]}{done.stderr[-500:]}")


def mismatch(arguments):
    unknown = set(arguments.groups) - {ALL, *GROUPS}
    if unknown:
        raise SystemExit(f"unknown groups: {', '.join(sorted(unknown))}")
    print(f"{'group':10} {'core mean':>10} {'sigma':>8} {'sigma %':>8} {'bias sigma %':>13}")
    for group in arguments.groups or [ALL, *GROUPS]:
        folder = run_folder(f"mm_{group}_", blocks(mismatch_only(ALL if group == ALL else GROUPS[group])))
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
        done = ngspice(folder, "loop.sp", LOOP_DECK.format(**corner_values(corner)))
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
    command.add_argument("--jobs", type=int, default=4)
    command.add_argument("groups", nargs="*", help=f"{ALL} or one of {', '.join(GROUPS)}")
    command.set_defaults(action=mismatch)

    command = commands.add_parser("loop-gain", help="return ratio of the replica loop")
    command.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    command.set_defaults(action=loop_gain)

    arguments = top.parse_args()
    arguments.action(arguments)


if __name__ == "__main__":
    sys.exit(main())
