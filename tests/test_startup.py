# ----------------------------------------------------------------------------
# test_startup.py  start-up figures on synthetic waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from nookcoil import post, startup
from nookcoil.errors import MeasurementError

VDD = 1.2
RAMP = 100e-9
FALL = 20.5e-6
RISE = 25.5e-6
EDGE = 2e-9
STOP = 28e-6
SLOW_RAMP = 1e-3
SLOW_STOP = 1.025e-3

NAMES = ["settle_error_pct", "settle_time_us", "power_mw", "core_current_ma",
         "bias_current_ma", "off_current_ua", "enable_settle_error_pct",
         "enable_settle_time_us", "slow_ramp_error_pct"]
CORE = 3.2e-3
BIAS = 0.33e-3
# en crosses half supply halfway up its edge
RISE_CROSSING = RISE + EDGE / 2


# ---------------------------------------------------------------- waveforms

def steps(time, start, levels):
    """Piecewise-constant wave with (from, value) steps after start, zero before."""
    wave = np.zeros_like(time)
    for moment, value in levels:
        wave[time >= moment] = value
    wave[time < start] = 0.0
    return wave


def sequence(settled=(3.2e-3, 0.33e-3), final=(3.2e-3, 0.33e-3), again=(3.2e-3, 0.33e-3),
             off=50e-9, stop=STOP, toggle=True):
    """Currents of the 100 ns ramp run: reading A, then F, en low, then reading B."""
    time = np.unique(np.concatenate([np.linspace(0, RAMP, 11),
                                     np.arange(RAMP, stop, 10e-9), [stop],
                                     [FALL, FALL + EDGE, RISE, RISE + EDGE]]))
    time = time[time <= stop]
    vdd = np.interp(time, [0, RAMP, stop], [0, VDD, VDD])
    enable = vdd.copy()
    if toggle:
        enable = np.interp(time, [0, RAMP, FALL, FALL + EDGE, RISE, RISE + EDGE, stop],
                           [0, VDD, VDD, 0, 0, VDD, VDD])
    core = steps(time, RAMP, [(RAMP, settled[0]), (RAMP + 3e-6, final[0]),
                              (FALL, 0.0), (RISE + 1e-6, again[0])])
    bias = steps(time, RAMP, [(RAMP, settled[1]), (RAMP + 3e-6, final[1]),
                              (FALL, off), (RISE + 1e-6, again[1])])
    if not toggle:
        core = steps(time, RAMP, [(RAMP, settled[0]), (RAMP + 3e-6, final[0])])
        bias = steps(time, RAMP, [(RAMP, settled[1]), (RAMP + 3e-6, final[1])])
    return time, vdd, enable, core + bias, core


def shaped(core_shape, bias_shape, step=10e-9):
    """Currents of the 100 ns ramp run as shares of the final values over time.

    Each shape maps the time since the ramp's end, and later since en crosses half
    supply, to a share of its final value.
    """
    time = np.unique(np.concatenate([np.arange(0, STOP, step), [STOP, RAMP, RISE_CROSSING,
                                     FALL, FALL + EDGE, RISE, RISE + EDGE]]))
    vdd = np.interp(time, [0, RAMP, STOP], [0, VDD, VDD])
    enable = np.interp(time, [0, RAMP, FALL, FALL + EDGE, RISE, RISE + EDGE, STOP],
                       [0, VDD, VDD, 0, 0, VDD, VDD])
    first = (time >= RAMP) & (time < FALL)
    again = time >= RISE_CROSSING
    core = np.zeros_like(time)
    bias = np.zeros_like(time)
    core[first] = CORE * core_shape(time[first] - RAMP)
    bias[first] = BIAS * bias_shape(time[first] - RAMP)
    core[again] = CORE * core_shape(time[again] - RISE_CROSSING)
    bias[again] = BIAS * bias_shape(time[again] - RISE_CROSSING)
    bias[(time >= FALL) & ~again] = 50e-9
    return time, vdd, enable, core + bias, core


def first_order(tau):
    return lambda since: 1 - np.exp(-since / tau)


def late(delay):
    return lambda since: np.where(since >= delay, 1.0, 0.5)


def flat(since):
    return np.ones_like(since)


def slow(core=3.2e-3, bias=0.33e-3):
    time = np.unique(np.concatenate([np.linspace(0, SLOW_RAMP, 1001),
                                     np.linspace(SLOW_RAMP, SLOW_STOP, 251)]))
    vdd = np.interp(time, [0, SLOW_RAMP, SLOW_STOP], [0, VDD, VDD])
    current = steps(time, SLOW_RAMP, [(SLOW_RAMP, core)])
    return time, vdd, vdd.copy(), current + steps(time, SLOW_RAMP, [(SLOW_RAMP, bias)]), current


