# ----------------------------------------------------------------------------
# test_loop.py  gate-bias loop figures on synthetic step responses
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nookcoil import loop, post
from nookcoil.errors import MeasurementError

VDD = 1.2
STEP_AT = 100e-9
EDGE = 4e-9
STOP = 1.5e-6
BEFORE = 3.2e-3
# judging starts this long after the edge ends
HOLD = loop.HOLD_S
# a first-order tail still in the final window reads as a trace of overshoot
TRACE_PCT = 1e-3

NAMES = ["supply_step_mv", "step_change_pct", "first_peak_pct", "overshoot_pct", "ringing"]


# ---------------------------------------------------------------- waveforms

def response(shape, change=-48e-6, step=-30e-3, before=BEFORE, stop=STOP, spacing=0.5e-9):
    """A supply step and the core current, with error = (core - final) / change given by
    shape as a function of the time since the edge ended."""
    time = np.unique(np.concatenate([np.arange(0, stop, spacing), [stop]]))
    end = STEP_AT + EDGE
    vdd = np.interp(time, [0, STEP_AT, end, stop], [VDD, VDD, VDD + step, VDD + step])
    since = np.maximum(time - end, 0)
    final = before + change
    core = final + change * shape(since)
    arrival = final + change * shape(np.zeros(1))[0]
    edge = (time > STEP_AT) & (time < end)
    core[edge] = before + (time[edge] - STEP_AT) / EDGE * (arrival - before)
    core[time <= STEP_AT] = before
    return time, vdd, core


def first_order(start, tau):
    return lambda since: start * np.exp(-since / tau)


def second_order(start, zeta, period):
    """Held at start until the hold-off ends, then a second-order decay with a flat start."""
    omega = 2 * math.pi / period
    decay = zeta * omega / math.sqrt(1 - zeta ** 2)

    def shape(since):
        after = np.maximum(since - HOLD, 0)
        return start * np.exp(-decay * after) * (np.cos(omega * after)
                                                 + decay / omega * np.sin(omega * after))
    return shape


