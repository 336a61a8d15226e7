# ----------------------------------------------------------------------------
# test_linearity.py  gain sweep, compression point and two-tone IIP3
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nookcoil import linearity
from nookcoil.errors import MeasurementError

TONES = linearity.TWO_TONES_HZ

# a stage of i = G1 v + G3 v^3 into 25 ohm, driven through a matched 50 ohm source
G1 = 0.1
G3 = -20.0
LOAD_OHMS = 25.0


def input_amplitude(pin_dbm):
    return linearity.emf_for(pin_dbm) / 2


def cubic_gain_db(pin_dbm):
    amplitude = input_amplitude(pin_dbm)
    return 20 * math.log10(LOAD_OHMS * (G1 + 0.75 * G3 * amplitude ** 2))


# input amplitude where G1 + 3/4 G3 A^2 is 1 dB below G1, as available power
CUBIC_P1DB_DBM = 10 * math.log10((1 - 10 ** (-1 / 20)) * 4 / 3 * G1 / abs(G3) * 4 / 400 / 1e-3)

# A_IP3^2 = 4/3 G1/|G3| at the input, whose available power is A^2 / (2 x 50 ohm)
CUBIC_IIP3_DBM = 10 * math.log10(4 / 3 * G1 / abs(G3) / 100 / 1e-3)


def uneven_time(start, stop, seed=2):
    """Steps of 1 to 9 ps, as a transient with a 5 ps maximum step might take."""
    steps = np.random.default_rng(seed).uniform(1e-12, 9e-12, int((stop - start) / 2e-12))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


# ---------------------------------------------------------------- power

def test_power_conversions():
    assert linearity.emf_for(-22) == pytest.approx(50.24e-3, rel=1e-3)
    assert linearity.available_dbm(linearity.emf_for(-31.5)) == pytest.approx(-31.5, abs=1e-12)
    assert linearity.available_dbm(2.0) == pytest.approx(10.0, abs=1e-12)
    assert linearity.delivered_dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert linearity.delivered_dbm(1j * math.sqrt(2)) == pytest.approx(13.0103, abs=1e-4)


# ---------------------------------------------------------------- compression point

SWEEP = np.arange(-40.0, -13.0, 2.0)


def refined(levels, gain):
    levels = list(levels)
    added = linearity.refinement(levels, [gain(level) for level in levels])
    return sorted(levels + added)


def test_known_compression_curve():
    levels = refined(SWEEP, cubic_gain_db)
    point = linearity.compression_point(levels, [cubic_gain_db(level) for level in levels])

    assert point.small_signal_db == pytest.approx(cubic_gain_db(-40), abs=1e-12)
    assert point.input_dbm == pytest.approx(CUBIC_P1DB_DBM, abs=0.05)
    assert point.text() == f"{point.input_dbm:.1f}"


def test_compression_reads_the_same_unsorted():
    levels = refined(SWEEP, cubic_gain_db)
    gains = [cubic_gain_db(level) for level in levels]
    order = np.random.default_rng(3).permutation(len(levels))
    forward = linearity.compression_point(levels, gains)
    shuffled = linearity.compression_point(np.array(levels)[order], np.array(gains)[order])
    backward = linearity.compression_point(levels[::-1], gains[::-1])

    assert shuffled == forward
    assert backward == forward


def test_compression_is_interpolated_between_levels():
    point = linearity.compression_point([-20, -10, -30, -25], [9.5, 8.0, 10.0, 9.95])

    assert point.input_dbm == pytest.approx(-20 + 10 * 0.5 / 1.5, abs=1e-12)


def test_first_crossing_counts():
    point = linearity.compression_point([-30, -28, -26, -24, -22], [10.0, 10.05, 8.5, 9.5, 8.0])

    assert point.input_dbm == pytest.approx(-28 + 2 * 1.05 / 1.55, abs=1e-12)


def test_curve_that_never_compresses():
    levels = np.arange(-40.0, 1.0, 2.0)
    gains = 14.8 - 0.9 * (levels + 40) / 40
    point = linearity.compression_point(levels, gains)

    assert point.input_dbm is None
    assert point.text() == "not reached up to 0 dBm"


def test_gain_exactly_one_db_down_counts():
    point = linearity.compression_point([-40, -38, -36], [12.0, 12.0, 11.0])

    assert point.input_dbm == pytest.approx(-36.0, abs=1e-12)


