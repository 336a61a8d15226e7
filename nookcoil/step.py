# ----------------------------------------------------------------------------
# step.py  gain step under gain_ctrl: settling, vcas, gains and currents
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from nookcoil.errors import MeasurementError
from nookcoil.modelbench import environment, placed, run_ngspice, with_step
from nookcoil.post import print_figures
from nookcoil.raw import read_raw
from nookcoil.tone import fundamental, transducer_gain_db

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gain_ctrl.sv"
STEP_DECK = ROOT / "benches" / "step.sp"
AC_DECK = ROOT / "benches" / "step_ac.sp"
BRIDGE = Path("/usr/local/lib/ngspice/ivlng.so")
STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

TONE_HZ = 2.44e9
SAMPLES_PER_PERIOD = 64
BAND_DB = 1.0

# Time step of the transient. At tt on the extracted core 20 ps and 10 ps
# gave the same settled gains within 0.001 dB, and 5 ps moved them by under
# 0.03 dB. Above about 13 ps the solver's error control sets the step itself.
TIME_STEP_S = 20e-12

# sequence, seconds
CLOCK_PERIOD_S = 31.25e-9
CLOCK_EDGE_S = 0.2e-9
RELEASE_S = 50e-9
LOW_REQUEST_S = 100e-9
WINDOW_S = 500e-9
HIGH_REQUEST_S = LOW_REQUEST_S + WINDOW_S
STOP_S = HIGH_REQUEST_S + WINDOW_S

# Settled values are read over the last 100 periods of each window, and the
# value before the first request over the 100 periods before it.
SETTLED_PERIODS = 100

STATIC = re.compile(r"(?m)^static_(high|low)_current_ma = (\S+)$")


# ---------------------------------------------------------------- measurement

def _periods(time, signal, frequency, samples):
    """The record resampled on an even grid, one row per whole period, and the periods' centres."""
    time = np.asarray(time, dtype=float).real
    signal = np.asarray(signal, dtype=float).real
    if time.shape != signal.shape or time.size < 4:
        raise MeasurementError("time and signal differ in length or are too short")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly rising")
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("signal holds NaN or infinite values")
    periods = int(np.floor((time[-1] - time[0]) * frequency * (1 + 1e-9)))
    if periods < 1:
        raise MeasurementError("record shorter than one period")

    grid = time[0] + np.arange(periods * samples) / (samples * frequency)
    grid[-1] = min(grid[-1], time[-1])
    values = CubicSpline(time, signal)(grid).reshape(periods, samples)
    centres = time[0] + (np.arange(periods) + 0.5) / frequency
    return centres, values


def envelope(time, signal, frequency=TONE_HZ, samples=SAMPLES_PER_PERIOD):
    """Peak amplitude of the tone in each whole period of the record, at the period's centre."""
    centres, values = _periods(time, signal, frequency, samples)
    return centres, 2 * np.abs(np.fft.rfft(values, axis=1)[:, 1]) / samples


def period_mean(time, signal, frequency=TONE_HZ, samples=SAMPLES_PER_PERIOD):
    """Mean of the signal over each whole period of the record, at the period's centre."""
    centres, values = _periods(time, signal, frequency, samples)
    return centres, values.mean(axis=1)


