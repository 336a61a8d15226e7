# ----------------------------------------------------------------------------
# modelbench.py  model and model_tone command benches
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nookcoil import linearity, model
from nookcoil.band import value_at
from nookcoil.errors import MeasurementError
from nookcoil.post import print_figures
from nookcoil.raw import read_raw
from nookcoil.tone import fundamental

ROOT = Path(__file__).resolve().parent.parent
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
PORTS_DECK = ROOT / "benches" / "model_ports.sp"
TWOTONE_DECK = ROOT / "benches" / "model_twotone.sp"
TONE_DECK = ROOT / "benches" / "model_tone.sp"
IIP3_DECK = ROOT / "benches" / "model_iip3.sp"
TONE_RUNS = ROOT / "build" / "signoff" / "lna.sim.model_tone" / "spec" / "model_tone"
RECORD = ROOT / "build" / "model" / "iip3.csv"

# two-tone levels in dBm per tone, both in the slope-3 region at every corner
LEVELS_DBM = (-38, -32)

# The model is a pure cubic, so its products follow slope 3 far above the
# transistors' levels. Its runs are made at -20 dBm to keep the products some
# 60 dB above the transient's numerical floor.
MODEL_LEVEL_DBM = -20

# trial coefficients, near the fitted ones so that the trials stay weak
G3_STEP = 0.01
C3_STEP = 1e-12
FREQUENCIES = (*model.TONES_HZ, *model.products())
MODEL_SOURCE = ROOT / "model" / "lna.va"


# ---------------------------------------------------------------- runs

def db(value):
    return float(20 * np.log10(abs(value)))


def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set; run the bench through signoff")
    paths = {key: Path(os.environ[variable]) for key, variable in names.items()}
    for key in ("header", "netlist"):
        if not paths[key].is_file():
            raise MeasurementError(f"{paths[key]} missing")
    return paths


def placed(template, paths):
    """The template deck with its header, netlist and circuit includes resolved."""
    text = Path(template).read_text()
    for local, given in ((".include header.spice", paths["header"]), (".include cells.spice", paths["netlist"])):
        if local not in text:
            raise MeasurementError(f"{template} lacks the line '{local}'")
        text = text.replace(local, f'.include "{given}"')
    return re.sub(r"(?m)^\.include circuit/(\S+)", lambda match: f'.include "{ROOT / "circuit" / match[1]}"', text)


def run_ngspice(deck_text, folder, name):
    """Run one deck in folder; its log goes to name.log, never to stdout."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b|fatal", text):
        raise MeasurementError(f"ngspice failed on {deck}; see {log}")


def compile_model(folder):
    target = folder / "lna.osdi"
    done = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed on {MODEL_SOURCE}: {done.stdout}{done.stderr}".strip())
    return target


# ---------------------------------------------------------------- block sweeps

def read_blocks(path):
    raw = read_raw(path)
    frequency = raw.real("frequency")

    def v(name):
        return raw.vector(f"v({name})")

    def i(name):
        return raw.vector(f"i({name})")

    # A source's current is the current that enters its positive node from the
    # circuit, so the current into the device under test is its negative.
    return {
        "frequency": frequency,
        "s21": 2 * v("a_p2"),
        "s11": 2 * v("a_p1") - 1,
        "stage_y11": -i("vs_gate"),
        "stage_y21": -i("vs_drain"),
        "dc_block": 1 / i("vc_lg"),
        "z11": v("o_drain"), "z21": v("o_out"),
        "z12": v("r_drain"), "z22": v("r_out"),
        "gate_coil": 1 / i("vg_b"),
        "source_coil": 1 / i("vl_b"),
    }


def fit_linear(paths):
    folder = paths["dir"]
    run_ngspice(placed(BLOCKS_DECK, paths), folder, "blocks")
    blocks = read_blocks(folder / "blocks.raw")
    parameters, figures = model.linear_parameters(blocks)
    transistors = {name: value_at(blocks["frequency"], blocks[name], model.CENTRE_HZ) for name in ("s11", "s21")}
    return parameters, figures, transistors, blocks


def simulate_model(paths, parameters, g3=0.0):
    """S11 and S21 at the centre frequency of the compiled model between 50 ohm ports."""
    folder = paths["dir"]
    compile_model(folder)
    (folder / "model_card.spice").write_text(model.model_card("lna_fit", parameters, g3) + "\n")
    run_ngspice(PORTS_DECK.read_text(), folder, "ports")
    raw = read_raw(folder / "ports.raw")
    frequency = raw.real("frequency")
    return {"s11": value_at(frequency, 2 * raw.vector("v(p1)") - 1, model.CENTRE_HZ),
            "s21": value_at(frequency, 2 * raw.vector("v(p2)"), model.CENTRE_HZ)}


# ---------------------------------------------------------------- two tones

def with_levels(text, low, high=None):
    """The deck with its pin default set to low and its alterparam to high."""
    text, count = re.subn(r"(?m)^\.param pin=\S+$", f".param pin={low}", text)
    if count != 1:
        raise MeasurementError("deck lacks a single '.param pin=' line")
    if high is not None:
        text, count = re.subn(r"(?m)^alterparam pin=\S+$", f"alterparam pin={high}", text)
        if count != 1:
            raise MeasurementError("deck lacks a single 'alterparam pin=' line")
    return text


def spectrum(path, signal, frequencies):
    raw = read_raw(path)
    time = raw.real("time")
    values = signal(raw)
    return {frequency: fundamental(time, values, frequency, periods=round(frequency * model.WINDOW_S))
            for frequency in frequencies}


def tone_powers(output):
    """(fundamental, IM3) output power in dBm: the weaker tone and the stronger product."""
    lower, upper = model.products()
    return (min(model.power_dbm(output[tone]) for tone in model.TONES_HZ),
            max(model.power_dbm(output[product]) for product in (lower, upper)))



def bench_linear():
    paths = environment()
    parameters, figures, transistors, _ = fit_linear(paths)
    fitted = simulate_model(paths, parameters)
    print_figures({"s21_db": db(fitted["s21"]), "s21_error_db": db(fitted["s21"]) - db(transistors["s21"]),
                   "transistor_s21_db": db(transistors["s21"]), "s11_db": db(fitted["s11"]),
                   "transistor_s11_db": db(transistors["s11"]), **figures})


def run_model_tone(folder, parameters, level, g3=0.0, c3=0.0, name="tone"):
    """Output spectrum of the compiled model's two-tone at level dBm per tone."""
    (folder / "model_card.spice").write_text(model.model_card("lna_fit", parameters, g3, c3) + "\n")
    run_ngspice(with_levels(TONE_DECK.read_text(), level), folder, name)
    spectra = spectrum(folder / "model_twotone.raw", lambda raw: raw.real("v(p2)"), FREQUENCIES)
    (folder / "model_twotone.raw").rename(folder / f"{name}.raw")
    return spectra