def test_sweep_starting_in_compression_fails():
    with pytest.raises(MeasurementError, match="does not start at small signal"):
        linearity.compression_point([-40, -38, -36], [12.0, 11.7, 11.0])


@pytest.mark.parametrize("levels, gains, message", [
    ([-40], [12.0], "two or more"),
    ([-40, -38], [12.0], "differ in length"),
    ([-40, -38, -40], [12.0, 12.0, 11.9], "given twice"),
    ([-40, -38, -36], [12.0, float("nan"), 11.0], "NaN"),
])
def test_bad_sweep_fails(levels, gains, message):
    with pytest.raises(MeasurementError, match=message):
        linearity.compression_point(levels, gains)


def test_refinement_where_the_gain_has_moved():
    levels = [-40, -38, -36, -34, -32, -30]
    gains = [15.0, 15.0, 14.9, 14.6, 14.2, 13.5]

    assert linearity.refinement(levels, gains) == [-35.0, -33.0, -31.0]
    assert linearity.refinement(levels[::-1], gains[::-1]) == [-35.0, -33.0, -31.0]
    assert linearity.refinement(sorted(levels + [-35, -33, -31]), [15.0] * 9) == []


def test_refinement_counts_a_rise_as_a_move():
    assert linearity.refinement([-40, -38, -36], [15.0, 15.0, 15.4]) == [-37.0]


def test_slopes():
    levels = [-25, -35, -30]
    powers = [3 * level - 10 for level in levels]
    found = linearity.slopes(levels, powers)

    assert [(low, high) for low, high, _ in found] == [(-35, -30), (-30, -25)]
    assert [slope for _, _, slope in found] == pytest.approx([3.0, 3.0], abs=1e-12)
    assert linearity.slopes([-30, -20], [-60, -40])[0][2] == pytest.approx(2.0, abs=1e-12)


# ---------------------------------------------------------------- sweep bench

def test_sweep_reads_the_level_from_the_source(simulate):
    folder = simulate("sweep_cubic")
    figures = linearity.sweep_figures(folder / "sweep.raw")

    assert figures["pin_dbm"] == pytest.approx(-20, abs=1e-4)
    assert figures["gain_db"] == pytest.approx(cubic_gain_db(-20), abs=1e-4)


def test_post_sweep(copy_run, post):
    folder = copy_run("sweep_cubic")
    result = post("sweep", "--dir", folder)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx({"pin_dbm": -20, "gain_db": cubic_gain_db(-20)}, abs=1e-4)

    (folder / "sweep.raw").unlink()
    result = post("sweep", "--dir", folder)
    assert result.returncode != 0
    assert "missing" in result.stderr


# ---------------------------------------------------------------- two tones

def two_tone_record(pin_dbm, start=50e-9, stop=1.06e-6, steps=None):
    """Source EMF and cubic stage output on uneven steps."""
    time = uneven_time(start, stop) if steps is None else steps
    emf = linearity.emf_for(pin_dbm)
    source = emf * (np.sin(2 * np.pi * TONES[0] * time) + np.sin(2 * np.pi * TONES[1] * time + 1.0))
    drive = source / 2
    return time, source, LOAD_OHMS * (G1 * drive + G3 * drive ** 3)


def cubic_two_tone(pin_dbm):
    """Exact tone and IM3 amplitudes at the output of the cubic stage."""
    amplitude = input_amplitude(pin_dbm)
    fundamental = LOAD_OHMS * abs(G1 * amplitude + 2.25 * G3 * amplitude ** 3)
    product = LOAD_OHMS * 0.75 * abs(G3) * amplitude ** 3
    return linearity.delivered_dbm(fundamental), linearity.delivered_dbm(product)


@pytest.mark.parametrize("pin_dbm", [-40, -30])
def test_cubic_intercept(pin_dbm):
    result = linearity.two_tone(*two_tone_record(pin_dbm))
    fundamental, product = cubic_two_tone(pin_dbm)

    assert result.pin_dbm == pytest.approx(pin_dbm, abs=1e-4)
    assert result.p_fund_dbm == pytest.approx(fundamental, abs=1e-3)
    assert result.p_im3_dbm == pytest.approx(product, abs=1e-3)
    assert result.iip3_dbm == pytest.approx(pin_dbm + (fundamental - product) / 2, abs=1e-3)
    assert result.iip3_dbm == pytest.approx(CUBIC_IIP3_DBM, abs=0.25)


