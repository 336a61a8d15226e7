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
from scipy.optimize import least_squares

from nookcoil import linearity, model
from nookcoil.band import value_at
from nookcoil.errors import MeasurementError
from nookcoil.post import print_figures
from nookcoil.raw import read_raw
from nookcoil.tone import fundamental, transducer_gain_db

ROOT = Path(__file__).resolve().parent.parent
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
PORTS_DECK = ROOT / "benches" / "model_ports.sp"
TWOTONE_DECK = ROOT / "benches" / "model_twotone.sp"
TONE_DECK = ROOT / "benches" / "model_tone.sp"
COMPRESSION_DECK = ROOT / "benches" / "model_compression.sp"
GAIN_DECK = ROOT / "benches" / "model_gain.sp"
IIP3_DECK = ROOT / "benches" / "model_iip3.sp"
TONE_RUNS = ROOT / "build" / "signoff" / "lna.sim.model_tone" / "spec" / "model_tone"
RECORD = ROOT / "build" / "model" / "iip3.csv"
MODEL_SOURCE = ROOT / "model" / "lna.va"

# Log lines of a run that did not solve. A failed operating point falls back
# to a transient one that ngspice reports only as a note, so it is caught too.
LOG_FAULTS = re.compile(r"(?im)^.*(?:^\s*error\b|fatal|singular matrix|stepping failed|"
                        r"transient op started|timestep too small).*$")

# two-tone levels in dBm per tone for the IM3 fit
LEVELS_DBM = (-38, -32)

# Every two-tone, fit and record, runs at this step. The decks use reltol
# 1e-4, so the step stays even and leaves no residue at the product frequencies.
TIME_STEP_S = 5e-12

# trial coefficients of the IM3 fit, A/V^3
G3_STEP = 0.01
Q3_STEP = 0.01
FREQUENCIES = (*model.TONES_HZ, *model.products())

# single-tone levels of the compression fit, dBm, each held for SEGMENT_PERIODS
SWEEP_DBM = (-30, -20, -16, -13, -10, -7, -5)
SWEEP_HZ = 2.44e9
SEGMENT_PERIODS = 40
WINDOW_PERIODS = 24
GAIN_LEVEL_DBM = -10

# The compression fit starts from the best point of a coarse grid, because
# a bound that never sets in leaves the misfit flat in it.
I_LIMIT_GRID_A = (1e-3, 2e-3, 4e-3, 8e-3, 16e-3)
V_LIMIT_GRID_V = (0.25, 0.5, 1.0, 2.0, 4.0)
I_LIMIT_RANGE_A = (1e-4, 0.1)
V_LIMIT_RANGE_V = (0.05, 10.0)
FIT_EVALUATIONS = 40
FAILED_TRIAL_DB = 30.0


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


def log_faults(text):
    """Lines of an ngspice log that show a failed solution."""
    return [match.group(0).strip() for match in LOG_FAULTS.finditer(text)]


def run_ngspice(deck_text, folder, name):
    """Run one deck in folder; its log goes to name.log, never to stdout."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    faults = log_faults(log.read_text(errors="replace"))
    if done.returncode != 0 or faults:
        shown = f" ({faults[0]})" if faults else ""
        raise MeasurementError(f"ngspice failed on {deck}{shown}; see {log}")


def compile_model(folder):
    target = folder / "lna.osdi"
    done = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed on {MODEL_SOURCE}: {done.stdout}{done.stderr}".strip())
    return target


def with_step(text, step=TIME_STEP_S):
    """The deck with the step of every tran line set to step."""
    picoseconds = f"{step * 1e12:.6g}p"
    text, count = re.subn(r"(?m)^tran \S+ (\S+) (\S+) \S+$",
                          lambda match: f"tran {picoseconds} {match[1]} {match[2]} {picoseconds}", text)
    if count == 0:
        raise MeasurementError("deck lacks a 'tran STEP STOP START STEP' line")
    return text


# ---------------------------------------------------------------- linear fit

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
        "s22": 2 * v("b_p2") - 1,
        "stage_y11": -i("vs_gate"),
        "stage_y21": -i("vs_drain"),
        "stage_y12": -i("vo_hold") / v("o_drain"),
        "dc_block": 1 / i("vc_lg"),
        "z11": v("o_drain"), "z21": v("o_out"),
        "z12": v("r_drain"), "z22": v("r_out"),
        "gate_coil": 1 / i("vg_b"),
        "source_coil": 1 / i("vl_b"),
    }


def fit_linear(paths):
    """Parameters from the block runs, the gate loop then set to the amplifier's input impedance."""
    folder = paths["dir"]
    run_ngspice(placed(BLOCKS_DECK, paths), folder, "blocks")
    blocks = read_blocks(folder / "blocks.raw")
    parameters, figures = model.linear_parameters(blocks)
    compile_model(folder)
    first = simulate_model(folder, parameters)
    if not np.allclose(first["frequency"], blocks["frequency"]):
        raise MeasurementError("the model's sweep and the block runs differ in frequency")
    parameters, missed = model.corrected_input(parameters, value_at(first["frequency"], first["s11"], model.CENTRE_HZ),
                                               value_at(blocks["frequency"], blocks["s11"], model.CENTRE_HZ))
    figures.update(input_missed_r_ohm=missed.real, input_missed_x_ohm=missed.imag,
                   block_s11_difference=greatest_difference(blocks["frequency"], first["s11"], blocks["s11"]))
    return parameters, figures, blocks


