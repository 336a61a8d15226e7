# ----------------------------------------------------------------------------
# post.py  bench post scripts, figures printed as name = number
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from nookcoil import coil, linearity, loop, noise, sparams, startup, tone
from nookcoil.band import value_at
from nookcoil.errors import MeasurementError

TABLE_HZ = np.linspace(2.40e9, 2.48e9, 9)


def print_figures(values):
    lines = []
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    print("\n".join(lines))


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder (set SIGNOFF_DIR or pass --dir)")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} missing")
    return folder


# ---------------------------------------------------------------- benches

def post_sparams(arguments):
    folder = run_folder(arguments.dir)
    network = sparams.read_two_port(folder / "sp1.raw", folder / "sp2.raw", arguments.swapped)
    values = sparams.figures(network)
    values["step_db"] = sparams.step_db(folder / "step_high.raw", folder / "step_low.raw")
    print_figures(values)


def post_noise(arguments):
    folder = run_folder(arguments.dir)
    run = noise.read_noise(folder / "noise.raw")
    devices = noise.read_devices(folder / noise.LISTING)
    print_figures(noise.bench_figures(run, devices, arguments.port))


def post_tone(arguments):
    folder = run_folder(arguments.dir)
    print_figures(tone.figures(folder / "tone.raw", folder / "tone_ac.raw",
                               emf=arguments.emf, periods=arguments.periods))


def post_sweep(arguments):
    folder = run_folder(arguments.dir)
    print_figures(linearity.sweep_figures(folder / "sweep.raw", periods=arguments.periods))


def post_twotone(arguments):
    folder = run_folder(arguments.dir)
    print_figures(linearity.two_tone_figures(folder / "twotone.raw", window=arguments.window * 1e-9,
                                             settle=arguments.settle * 1e-9))


def post_coils(arguments):
    folder = run_folder(arguments.dir)
    values = {}
    for name in coil.COILS:
        values.update(coil.figures(name, *coil.read_coil(folder / f"coil_{name}.raw")))
    print_figures(values)


def post_startup(arguments):
    folder = run_folder(arguments.dir)
    print_figures(startup.figures(folder / "startup.raw", folder / "slowramp.raw"))


def post_loop(arguments):
    folder = run_folder(arguments.dir)
    print_figures(loop.figures(loop.read_step(folder / "loop.raw")))


def post_table(arguments):
    network = sparams.read_two_port(Path(arguments.sparams_dir) / "sp1.raw",
                                    Path(arguments.sparams_dir) / "sp2.raw")
    run = noise.read_noise(Path(arguments.noise_dir) / "noise.raw")
    s11 = sparams.db(network.s[:, 0, 0])
    s21 = sparams.db(network.s[:, 1, 0])
    k, _ = sparams.rollett(network)
    nf = noise.factor_db(run.factor())

    rows = []
    for point in TABLE_HZ:
        row = (point / 1e9, value_at(network.f, s11, point), value_at(network.f, s21, point),
               value_at(run.frequency, nf, point), value_at(network.f, k, point))
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"table row at {point:.6g} Hz is not finite")
        rows.append(row)

    print(f"{'f (GHz)':>8}  {'S11 (dB)':>9}  {'S21 (dB)':>9}  {'NF (dB)':>8}  {'K':>7}")
    for row in rows:
        print(f"{row[0]:8.3f}  {row[1]:9.2f}  {row[2]:9.2f}  {row[3]:8.2f}  {row[4]:7.2f}")


# ---------------------------------------------------------------- command line

def parser():
    top = argparse.ArgumentParser(prog="python3 -m nookcoil.post")
    commands = top.add_subparsers(dest="bench", required=True)

    command = commands.add_parser("sparams", help="sp1.raw, sp2.raw, step_high.raw and step_low.raw")
    command.add_argument("--swapped", action="store_true",
                         help="sp1.raw is the port-2-driven run")
    command.set_defaults(action=post_sparams)

    command = commands.add_parser("noise", help="noise.raw and devices.lst")
    command.add_argument("--port", default=noise.PORT_RESISTOR,
                         help="port resistor instance")
    command.set_defaults(action=post_noise)

    command = commands.add_parser("tone", help="tone.raw and tone_ac.raw")
    command.add_argument("--periods", type=int, default=tone.WINDOW_PERIODS)
    command.add_argument("--emf", type=float, default=None,
                         help="peak EMF in volts (default: read back from v(s1))")
    command.set_defaults(action=post_tone)

    command = commands.add_parser("sweep", help="sweep.raw")
    command.add_argument("--periods", type=int, default=tone.WINDOW_PERIODS)
    command.set_defaults(action=post_sweep)

    command = commands.add_parser("twotone", help="twotone.raw")
    command.add_argument("--window", type=float, default=linearity.WINDOW_S * 1e9, help="window in ns")
    command.add_argument("--settle", type=float, default=linearity.SETTLE_S * 1e9,
                         help="time before the window in ns")
    command.set_defaults(action=post_twotone)

    command = commands.add_parser("coils", help="coil_gate.raw, coil_source.raw, coil_load.raw")
    command.set_defaults(action=post_coils)

    command = commands.add_parser("startup", help="startup.raw and slowramp.raw")
    command.set_defaults(action=post_startup)

    command = commands.add_parser("loop", help="loop.raw")
    command.set_defaults(action=post_loop)

    for command in commands.choices.values():
        command.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")

    command = commands.add_parser("table", help="S11, S21, NF and K over 2.40 to 2.48 GHz")
    command.add_argument("sparams_dir")
    command.add_argument("noise_dir")
    command.set_defaults(action=post_table)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.action(arguments)
    except MeasurementError as error:
        print(f"nookcoil.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"nookcoil.post {arguments.bench}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
