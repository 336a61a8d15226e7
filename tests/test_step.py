# ----------------------------------------------------------------------------
# test_step.py  settling, gains and currents of the gain-step bench
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nookcoil import step
from nookcoil.errors import MeasurementError, RawFileError
from conftest import CASES

TONE_HZ = 2.44e9
STEP_DB = 15.0


def uneven_time(stop, seed=2):
    steps = np.random.default_rng(seed).uniform(2e-12, 9e-12, int(stop / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def expected_settle(delay, tau, falling):
    """Delay plus the time an exponential step of 15 dB takes to come within 1 dB."""
    ratio = 10 ** (STEP_DB / 20)
    if falling:
        return delay + tau * math.log((ratio - 1) / (10 ** (1 / 20) - 1))
    return delay + tau * math.log((1 - 1 / ratio) / (1 - 10 ** (-1 / 20)))


def synthetic_figures(run, static):
    return step.step_figures(run / "step.raw", static / "step_ac_high.raw", static / "step_ac_low.raw",
                             "v(xcore.vcas)", 1.2)


# ---------------------------------------------------------------- envelope

def test_envelope_of_steady_tone_with_harmonics():
    time = uneven_time(20e-9)
    omega = 2 * np.pi * TONE_HZ
    signal = 0.3 * np.cos(omega * time + 0.4) + 0.05 * np.cos(2 * omega * time) + 0.02

    centres, amplitude = step.envelope(time, signal)
    assert centres.size == int(20e-9 * TONE_HZ)
    assert np.allclose(amplitude, 0.3, rtol=1e-4)


def test_period_mean_leaves_out_the_tone():
    time = uneven_time(20e-9)
    signal = 1.2 + 0.002 * np.cos(2 * np.pi * TONE_HZ * time + 0.4) + 1e-3 * (time > 10e-9)

    centres, mean = step.period_mean(time, signal)
    assert np.allclose(mean[centres < 9.5e-9], 1.2, atol=2e-6)
    assert np.allclose(mean[centres > 10.5e-9], 1.201, atol=2e-6)


@pytest.mark.parametrize("time, signal, message", [
    (np.array([0.0, 1e-12, 1e-12, 3e-12, 4e-12]), np.zeros(5), "strictly rising"),
    (np.linspace(0, 1e-9, 50), np.full(50, np.nan), "NaN"),
    (np.linspace(0, 0.2e-9, 50), np.zeros(50), "shorter than one period"),
])
def test_bad_record_fails(time, signal, message):
    with pytest.raises(MeasurementError, match=message):
        step.envelope(time, signal)


# ---------------------------------------------------------------- settle time

def exponential_envelope(start, stop, delay, tau, falling):
    """Envelope periods of a 15 dB step that starts delay after start."""
    centres = start - 10e-9 + (np.arange(int((stop - start + 10e-9) * TONE_HZ)) + 0.5) / TONE_HZ
    high, low = 1.0, 10 ** (-STEP_DB / 20)
    begin, end = (high, low) if falling else (low, high)
    moving = np.clip(centres - start - delay, 0, None)
    amplitude = end + (begin - end) * np.exp(-moving / tau)
    return centres, amplitude


@pytest.mark.parametrize("falling, delay, tau", [(True, 150e-9, 10e-9), (False, 150e-9, 10e-9),
                                                 (True, 60e-9, 30e-9), (False, 90e-9, 5e-9)])
def test_settle_time_of_exponential_step(falling, delay, tau):
    centres, amplitude = exponential_envelope(100e-9, 600e-9, delay, tau, falling)

    settled = step.settle_time(centres, amplitude, 100e-9, 600e-9)
    assert settled == pytest.approx(expected_settle(delay, tau, falling), abs=0.5e-9)


def test_settle_time_measured_from_its_own_request():
    centres, amplitude = exponential_envelope(100e-9, 600e-9, 150e-9, 10e-9, True)

    early = step.settle_time(centres, amplitude, 100e-9, 600e-9)
    late = step.settle_time(centres, amplitude, 140e-9, 600e-9)
    assert early - late == pytest.approx(40e-9, abs=0.5e-9)


def test_envelope_inside_the_band_settles_at_once():
    centres, amplitude = exponential_envelope(100e-9, 600e-9, 50e-9, 10e-9, True)
    amplitude = 1 + 0.05 * (amplitude - amplitude[-1])

    assert step.settle_time(centres, amplitude, 100e-9, 600e-9) == 0.0


def test_envelope_still_moving_at_the_end_fails():
    centres, amplitude = exponential_envelope(100e-9, 600e-9, 150e-9, 10e-9, True)
    amplitude[-1] *= 2

    with pytest.raises(MeasurementError, match="still outside 1 dB"):
        step.settle_time(centres, amplitude, 100e-9, 600e-9)


# ---------------------------------------------------------------- request

def test_request_edges_interpolated():
    time = np.array([0, 10, 20, 30, 40, 50]) * 1e-9
    request = np.array([0, 0, 1.2, 1.2, 0, 0])

    rise, fall = step.request_edges(time, request, 0.6)
    assert rise == pytest.approx(15e-9)
    assert fall == pytest.approx(35e-9)


@pytest.mark.parametrize("levels", [[1.2, 1.2, 0, 0, 1.2, 1.2], [0, 0, 1.2, 1.2, 1.2, 1.2],
                                     [0, 1.2, 0, 1.2, 0, 0]])
def test_request_out_of_sequence_fails(levels):
    with pytest.raises(MeasurementError, match="rise once and then fall once"):
        step.request_edges(np.arange(6) * 1e-9, np.array(levels, dtype=float), 0.6)


# ---------------------------------------------------------------- bench figures

def test_figures_of_synthetic_step(simulate):
    figures = synthetic_figures(simulate("step_synthetic"), simulate("step_static"))

    assert figures["settle_low_ns"] == pytest.approx(expected_settle(50, 10, True), abs=0.5)
    assert figures["settle_high_ns"] == pytest.approx(expected_settle(30, 20, False), abs=0.5)
    assert figures["vcas_excursion_mv"] == pytest.approx(12, abs=0.1)
    # the bump's peak falls on a period boundary, 366 periods in
    assert figures["vcas_shift_mv"] == pytest.approx(12 * (1 - 0.5 / (TONE_HZ * 1e-9)), abs=0.1)
    assert figures["low_gain_error_db"] == pytest.approx(-0.3, abs=0.01)
    assert figures["high_gain_error_db"] == pytest.approx(0.2, abs=0.01)
    assert figures["low_current_ma"] == pytest.approx(3.9, abs=0.005)
    assert figures["high_current_ma"] == pytest.approx(4.0, abs=0.005)
    assert figures["current_change_pct"] == pytest.approx(-2.5, abs=0.15)


def test_missing_raw_fails(simulate, tmp_path):
    with pytest.raises(RawFileError, match="missing"):
        synthetic_figures(tmp_path, simulate("step_static"))


def test_garbled_raw_fails(copy_run, simulate):
    run = copy_run("step_synthetic")
    data = (run / "step.raw").read_bytes()
    (run / "step.raw").write_bytes(data[:len(data) // 3])

    with pytest.raises(RawFileError):
        synthetic_figures(run, simulate("step_static"))


def test_transient_in_place_of_static_run_fails(copy_run, simulate):
    static = copy_run("step_static")
    (static / "step_ac_low.raw").write_bytes((simulate("step_synthetic") / "step.raw").read_bytes())

    with pytest.raises(MeasurementError, match="no vector .frequency."):
        synthetic_figures(simulate("step_synthetic"), static)


# ---------------------------------------------------------------- cascode gate net

SCHEMATIC = """
.subckt lna_core rf_in lg_in gate source drain rf_out en main_on dump_on vdd vss
Xinput gate source drain main_g dump_g vcas vdump vss lna_input
Xbias iref gate vcas en vdd vss bias_gate
.ends lna_core
"""


def test_schematic_names_vcas():
    assert step.cascode_gate_net(SCHEMATIC) == "vcas"


def test_flat_netlist_cascode_gate_found():
    text = (CASES / "step_flat_core.spice").read_text()
    assert step.cascode_gate_net(text) == "a_120_40#"


def test_flat_netlist_without_unique_cascode_gate_fails():
    text = (CASES / "step_flat_core.spice").read_text()
    text = text.replace("XMDA a_80_80# a_9_9#", "XMDA a_80_80# a_7_7#")
    with pytest.raises(MeasurementError, match="not unique"):
        step.cascode_gate_net(text)


def test_netlist_without_core_fails():
    with pytest.raises(MeasurementError, match="no subcircuit lna_core"):
        step.cascode_gate_net(".subckt other a b\n.ends other\n")