def read_ports(path):
    raw = read_raw(path)
    return {"frequency": raw.real("frequency"), "s11": 2 * raw.vector("v(p1)") - 1,
            "s21": 2 * raw.vector("v(p2)"), "s22": 2 * raw.vector("v(q2)") - 1}


def simulate_model(folder, parameters, **nonlinear):
    """S11, S21 and S22 of the model compiled into folder, between 50 ohm ports over the band."""
    (folder / "model_card.spice").write_text(model.model_card("lna_fit", parameters, **nonlinear) + "\n")
    run_ngspice(PORTS_DECK.read_text(), folder, "ports")
    return read_ports(folder / "ports.raw")


def greatest_difference(frequency, fitted, reference, band=model.FIT_BAND_HZ):
    """Greatest |fitted - reference| over the band, both sampled at the same frequencies."""
    frequency = np.asarray(frequency, dtype=float).real
    fitted, reference = np.asarray(fitted), np.asarray(reference)
    if fitted.shape != frequency.shape or reference.shape != frequency.shape:
        raise MeasurementError("the sweeps differ in length")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(fitted[inside] - reference[inside])):
        raise MeasurementError("the sweeps hold too few finite points in the band")
    return float(np.max(np.abs(fitted[inside] - reference[inside])))


def bench_linear():
    paths = environment()
    parameters, figures, blocks = fit_linear(paths)
    fitted = simulate_model(paths["dir"], parameters)
    frequency = blocks["frequency"]

    def at_centre(values):
        return value_at(frequency, values, model.CENTRE_HZ)

    s21, transistor_s21 = db(at_centre(fitted["s21"])), db(at_centre(blocks["s21"]))
    print_figures({"s21_db": s21, "s21_error_db": s21 - transistor_s21, "transistor_s21_db": transistor_s21,
                   "s11_difference": greatest_difference(frequency, fitted["s11"], blocks["s11"]),
                   "s22_difference": greatest_difference(frequency, fitted["s22"], blocks["s22"]),
                   "s11_db": db(at_centre(fitted["s11"])), "transistor_s11_db": db(at_centre(blocks["s11"])),
                   "s22_db": db(at_centre(fitted["s22"])), "transistor_s22_db": db(at_centre(blocks["s22"])),
                   **figures})


# ---------------------------------------------------------------- compression

def envelope(levels=SWEEP_DBM, frequency=SWEEP_HZ, periods=SEGMENT_PERIODS):
    """PWL line of the source's peak EMF, each level held for periods of frequency."""
    segment = periods / frequency
    points = []
    for index, level in enumerate(levels):
        emf = linearity.emf_for(level)
        start = index * segment
        points += [(start + (1 / frequency if index else 0), emf), (start + segment, emf)]
    text = " ".join(f"{time:.9e} {value:.9e}" for time, value in points)
    return f"Venvelope envelope 0 pwl({text})\n"