def test_cubic_intercept_closes_on_the_analytic_value_at_low_level():
    assert linearity.two_tone(*two_tone_record(-50)).iip3_dbm == pytest.approx(CUBIC_IIP3_DBM, abs=0.03)


def tones_record(amplitudes):
    """A source of two equal tones and an output with the given amplitudes at f1, f2, 2f1-f2, 2f2-f1."""
    time = uneven_time(50e-9, 1.06e-6)
    frequencies = [*TONES, *linearity.im3_frequencies()]
    source = 0.02 * (np.cos(2 * np.pi * TONES[0] * time) + np.cos(2 * np.pi * TONES[1] * time))
    output = sum(value * np.cos(2 * np.pi * frequency * time + 0.4 * index)
                 for index, (value, frequency) in enumerate(zip(amplitudes, frequencies)))
    return time, source, output


@pytest.mark.parametrize("amplitudes", [(0.1, 0.2, 1e-3, 4e-3), (0.2, 0.1, 4e-3, 1e-3)])
def test_weaker_tone_and_stronger_product_are_taken(amplitudes):
    result = linearity.two_tone(*tones_record(amplitudes))

    assert result.p_fund_dbm == pytest.approx(linearity.delivered_dbm(0.1), abs=1e-4)
    assert result.p_im3_dbm == pytest.approx(linearity.delivered_dbm(4e-3), abs=1e-4)


def test_window_that_is_not_coherent_fails():
    record = two_tone_record(-30)
    with pytest.raises(MeasurementError, match="not a whole number"):
        linearity.two_tone(*record, window=0.9995e-6)
    with pytest.raises(MeasurementError, match="not a whole number"):
        linearity.two_tone(*record, window=0.5e-6)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="short of 60 ns to settle"):
        linearity.two_tone(*two_tone_record(-30, stop=0.9e-6))
    with pytest.raises(MeasurementError, match="short of 60 ns to settle"):
        linearity.two_tone(*two_tone_record(-30, start=0.0, stop=1.03e-6))


def test_coarse_record_fails():
    steps = np.arange(50e-9, 1.06e-6 + 1e-15, 25e-12)
    with pytest.raises(MeasurementError, match="record steps reach"):
        linearity.two_tone(*two_tone_record(-30, steps=steps))


def test_unequal_source_tones_fail():
    time, source, output = two_tone_record(-30)
    source = source + 0.01 * linearity.emf_for(-30) * np.sin(2 * np.pi * TONES[1] * time)
    with pytest.raises(MeasurementError, match="source tones differ"):
        linearity.two_tone(time, source, output)


@pytest.mark.parametrize("amplitudes", [(0.1, 0.1, 0.0, 1e-3), (0.1, 0.1, 1e-3, 0.0), (0.0, 0.1, 1e-3, 1e-3)])
def test_missing_tone_or_product_fails(amplitudes):
    with pytest.raises(MeasurementError, match="above the bins around it"):
        linearity.two_tone(*tones_record(amplitudes))


def test_cubic_stage_deck(simulate):
    folder = simulate("twotone_cubic")
    figures = linearity.two_tone_figures(folder / "twotone.raw")
    fundamental, product = cubic_two_tone(-30)

    assert figures["pin_dbm"] == pytest.approx(-30, abs=1e-4)
    assert figures["p_fund_dbm"] == pytest.approx(fundamental, abs=1e-3)
    assert figures["p_im3_dbm"] == pytest.approx(product, abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(CUBIC_IIP3_DBM, abs=0.25)


def test_post_twotone(copy_run, post):
    folder = copy_run("twotone_cubic")
    result = post("twotone", "--dir", folder)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["pin_dbm", "p_fund_dbm", "p_im3_dbm", "iip3_dbm"]

    result = post("twotone", "--dir", folder, "--window", "999.5")
    assert result.returncode != 0
    assert "not a whole number" in result.stderr

    result = post("twotone", "--dir", folder, "--settle", "100")
    assert result.returncode != 0
    assert "short of 100 ns to settle" in result.stderr

    (folder / "twotone.raw").unlink()
    result = post("twotone", "--dir", folder)
    assert result.returncode != 0
    assert "missing" in result.stderr
