# ----------------------------------------------------------------------------
# test_band.py  spot values and worst values over a band
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from nookcoil import noise, sparams
from nookcoil.band import band_max, band_min, band_values, value_at
from nookcoil.errors import MeasurementError

LOW, HIGH = 2.40e9, 2.48e9

# 10 MHz steps with both band edges on sweep points
SWEEP = np.linspace(2.30e9, 2.58e9, 29)


def band_shape(frequency, at_low, at_high, near, elsewhere):
    """A ramp from at_low to at_high across the band, near within 20 MHz outside it."""
    inside = (frequency >= LOW) & (frequency <= HIGH)
    ramp = at_low + (at_high - at_low) * (frequency - LOW) / (HIGH - LOW)
    close = ((frequency >= LOW - 20e6) & (frequency < LOW)) | ((frequency > HIGH) & (frequency <= HIGH + 20e6))
    return np.where(inside, ramp, np.where(close, near, elsewhere))


ORDERS = pytest.mark.parametrize("worst_last", [False, True], ids=["worst_first", "worst_last"])


# ---------------------------------------------------------------- spot values

def test_value_at_interpolates():
    frequency = np.array([1e9, 2e9, 3e9])
    assert value_at(frequency, np.array([1.0, 3.0, -1.0]), 1.25e9) == pytest.approx(1.5)
    assert value_at(frequency, np.array([1.0, 3.0, -1.0]), 2.75e9) == pytest.approx(0.0)
    assert value_at(frequency, np.array([1j, 3j, 0]), 1.5e9) == pytest.approx(2j)
    assert value_at(frequency, np.array([1.0, 3.0, -1.0]), 3e9) == -1.0


@pytest.mark.parametrize("point", [0.99e9, 3.01e9])
def test_value_outside_sweep_fails(point):
    with pytest.raises(MeasurementError, match="outside the sweep"):
        value_at(np.array([1e9, 2e9, 3e9]), np.array([1.0, 2.0, 3.0]), point)


# ---------------------------------------------------------------- band limits

@ORDERS
def test_band_max_and_min_in_both_orders(worst_last):
    at_low, at_high = (1.0, 2.0) if worst_last else (2.0, 1.0)
    peaks = band_shape(SWEEP, at_low, at_high, near=5.0, elsewhere=0.0)
    dips = band_shape(SWEEP, at_low, at_high, near=-5.0, elsewhere=3.0)

    assert band_max(SWEEP, peaks, LOW, HIGH) == 2.0
    assert band_min(SWEEP, dips, LOW, HIGH) == 1.0


def test_edges_between_sweep_points():
    # values equal to the frequency in GHz, so each edge reads its own frequency
    points, values = band_values(SWEEP, SWEEP / 1e9, 2.405e9, 2.475e9)

    assert points[0] == 2.405e9 and points[-1] == 2.475e9
    assert band_max(SWEEP, SWEEP / 1e9, 2.405e9, 2.475e9) == pytest.approx(2.475, abs=1e-12)
    assert band_min(SWEEP, SWEEP / 1e9, 2.405e9, 2.475e9) == pytest.approx(2.405, abs=1e-12)
    assert np.all(np.diff(points) >= 0)


def test_single_sweep_point_inside_band():
    frequency = np.array([2.35e9, 2.44e9, 2.55e9])
    assert band_max(frequency, np.array([0.0, 1.0, 0.0]), LOW, HIGH) == pytest.approx(1.0)
    assert band_min(frequency, np.array([1.0, 0.0, 1.0]), LOW, HIGH) == pytest.approx(0.0)


@pytest.mark.parametrize("low, high, message", [
    (HIGH, LOW, "is empty"),
    (LOW, LOW, "is empty"),
    (2.25e9, HIGH, "does not cover"),
    (LOW, 2.60e9, "does not cover"),
    (2.401e9, 2.409e9, "no sweep point"),
])
def test_bad_band_fails(low, high, message):
    with pytest.raises(MeasurementError, match=message):
        band_max(SWEEP, SWEEP, low, high)


def test_bad_sweep_fails():
    values = np.ones(SWEEP.size)
    with pytest.raises(MeasurementError, match="NaN"):
        band_max(SWEEP, np.where(SWEEP == 2.44e9, np.nan, values), LOW, HIGH)
    with pytest.raises(MeasurementError, match="rising"):
        band_max(SWEEP[::-1], values, LOW, HIGH)
    with pytest.raises(MeasurementError, match="shape"):
        band_max(SWEEP, values[1:], LOW, HIGH)


# ---------------------------------------------------------------- bench figures

def network(frequency, s11, s21, s12, s22):
    """A two-port built through the port voltages of the two runs."""
    return sparams.two_port(frequency, ((1 + s11) / 2, s21 / 2), (s12 / 2, (1 + s22) / 2))


@ORDERS
def test_reflection_worst_in_band(worst_last):
    frequency = np.union1d(np.geomspace(0.1e9, 10e9, 201), SWEEP)
    at_low, at_high = (0.1, 0.3) if worst_last else (0.3, 0.1)
    s11 = band_shape(frequency, at_low, at_high, near=0.9, elsewhere=0.05)
    s22 = band_shape(frequency, at_high / 2, at_low / 2, near=0.9, elsewhere=0.05)

    figures = sparams.figures(network(frequency, s11, np.full(frequency.size, 4.0),
                                      np.full(frequency.size, 0.01), s22))
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.15), abs=1e-9)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-9)
    assert figures["s12_db"] == pytest.approx(-40.0, abs=1e-9)


@ORDERS
def test_stability_worst_in_range(worst_last):
    # S11 = S22 = 0 and S21 S12 = x give K = (1 + x^2) / 2x and |delta| = x
    frequency = np.concatenate(([0.05e9, 0.09e9], np.geomspace(0.1e9, 10e9, 201), [11e9, 20e9]))
    inside = (frequency >= 0.1e9) & (frequency <= 10e9)
    ramp = 0.2 + 0.2 * np.log10(frequency / 0.1e9) / 2
    product = np.where(inside, ramp if worst_last else 0.6 - ramp, 0.9)
    zero = np.zeros(frequency.size)

    figures = sparams.figures(network(frequency, zero, 10 * product, np.full(frequency.size, 0.1), zero))
    assert figures["k_min"] == pytest.approx(1.16 / 0.8, rel=1e-9)
    assert figures["delta_max"] == pytest.approx(0.4, rel=1e-9)


@ORDERS
def test_noise_figure_worst_in_band(worst_last):
    at_low, at_high = (2.0, 2.5) if worst_last else (2.5, 2.0)
    factor = band_shape(SWEEP, at_low, at_high, near=10.0, elsewhere=1.5)
    gain_squared = 7.3
    port = np.full(SWEEP.size, 4 * BOLTZMANN * 290 * 50 * gain_squared)
    device = (factor - 1) * port
    run = noise.NoiseRun(SWEEP, (port + device) / gain_squared, port + device,
                         {"r1": port, "xdut.r5": device})

    figures = noise.figures(run)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2.25), abs=1e-9)
    assert figures["port_noise_temp_k"] == pytest.approx(290.0, rel=1e-12)