def segment_gains(path, levels=SWEEP_DBM, frequency=SWEEP_HZ, periods=SEGMENT_PERIODS, window=WINDOW_PERIODS):
    """Transducer gain in dB of each held level, from the last window periods of its segment."""
    raw = read_raw(path)
    time = raw.real("time")
    source, output = raw.real("v(s1)"), raw.real("v(p2)")
    stop = len(levels) * periods / frequency
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path} ends at {time[-1] * 1e9:.4g} ns, before the last level ends")
    gains = []
    for index, level in enumerate(levels):
        end = (index + 1) * periods / frequency
        inside = time <= end * (1 + 1e-9)
        emf = fundamental(time[inside], source[inside], frequency, periods=window)
        if abs(linearity.available_dbm(emf) - level) > 0.05:
            raise MeasurementError(f"{path}: the source holds {linearity.available_dbm(emf):.2f} dBm "
                                   f"where {level} dBm is set")
        gains.append(transducer_gain_db(fundamental(time[inside], output[inside], frequency, periods=window),
                                        abs(emf)))
    return np.array(gains)


def model_gains(folder, parameters, name="gain", **nonlinear):
    (folder / "envelope.spice").write_text(envelope())
    (folder / "model_card.spice").write_text(model.model_card("lna_fit", parameters, **nonlinear) + "\n")
    run_ngspice(GAIN_DECK.read_text(), folder, name)
    (folder / "gain.raw").rename(folder / f"{name}.raw")
    return segment_gains(folder / f"{name}.raw")


def fit_bounds(folder, parameters, transistor_gains, start=None, **third_order):
    """i_limit and v_limit whose compression, gain less that at the lowest level, follows the transistors'.

    start, a pair (i_limit, v_limit), takes the place of the grid search.
    """
    wanted = transistor_gains - transistor_gains[0]

    # Each bound is fitted as the log of its ratio to its lowest value, which
    # stays positive, because a zero coordinate gets no finite-difference step.
    lowest = np.array([I_LIMIT_RANGE_A[0], V_LIMIT_RANGE_V[0]])
    highest = np.log(np.array([I_LIMIT_RANGE_A[1], V_LIMIT_RANGE_V[1]]) / lowest)

    # A trial whose run does not solve, as a strong cubic against a weak bound
    # can do, is scored as a 30 dB miss at every level so that the search
    # turns away from it. The fitted model's own runs must still solve.
    failed = []

    def misfit(coordinates):
        i_limit, v_limit = lowest * np.exp(coordinates)
        try:
            gains = model_gains(folder, parameters, name="trial", i_limit=i_limit, v_limit=v_limit, **third_order)
        except MeasurementError as error:
            failed.append(str(error))
            return np.full(len(wanted), FAILED_TRIAL_DB)
        return (gains - gains[0]) - wanted

    if start is None:
        grid = [np.log(np.array([i_limit, v_limit]) / lowest)
                for i_limit in I_LIMIT_GRID_A for v_limit in V_LIMIT_GRID_V]
        starts = min(grid, key=lambda coordinates: float(np.sum(misfit(coordinates) ** 2)))
    else:
        starts = np.clip(np.log(np.array(start) / lowest), 0, highest)
    solution = least_squares(misfit, starts, bounds=(np.zeros(2), highest), diff_step=0.01,
                             max_nfev=FIT_EVALUATIONS)
    if not solution.success and solution.status != 0:
        raise MeasurementError(f"the compression fit stopped: {solution.message}")
    i_limit, v_limit = (float(value) for value in lowest * np.exp(solution.x))
    worst = float(np.max(np.abs(solution.fun)))
    if worst >= FAILED_TRIAL_DB:
        raise MeasurementError(f"no trial of the compression fit solved; the last: {failed[-1]}")
    return i_limit, v_limit, worst, len(failed)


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


def run_model_tone(folder, parameters, level, name="tone", step=TIME_STEP_S, **nonlinear):
    """Output spectrum of the compiled model's two-tone at level dBm per tone."""
    (folder / "model_card.spice").write_text(model.model_card("lna_fit", parameters, **nonlinear) + "\n")
    run_ngspice(with_step(with_levels(TONE_DECK.read_text(), level), step), folder, name)
    spectra = spectrum(folder / "model_twotone.raw", lambda raw: raw.real("v(p2)"), FREQUENCIES)
    (folder / "model_twotone.raw").rename(folder / f"{name}.raw")
    return spectra