def overshoot_share(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def lobes(amplitudes, width=50e-9):
    """Half-sine lobes of given signed peaks, one after another from the hold-off on."""
    def shape(since):
        wave = np.zeros_like(since)
        for number, amplitude in enumerate(amplitudes):
            begin = HOLD + number * width
            inside = (since >= begin) & (since < begin + width)
            wave[inside] = amplitude * np.sin(math.pi * (since[inside] - begin) / width)
        return wave
    return shape


def evaluate(waves):
    return loop.figures(loop.Step(*waves))


# ---------------------------------------------------------------- well damped

@pytest.mark.parametrize("change, step", [(-48e-6, -30e-3), (57e-6, 30e-3), (40e-6, -30e-3)])
def test_first_order_after_feedthrough(change, step):
    values = evaluate(response(first_order(0.35, 86e-9), change=change, step=step))
    assert values["supply_step_mv"] == pytest.approx(step * 1e3, rel=1e-9)
    assert values["step_change_pct"] == pytest.approx(abs(change) / BEFORE * 100, rel=1e-4)
    assert values["first_peak_pct"] == pytest.approx(35 * math.exp(-HOLD / 86e-9), rel=1e-4)
    assert values["overshoot_pct"] == pytest.approx(0, abs=TRACE_PCT)
    assert values["ringing"] == 0.0


def test_first_order_from_below():
    values = evaluate(response(first_order(-1.0, 60e-9)))
    assert values["first_peak_pct"] == pytest.approx(100 * math.exp(-HOLD / 60e-9), rel=1e-4)
    assert values["overshoot_pct"] == pytest.approx(0, abs=TRACE_PCT)
    assert values["ringing"] == 0.0


def test_settled_within_band_reads_its_largest_error():
    values = evaluate(response(first_order(0.008, 30e-9)))
    assert values["first_peak_pct"] == pytest.approx(0.8 * math.exp(-HOLD / 30e-9), rel=1e-4)
    assert values["overshoot_pct"] == values["first_peak_pct"]
    assert values["ringing"] == 0.0


# ---------------------------------------------------------------- underdamped

@pytest.mark.parametrize("start", [0.35, -0.35, 1.0, -1.0])
@pytest.mark.parametrize("change", [-48e-6, 48e-6])
def test_second_order_overshoot_and_ringing(start, change):
    zeta = 0.3
    share = overshoot_share(zeta)
    values = evaluate(response(second_order(start, zeta, 100e-9), change=change))
    assert values["first_peak_pct"] == pytest.approx(abs(start) * 100, rel=1e-6)
    assert values["overshoot_pct"] == pytest.approx(abs(start) * share * 100, rel=1e-3)
    assert values["ringing"] == pytest.approx(share, rel=1e-3)


def test_lighter_damping_reads_worse():
    light = evaluate(response(second_order(0.35, 0.15, 100e-9)))
    heavy = evaluate(response(second_order(0.35, 0.45, 100e-9)))
    assert light["ringing"] == pytest.approx(overshoot_share(0.15), rel=1e-3)
    assert heavy["ringing"] == pytest.approx(overshoot_share(0.45), rel=1e-3)
    assert light["overshoot_pct"] > 2 * heavy["overshoot_pct"]


@pytest.mark.parametrize("amplitudes", [[0.4, -0.1, 0.05, -0.04], [0.4, -0.1, 0.08, -0.04]])
def test_worst_ratio_of_successive_peaks(amplitudes):
    values = evaluate(response(lobes(amplitudes)))
    assert values["first_peak_pct"] == pytest.approx(40, rel=1e-4)
    assert values["overshoot_pct"] == pytest.approx(10, rel=1e-4)
    assert values["ringing"] == pytest.approx(0.8, rel=1e-4)


def test_return_into_band_on_the_same_side_is_one_excursion():
    values = evaluate(response(lobes([0.4, 0.3, -0.1])))
    assert values["first_peak_pct"] == pytest.approx(40, rel=1e-4)
    assert values["overshoot_pct"] == pytest.approx(10, rel=1e-4)
    assert values["ringing"] == 0.0


def test_peaks_inside_the_band_are_not_ringing():
    values = evaluate(response(lobes([0.4, -0.1, 0.009])))
    assert values["overshoot_pct"] == pytest.approx(10, rel=1e-4)
    assert values["ringing"] == 0.0


# ---------------------------------------------------------------- dead and unsettled

def dead(values):
    return (values["overshoot_pct"] == loop.DEAD_PCT and values["ringing"] == loop.DEAD_RINGING)


@pytest.mark.parametrize("change", [1e-6, -1e-6, 0.0])
def test_step_under_the_floor_fails(change):
    values = evaluate(response(first_order(0.35, 86e-9), change=change))
    assert values["step_change_pct"] == pytest.approx(abs(change) / BEFORE * 100, rel=1e-4,
                                                      abs=1e-9)
    assert values["step_change_pct"] < loop.FLOOR_PCT
    assert dead(values)


def test_step_just_over_the_floor_is_judged():
    change = 1.1 * loop.FLOOR_PCT / 100 * BEFORE
    values = evaluate(response(first_order(0.35, 86e-9), change=change))
    assert values["ringing"] == 0.0
    assert values["overshoot_pct"] == pytest.approx(0, abs=TRACE_PCT)


def test_dead_core_fails():
    values = evaluate(response(first_order(0.35, 86e-9), change=-0.2e-6, before=0.5e-6))
    assert values["step_change_pct"] == 0.0
    assert dead(values)


def test_sustained_oscillation_fails():
    values = evaluate(response(lambda since: 0.3 * np.cos(2 * np.pi * since / 80e-9)))
    assert dead(values)


def test_slow_decay_still_moving_fails():
    values = evaluate(response(second_order(0.35, 0.02, 100e-9)))
    assert dead(values)


def test_ripple_before_the_step_fails():
    time, vdd, core = response(first_order(0.35, 86e-9))
    core = core + np.where(time < STEP_AT, 2e-6 * np.sin(2 * np.pi * time / 20e-9), 0)
    assert dead(evaluate((time, vdd, core)))


# ---------------------------------------------------------------- broken runs

def test_no_supply_step_fails():
    with pytest.raises(MeasurementError, match="steps by"):
        evaluate(response(first_order(0.35, 86e-9), step=1e-3))


def test_run_too_short_fails():
    with pytest.raises(MeasurementError, match="ends less than"):
        evaluate(response(first_order(0.35, 86e-9), stop=1.2e-6))


def test_step_too_early_fails():
    time, vdd, core = response(first_order(0.35, 86e-9))
    with pytest.raises(MeasurementError, match="starts less than"):
        evaluate((time[time >= 80e-9], vdd[time >= 80e-9], core[time >= 80e-9]))


def test_nan_fails():
    time, vdd, core = response(first_order(0.35, 86e-9))
    core[500] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        evaluate((time, vdd, core))


# ---------------------------------------------------------------- raw files and post

def write_raw(path, waves):
    """ngspice binary raw file of one transient, as the loop bench writes it."""
    time, vdd, core = waves
    lines = ["Title: loop bench of nookcoil-lna",
             "Date: Thu Dec 24 04:37:26  2026",
             "Plotname: Transient Analysis",
             "Flags: real",
             "No. Variables: 3",
             f"No. Points: {time.size}",
             "Variables:",
             "\t0\ttime\ttime",
             "\t1\tv(vdd)\tvoltage",
             "\t2\ti(vsense)\tcurrent",
             "Binary:"]
    data = np.column_stack([time, vdd, core]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


def test_post_prints_every_figure(tmp_path, capsys):
    write_raw(tmp_path / "loop.raw", response(second_order(0.35, 0.3, 100e-9)))
    assert post.main(["loop", "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert [line.split(" = ")[0] for line in lines] == NAMES
    assert float(lines[4].split(" = ")[1]) == pytest.approx(overshoot_share(0.3), rel=1e-3)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        loop.read_step(tmp_path / "loop.raw")
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "loop.raw").write_bytes(b"Title: loop\nNo. Variables: x\n\x00\x17garbage")
    with pytest.raises(MeasurementError):
        loop.read_step(tmp_path / "loop.raw")
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "loop.raw", response(first_order(0.35, 86e-9)))
    data = (tmp_path / "loop.raw").read_bytes()
    (tmp_path / "loop.raw").write_bytes(data[: len(data) // 2])
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1


def test_missing_vector_fails(tmp_path):
    time, vdd, _ = response(first_order(0.35, 86e-9))
    lines = ["Title: loop bench of nookcoil-lna", "Date: Thu Dec 24 04:37:26  2026",
             "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2",
             f"No. Points: {time.size}", "Variables:", "\t0\ttime\ttime",
             "\t1\tv(vdd)\tvoltage", "Binary:"]
    data = np.column_stack([time, vdd]).astype("<f8")
    (tmp_path / "loop.raw").write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())
    with pytest.raises(MeasurementError, match="no vector"):
        loop.read_step(tmp_path / "loop.raw")


# ---------------------------------------------------------------- ngspice

def test_rlc_step_response(simulate, post):
    """Series R-L into shunt R-C: the overshoot share and the ratio of successive peaks
    are both exp(-pi zeta / sqrt(1 - zeta^2))."""
    inductance, capacitance, series, load = 1e-6, 1e-9, 16.5, 400
    omega = math.sqrt((1 + series / load) / (inductance * capacitance))
    zeta = (series / inductance + 1 / (load * capacitance)) / (2 * omega)
    result = post("loop", "--dir", simulate("loop_rlc"))
    assert result.returncode == 0, result.stderr
    assert result.figures["supply_step_mv"] == pytest.approx(-30, rel=1e-6)
    assert result.figures["step_change_pct"] == pytest.approx(2.5, rel=1e-4)
    assert result.figures["overshoot_pct"] == pytest.approx(100 * overshoot_share(zeta), rel=0.01)
    assert result.figures["ringing"] == pytest.approx(overshoot_share(zeta), rel=0.01)
