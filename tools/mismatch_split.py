# ----------------------------------------------------------------------------
# mismatch_split.py  core current spread by device group under mismatch
# ----------------------------------------------------------------------------
"""Runs the core at tt with mismatch switched on in one device group at a time.

Every other device gets mm_ok=0, so the spread of each run set belongs to the
group alone. Usage: python3 tools/mismatch_split.py [--samples 16] [--corner tt]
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

DECK = """* core current under mismatch, seed {seed}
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
tran 2n 10u 0 10n
meas tran core_a avg i(vsense) from=8u to=10u
meas tran supply_a avg i(vdd) from=8u to=10u
let bias_a = -supply_a - core_a
print core_a bias_a
.endc
.end
"""


def cells(enabled):
    """The blocks as one text, with mm_ok=0 on every device outside enabled."""
    lines = []
    for block in BLOCKS:
        subckt = None
        for line in (CIRCUIT / f"{block}.spice").read_text().splitlines():
            if line.lower().startswith(".include"):
                continue
            words = line.split()
            if words and words[0].lower() == ".subckt":
                subckt = words[1].lower()
            match = DEVICE.match(line)
            if match and enabled != ALL and not any(
                    subckt == block and match[1].lower().startswith(prefix)
                    for block, prefix in enabled):
                line += " mm_ok=0"
            lines.append(line)
    return "\n".join(lines) + "\n"


def run(folder, seed, corner):
    process, res, cap, vdd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    deck = folder / f"seed{seed}.sp"
    deck.write_text(DECK.format(seed=seed, models=models, process=process, res=res, cap=cap,
                                vdd=vdd, temp=temp))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    values = dict(re.findall(r"^(core_a|bias_a)\s*=\s*(\S+)", done.stdout, re.M))
    if done.returncode != 0 or len(values) != 2:
        raise RuntimeError(f"seed {seed} failed in {folder}:\n{done.stdout[-1500:]}{done.stderr[-500:]}")
    return float(values["core_a"]) * 1e3, float(values["bias_a"]) * 1e3


def main():
    top = argparse.ArgumentParser()
    top.add_argument("--samples", type=int, default=16)
    top.add_argument("--corner", default="tt", choices=CORNERS)
    top.add_argument("--jobs", type=int, default=4)
    top.add_argument("groups", nargs="*", default=[ALL, *GROUPS])
    arguments = top.parse_args()

    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = "\n".join(f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))) + "\n"
    print(f"{'group':10} {'core mean':>10} {'sigma':>8} {'sigma %':>8} {'bias sigma %':>13}")
    for group in arguments.groups:
        folder = Path(tempfile.mkdtemp(prefix=f"mm_{group}_"))
        (folder / ".spiceinit").write_text("set num_threads=1\n" + init)
        (folder / "cells.spice").write_text(cells(ALL if group == ALL else GROUPS[group]))
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(lambda seed: run(folder, seed, arguments.corner),
                                    range(1, arguments.samples + 1)))
        core = [result[0] for result in results]
        bias = [result[1] for result in results]
        mean = statistics.mean(core)
        sigma = statistics.stdev(core)
        bias_pct = statistics.stdev(bias) / statistics.mean(bias) * 100
        print(f"{group:10} {mean:10.4f} {sigma:8.4f} {sigma / mean * 100:8.2f} {bias_pct:13.2f}",
              flush=True)


if __name__ == "__main__":
    sys.exit(main())