def settle_time(centres, amplitude, start, stop, frequency=TONE_HZ, periods=SETTLED_PERIODS, band_db=BAND_DB):
    """Time from start until the envelope stays within band_db of its value at the end of [start, stop).

    The settled value is the mean over the last periods before stop. The
    envelope must be inside the band in the window's last period, otherwise it
    has not settled and no time is given.
    """
    centres = np.asarray(centres, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    inside = (centres >= start) & (centres < stop)
    settled_span = (centres >= stop - periods / frequency) & inside
    if np.count_nonzero(settled_span) < periods // 2:
        raise MeasurementError(f"the window from {start * 1e9:.4g} to {stop * 1e9:.4g} ns holds too few periods")
    settled = float(np.mean(amplitude[settled_span]))
    if not settled > 0:
        raise MeasurementError(f"the envelope before {stop * 1e9:.4g} ns is zero")

    level = 20 * np.log10(np.maximum(amplitude[inside], 1e-30) / settled)
    outside = np.flatnonzero(np.abs(level) > band_db)
    if outside.size == 0:
        return 0.0
    if outside[-1] == np.count_nonzero(inside) - 1:
        raise MeasurementError(f"the envelope is still outside {band_db:g} dB of its settled value "
                               f"at {stop * 1e9:.4g} ns")
    return float(centres[inside][outside[-1]] + 0.5 / frequency - start)


def request_edges(time, request, threshold):
    """Times of the request's one rising and one falling crossing of threshold, rising first."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(request, dtype=float) > threshold
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 2 or above[0] or not above[changes[0] + 1]:
        raise MeasurementError(f"the request should rise once and then fall once; it crosses "
                               f"{threshold:.3g} V {changes.size} times from {'high' if above[0] else 'low'}")
    edges = []
    for index in changes:
        fraction = (threshold - request[index]) / (request[index + 1] - request[index])
        edges.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return tuple(edges)


def window_mean(time, values, start, stop):
    """Mean of values over [start, stop], by the trapezoidal rule."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    points, samples = time[inside], np.asarray(values, dtype=float)[inside]
    return float(np.trapezoid(samples, points) / (points[-1] - points[0]))


def settled_gain(time, source, output, stop, frequency=TONE_HZ, periods=SETTLED_PERIODS):
    """Transducer gain in dB over the last periods before stop."""
    inside = time <= stop * (1 + 1e-12)
    emf = abs(fundamental(time[inside], source[inside], frequency, periods))
    if emf == 0:
        raise MeasurementError("the source holds no tone")
    return transducer_gain_db(fundamental(time[inside], output[inside], frequency, periods), emf)


def spot_s21(path, frequency=TONE_HZ):
    """S21 in dB of a one-point AC run driven by a 1 V EMF behind 50 ohm."""
    raw = read_raw(path)
    points = raw.real("frequency")
    if points.size != 1 or abs(points[0] - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"{path}: expected one AC point at {frequency:.6g} Hz")
    return transducer_gain_db(raw.vector("v(p2)")[0], 1.0)


def step_figures(step_path, high_path, low_path, vcas, vdd, frequency=TONE_HZ, periods=SETTLED_PERIODS):
    """The step bench figures from the transient and the two static AC runs.

    vcas names the cascode-gate vector of the transient, vdd is the supply,
    whose half is the request's threshold.
    """
    raw = read_raw(step_path)
    time = raw.real("time")
    source, output = raw.real("v(s1)"), raw.real("v(p2)")
    supply_ma = -raw.real("i(vdd)") * 1e3
    cascode = raw.real(vcas)
    rise, fall = request_edges(time, raw.real("v(request)"), vdd / 2)
    span = periods / frequency
    if rise < span or fall - rise < 2 * span or time[-1] - fall < 2 * span:
        raise MeasurementError(f"{step_path}: the windows before, between and after the requests "
                               f"are too short for {periods} periods")

    centres, amplitude = envelope(time, output, frequency)
    end = float(time[-1])
    reference = window_mean(time, cascode, rise - span, rise)
    after = time >= rise
    mean_centres, cascode_mean = period_mean(time, cascode, frequency)
    low_gain = settled_gain(time, source, output, fall, frequency, periods)
    high_gain = settled_gain(time, source, output, end, frequency, periods)
    low_current = window_mean(time, supply_ma, fall - span, fall)
    high_current = window_mean(time, supply_ma, end - span, end)
    static_high, static_low = spot_s21(high_path, frequency), spot_s21(low_path, frequency)

    # The shift is vcas's mean over each tone period against the reference, so
    # it leaves out the tone's own ripple that the excursion holds.
    return {
        "settle_low_ns": settle_time(centres, amplitude, rise, fall, frequency, periods) * 1e9,
        "settle_high_ns": settle_time(centres, amplitude, fall, end + 0.5 / frequency, frequency, periods) * 1e9,
        "vcas_excursion_mv": float(np.max(np.abs(cascode[after] - reference))) * 1e3,
        "vcas_shift_mv": float(np.max(np.abs(cascode_mean[mean_centres >= rise] - reference))) * 1e3,
        "vcas_v": reference,
        "initial_gain_db": settled_gain(time, source, output, rise, frequency, periods),
        "low_gain_db": low_gain,
        "high_gain_db": high_gain,
        "static_low_s21_db": static_low,
        "static_high_s21_db": static_high,
        "low_gain_error_db": low_gain - static_low,
        "high_gain_error_db": high_gain - static_high,
        "low_current_ma": low_current,
        "high_current_ma": high_current,
        "current_change_pct": (low_current - high_current) / high_current * 100,
    }


# ---------------------------------------------------------------- netlist

def _subcircuit(text, name):
    """Lines of subcircuit name, continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = [words]
        elif body is not None:
            if words[0].lower() == ".ends":
                return body
            body.append(words)
    raise MeasurementError(f"no subcircuit {name} in the netlist")


def cascode_gate_net(text, cell="lna_core"):
    """Name of the cascode gate net vcas inside cell.

    The schematic names it vcas. An extracted netlist is flat and need not
    name it, so there it is the one net that is the gate of a transistor with
    a terminal on the drain port and also of one without: the always-on
    cascode unit and the replica's cascode in the gate bias. main_g gates the
    switched units alone, and dump_g and the RF gate no device on the drain.
    """
    body = _subcircuit(text, cell)
    ports = [word.lower() for word in body[0][2:] if "=" not in word]
    if "drain" not in ports:
        raise MeasurementError(f"{cell} has no port drain")
    nets = {word.lower() for words in body[1:] for word in words[1:] if "=" not in word}
    if "vcas" in nets:
        return "vcas"

    on_drain, off_drain = set(), set()
    for words in body[1:]:
        terminals = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() not in "xm" or len(terminals) < 5:
            continue
        if not re.search(r"(?i)nmos|pmos", terminals[4]):
            continue
        drain, gate, source = (word.lower() for word in terminals[:3])
        (on_drain if "drain" in (drain, source) else off_drain).add(gate)
    found = sorted((on_drain & off_drain) - set(ports))
    if len(found) != 1:
        raise MeasurementError(f"{cell}: the cascode gate net is not unique ({', '.join(found) or 'none'})")
    return found[0]


# ---------------------------------------------------------------- runs

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH")
    return path


def compile_logic(folder, rtl=RTL):
    if not Path(rtl).is_file():
        raise MeasurementError(f"{rtl} missing")
    target = Path(folder) / "gain_ctrl.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-s", "gain_ctrl", "-o", str(target), str(rtl)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasurementError(f"iverilog failed on {rtl}: {(done.stdout + done.stderr).strip()}")
    return target


def logic_card(vdd, bridge=BRIDGE):
    """Clock, reset and request sources, the bridges and gain_ctrl's d_cosim instance."""
    half = CLOCK_PERIOD_S / 2 - CLOCK_EDGE_S

    def pwl(points):
        return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)

    reset = [(0, 0), (RELEASE_S, 0), (RELEASE_S + CLOCK_EDGE_S, vdd)]
    request = [(0, 0), (LOW_REQUEST_S, 0), (LOW_REQUEST_S + CLOCK_EDGE_S, vdd),
               (HIGH_REQUEST_S, vdd), (HIGH_REQUEST_S + CLOCK_EDGE_S, 0)]
    return "\n".join([
        "* logic, written by nookcoil.step",
        f"Vclk clk_drive 0 pulse(0 {vdd:.6g} 0.5n {CLOCK_EDGE_S:.6g} {CLOCK_EDGE_S:.6g} {half:.6g} {CLOCK_PERIOD_S:.6g})",
        f"Vrst rst_drive 0 pwl({pwl(reset)})",
        f"Vrequest request 0 pwl({pwl(request)})",
        "Alogic_in [clk_drive rst_drive en_drive request] [clk rst_n en_logic gain_low] logic_in",
        f".model logic_in adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g}",
        "Alogic [clk rst_n en_logic gain_low] [main_logic dump_logic low_logic] gain_ctrl",
        f'.model gain_ctrl d_cosim simulation="{bridge}" sim_args=["gain_ctrl.vvp"]',
        "Alogic_out [main_logic dump_logic low_logic] [main_a dump_a low_gain] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd:.6g}",
        ""])


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasurementError("SIGNOFF_VDD not set; run the bench through signoff")
    return float(value)