def fit_third_order(folder, parameters, level, target, **bounds):
    """(g3, q3, misfit) from the model's runs at level with the given bounds."""
    baseline = run_model_tone(folder, parameters, level, name="baseline", **bounds)
    trial_g3 = run_model_tone(folder, parameters, level, name="trial_g3", g3=G3_STEP, **bounds)
    trial_q3 = run_model_tone(folder, parameters, level, name="trial_q3", q3=Q3_STEP, **bounds)
    wanted = {product: target[product] for product in model.products()}
    return model.solve_third_order(wanted, baseline, trial_g3, trial_q3, G3_STEP, Q3_STEP)


def fit_nonlinear(folder, parameters, transistors, transistor_gains):
    """Figures of the nonlinear fit; transistors maps each two-tone level to its output spectrum.

    The IM3 fit is taken only where the transistors show a third-order
    region. The bounds add a little IM3 of their own, so both fits are made
    twice, the second from where the first ended.
    """
    low, high = sorted(transistors)
    powers = {level: tone_powers(output) for level, output in transistors.items()}
    slope, fitted_im3 = model.im3_slope((low, powers[low][1]), (high, powers[high][1]))
    figures = {"im3_fitted": float(fitted_im3), "failed_trials": 0}
    third_order = {"g3": 0.0, "q3": 0.0}
    bounds = {}
    start = None
    for _ in range(2):
        if fitted_im3:
            g3, q3, misfit = fit_third_order(folder, parameters, low, transistors[low], **bounds)
            third_order = {"g3": g3, "q3": q3}
            figures["product_misfit"] = misfit
        i_limit, v_limit, worst, failed = fit_bounds(folder, parameters, transistor_gains, start, **third_order)
        figures["failed_trials"] += failed
        bounds = {"i_limit": i_limit, "v_limit": v_limit}
        start = (i_limit, v_limit)

    # the whole model
    nonlinear = {**third_order, **bounds}
    gains = model_gains(folder, parameters, name="gain", **nonlinear)
    fitted = tone_powers(run_model_tone(folder, parameters, low, name="tone", **nonlinear))
    halved = tone_powers(run_model_tone(folder, parameters, low, name="tone_half", step=TIME_STEP_S / 2,
                                        **nonlinear))
    (folder / "model_card.spice").write_text(model.model_card("lna_fit", parameters, **nonlinear) + "\n")

    index = SWEEP_DBM.index(GAIN_LEVEL_DBM)
    iip3 = model.intercept_dbm(low, *fitted)
    return {"iip3_dbm": iip3, "iip3_step_change_db": model.intercept_dbm(low, *halved) - iip3,
            "transistor_iip3_dbm": model.intercept_dbm(low, *powers[low]),
            "transistor_im3_slope": slope,
            "gain_error_db": gains[index] - transistor_gains[index],
            "gain_db": gains[index], "transistor_gain_db": transistor_gains[index],
            "p1db_dbm": model.compression_dbm(SWEEP_DBM, gains),
            "transistor_p1db_dbm": model.compression_dbm(SWEEP_DBM, transistor_gains),
            "compression_misfit_db": worst, "i_limit_ma": bounds["i_limit"] * 1e3,
            "v_limit_v": bounds["v_limit"], "g3_a_per_v3": third_order["g3"],
            "q3_a_per_v3": third_order["q3"], **figures}


def bench_tone():
    paths = environment()
    folder = paths["dir"]
    parameters, _, _ = fit_linear(paths)

    # transistors: two tones at two levels, one tone in steps
    low, high = LEVELS_DBM
    run_ngspice(with_step(with_levels(placed(TWOTONE_DECK, paths), low, high)), folder, "twotone")
    transistors = {level: spectrum(folder / name, lambda raw: raw.real("v(p2)"), FREQUENCIES)
                   for level, name in ((low, "twotone_low.raw"), (high, "twotone_high.raw"))}
    (folder / "envelope.spice").write_text(envelope())
    run_ngspice(placed(COMPRESSION_DECK, paths), folder, "compression")
    transistor_gains = segment_gains(folder / "compression.raw")

    print_figures(fit_nonlinear(folder, parameters, transistors, transistor_gains))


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
            run_ngspice(with_step(IIP3_DECK.read_text()), folder, "iip3")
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