def bench_tone():
    paths = environment()
    folder = paths["dir"]
    parameters, _, _, _ = fit_linear(paths)

    # transistors at two levels
    low, high = LEVELS_DBM
    run_ngspice(with_levels(placed(TWOTONE_DECK, paths), low, high), folder, "twotone")
    transistors = {level: spectrum(folder / name, lambda raw: raw.real("v(p2)"), FREQUENCIES)
                   for level, name in ((low, "twotone_low.raw"), (high, "twotone_high.raw"))}
    powers = {level: tone_powers(output) for level, output in transistors.items()}
    slope = model.im3_slope((low, powers[low][1]), (high, powers[high][1]))

    # g3 and c3 that give the model the transistors' products at the lower
    # level, carried up to the model's level along slope 3
    compile_model(folder)
    level = MODEL_LEVEL_DBM
    baseline = run_model_tone(folder, parameters, level, name="baseline")
    trial_g3 = run_model_tone(folder, parameters, level, g3=G3_STEP, name="trial_g3")
    trial_c3 = run_model_tone(folder, parameters, level, c3=C3_STEP, name="trial_c3")
    scale = 10 ** (3 * (level - low) / 20)
    target = {product: transistors[low][product] * scale for product in model.products()}
    g3, c3, misfit = model.solve_third_order(target, baseline, trial_g3, trial_c3, G3_STEP, C3_STEP)
    fitted = tone_powers(run_model_tone(folder, parameters, level, g3, c3))

    print_figures({"iip3_dbm": model.intercept_dbm(level, *fitted),
                   "transistor_iip3_dbm": model.intercept_dbm(low, *powers[low]),
                   "transistor_im3_slope": slope, "g3_a_per_v3": g3, "c3_f_per_v2": c3,
                   "product_misfit": misfit})


# ---------------------------------------------------------------- record

def record(runs=TONE_RUNS, target=RECORD, corners=("tt", "ss_hot", "ss_cold", "ff_cold")):
    """Long two-tone of each corner's fitted model, written as corner,iip3_dbm."""
    lines = [f"# generated by python3 -m nookcoil.modelbench record from the model cards in {runs}",
             "corner,iip3_dbm"]
    failed = []
    for corner in corners:
        card = Path(runs) / corner / "model_card.spice"
        folder = Path(target).parent / corner
        try:
            if not card.is_file():
                raise MeasurementError(f"{card} missing; run make model first")
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "model_card.spice").write_text(card.read_text())
            compile_model(folder)
            run_ngspice(IIP3_DECK.read_text(), folder, "iip3")
            figures = linearity.two_tone_figures(folder / "twotone.raw")
        except MeasurementError as error:
            failed.append(f"{corner}: {error}")
            continue
        lines.append(f"{corner},{figures['iip3_dbm']:.3f}")
        print(f"model {corner}: iip3_dbm = {figures['iip3_dbm']:.3f}")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(lines) + "\n")
    if failed:
        raise MeasurementError("; ".join(failed))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nookcoil.modelbench")
    parser.add_argument("bench", choices=["linear", "tone", "record"],
                        help="linear and tone are the model and model_tone benches, run by signoff; "
                             f"record runs the long two-tone on each corner's fitted model into {RECORD}")
    arguments = parser.parse_args(argv)
    try:
        {"linear": bench_linear, "tone": bench_tone, "record": record}[arguments.bench]()
    except MeasurementError as error:
        print(f"nookcoil.modelbench {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