def stdcell_netlist():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT not set")
    path = Path(root) / STDCELL
    if not path.is_file():
        raise MeasurementError(f"{path} missing")
    return path


def step_deck(paths, probe, step):
    text = placed(STEP_DECK, paths)
    for local, given in ((".include stdcell.spice", f'.include "{stdcell_netlist()}"'), ("VCAS_PROBE", probe)):
        if local not in text:
            raise MeasurementError(f"{STEP_DECK} lacks '{local}'")
        text = text.replace(local, given)
    return with_step(text, step)


def bench(step=TIME_STEP_S):
    paths = environment()
    folder = paths["dir"]
    vdd = corner_vdd()
    if not BRIDGE.is_file():
        raise MeasurementError(f"{BRIDGE} missing")
    compile_logic(folder)
    vcas = f"v(xcore.{cascode_gate_net(paths['netlist'].read_text())})"
    (folder / "logic.spice").write_text(logic_card(vdd))

    run_ngspice(placed(AC_DECK, paths), folder, "step_ac")
    static = dict(STATIC.findall((folder / "step_ac.log").read_text(errors="replace")))
    if set(static) != {"high", "low"}:
        raise MeasurementError(f"{folder / 'step_ac.log'} lacks a static current")
    run_ngspice(step_deck(paths, vcas, step), folder, "step")

    figures = step_figures(folder / "step.raw", folder / "step_ac_high.raw", folder / "step_ac_low.raw", vcas, vdd)
    figures.update(static_high_current_ma=float(static["high"]), static_low_current_ma=float(static["low"]),
                   time_step_ps=step * 1e12)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nookcoil.step")
    parser.add_argument("--step", type=float, default=TIME_STEP_S, help="transient time step, seconds")
    arguments = parser.parse_args(argv)
    try:
        print_figures(bench(arguments.step))
    except MeasurementError as error:
        print(f"nookcoil.step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