def evaluate(sequence_waves, slow_waves):
    values, final = startup.sequence_figures(startup.Run(*sequence_waves))
    values["slow_ramp_error_pct"] = startup.slow_ramp_error(startup.Run(*slow_waves), final)
    return values


# ---------------------------------------------------------------- raw files

def write_raw(path, waves):
    """ngspice binary raw file of one transient, as the startup bench writes it."""
    time, vdd, enable, supply, core = waves
    vectors = {"v(vdd)": vdd, "v(en_drive)": enable, "i(vdd)": -supply, "i(vsense)": core}
    lines = ["Title: startup bench of nookcoil-lna",
             "Date: Thu Dec 24 04:37:26  2026",
             "Plotname: Transient Analysis",
             "Flags: real",
             f"No. Variables: {len(vectors) + 1}",
             f"No. Points: {time.size}",
             "Variables:",
             "\t0\ttime\ttime"]
    for index, name in enumerate(vectors, start=1):
        lines.append(f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}")
    lines.append("Binary:")
    data = np.column_stack([time, *vectors.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


# ---------------------------------------------------------------- known answer

def test_known_answer():
    values = evaluate(sequence(settled=(3.0e-3, 0.33e-3),
                               again=(3.2e-3 * 1.01, 0.33e-3 * 0.97)),
                      slow(core=3.2e-3 * 0.99))
    assert values["settle_error_pct"] == pytest.approx(6.25, rel=1e-9)
    assert values["power_mw"] == pytest.approx(1.2 * 3.53, rel=1e-9)
    assert values["core_current_ma"] == pytest.approx(3.2, rel=1e-9)
    assert values["bias_current_ma"] == pytest.approx(0.33, rel=1e-9)
    assert values["off_current_ua"] == pytest.approx(0.05, rel=1e-9)
    assert values["enable_settle_error_pct"] == pytest.approx(3.0, rel=1e-9)
    assert values["slow_ramp_error_pct"] == pytest.approx(1.0, rel=1e-9)

    # the core steps into the band one sample before 3 us, bias stays 3 % off after en
    assert values["settle_time_us"] == pytest.approx(3.0, abs=0.01)
    assert values["enable_settle_time_us"] == startup.DEAD_US


@pytest.mark.parametrize("settled, expected", [
    ((3.2e-3 * 0.96, 0.33e-3 * 0.99), 4.0),
    ((3.2e-3 * 0.99, 0.33e-3 * 1.04), 4.0),
])
def test_worse_of_core_and_bias(settled, expected):
    values = evaluate(sequence(settled=settled, again=settled), slow())
    assert values["settle_error_pct"] == pytest.approx(expected, rel=1e-9)
    assert values["enable_settle_error_pct"] == pytest.approx(expected, rel=1e-9)


# ---------------------------------------------------------------- settle time

# 2 % of the final value is reached ln(50) time constants after a first-order start
LN_50 = np.log(50)


@pytest.mark.parametrize("core_tau, bias_tau", [(200e-9, 80e-9), (80e-9, 200e-9)])
def test_first_order_settle_time(core_tau, bias_tau):
    values = evaluate(shaped(first_order(core_tau), first_order(bias_tau)), slow())
    expected = 200e-9 * LN_50 * 1e6
    assert values["settle_time_us"] == pytest.approx(expected, abs=0.002)
    assert values["enable_settle_time_us"] == pytest.approx(expected, abs=0.002)


def test_settle_time_on_fine_steps():
    values = evaluate(shaped(first_order(150e-9), flat, step=1e-9), slow())
    assert values["settle_time_us"] == pytest.approx(0.15 * LN_50, abs=2e-4)
    assert values["enable_settle_time_us"] == pytest.approx(0.15 * LN_50, abs=2e-4)


@pytest.mark.parametrize("core_delay, bias_delay", [(1.5e-6, 0.4e-6), (0.4e-6, 1.5e-6)])
def test_late_edge_reads_late(core_delay, bias_delay):
    values = evaluate(shaped(late(core_delay), late(bias_delay)), slow())
    assert values["settle_time_us"] == pytest.approx(1.5, abs=0.01)
    assert values["enable_settle_time_us"] == pytest.approx(1.5, abs=0.01)


def test_undershoot_and_return_reads_the_return():
    def dip(since):
        return np.where((since > 0.3e-6) & (since < 0.7e-6), 0.9, 1.0)

    values = evaluate(shaped(dip, flat), slow())
    assert values["settle_time_us"] == pytest.approx(0.7, abs=0.01)
    assert values["enable_settle_time_us"] == pytest.approx(0.7, abs=0.01)


def test_never_settling_reads_long():
    def wobble(since):
        return 1 + 0.05 * np.sin(2 * np.pi * since / 0.3e-6)

    values = evaluate(shaped(wobble, flat), slow())
    assert values["settle_time_us"] > 19.9
    assert values["enable_settle_time_us"] > 2.4


def test_never_within_band_after_en_is_dead():
    time, vdd, enable, supply, core = shaped(flat, flat)
    short = (time >= RISE_CROSSING) * 0.05 * CORE
    values = evaluate((time, vdd, enable, supply - short, core - short), slow())
    assert values["settle_time_us"] == 0.0
    assert values["enable_settle_time_us"] == startup.DEAD_US


def test_settled_at_the_ramp_reads_zero():
    values = evaluate(shaped(flat, flat), slow())
    assert values["settle_time_us"] == 0.0
    assert values["enable_settle_time_us"] == 0.0


# ---------------------------------------------------------------- dead bias

def test_dead_final_reads_full_error():
    values = evaluate(sequence(settled=(0.4e-3, 0.05e-3), final=(0.4e-3, 0.05e-3),
                               again=(0.4e-3, 0.05e-3)),
                      slow(core=0.4e-3, bias=0.05e-3))
    assert values["settle_error_pct"] == startup.DEAD_PCT
    assert values["enable_settle_error_pct"] == startup.DEAD_PCT
    assert values["slow_ramp_error_pct"] == startup.DEAD_PCT
    assert values["settle_time_us"] == startup.DEAD_US
    assert values["enable_settle_time_us"] == startup.DEAD_US


def test_dead_after_toggle_reads_full_error():
    values = evaluate(sequence(again=(1e-9, 20e-9)), slow())
    assert values["settle_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["settle_time_us"] == 0.0
    assert values["enable_settle_error_pct"] == startup.DEAD_PCT
    assert values["enable_settle_time_us"] == startup.DEAD_US


def test_dead_after_slow_ramp_reads_full_error():
    values = evaluate(sequence(), slow(core=1e-9, bias=20e-9))
    assert values["slow_ramp_error_pct"] == startup.DEAD_PCT


# ---------------------------------------------------------------- broken runs

def test_run_too_short_fails():
    with pytest.raises(MeasurementError, match="outside the run"):
        evaluate(sequence(stop=27e-6), slow())


def test_missing_toggle_fails():
    with pytest.raises(MeasurementError, match="never falls"):
        evaluate(sequence(toggle=False), slow())


def test_nan_fails():
    waves = list(sequence())
    waves[4] = waves[4].copy()
    waves[4][100] = np.nan
    with pytest.raises(MeasurementError):
        startup.Run(*waves)


# ---------------------------------------------------------------- raw files and post

def test_post_prints_every_figure(tmp_path, capsys):
    write_raw(tmp_path / "startup.raw", sequence(settled=(3.0e-3, 0.33e-3)))
    write_raw(tmp_path / "slowramp.raw", slow())
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert [line.split(" = ")[0] for line in lines] == NAMES
    assert float(lines[0].split(" = ")[1]) == pytest.approx(6.25, rel=1e-5)


def test_missing_raw_fails(tmp_path):
    write_raw(tmp_path / "startup.raw", sequence())
    with pytest.raises(MeasurementError, match="missing"):
        startup.figures(tmp_path / "startup.raw", tmp_path / "slowramp.raw")
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1


def test_garbled_raw_fails(tmp_path):
    write_raw(tmp_path / "slowramp.raw", slow())
    (tmp_path / "startup.raw").write_bytes(b"Title: startup\nNo. Variables: x\n\x00\x17garbage")
    with pytest.raises(MeasurementError):
        startup.figures(tmp_path / "startup.raw", tmp_path / "slowramp.raw")
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "startup.raw", sequence())
    write_raw(tmp_path / "slowramp.raw", slow())
    data = (tmp_path / "startup.raw").read_bytes()
    (tmp_path / "startup.raw").write_bytes(data[: len(data) // 2])
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1


def test_missing_vector_fails(tmp_path):
    time, vdd, enable, supply, core = sequence()
    lines = ["Title: startup bench of nookcoil-lna", "Date: Thu Dec 24 04:37:26  2026",
             "Plotname: Transient Analysis", "Flags: real", "No. Variables: 3",
             f"No. Points: {time.size}", "Variables:", "\t0\ttime\ttime",
             "\t1\tv(vdd)\tvoltage", "\t2\ti(vdd)\tcurrent", "Binary:"]
    data = np.column_stack([time, vdd, -supply]).astype("<f8")
    (tmp_path / "startup.raw").write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())
    write_raw(tmp_path / "slowramp.raw", slow())
    with pytest.raises(MeasurementError, match="no vector"):
        startup.figures(tmp_path / "startup.raw", tmp_path / "slowramp.raw")
