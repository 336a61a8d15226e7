# ----------------------------------------------------------------------------
# test_tone.py  fundamental of a transient and the tone figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nookcoil import tone
from nookcoil.errors import MeasurementError
from nookcoil.raw import read_raw

TONE_HZ = 2.44e9


def uneven_time(stop, seed=1):
    """Time steps drawn from 1 to 9 ps, as a transient with tmax of 10 ps might take."""
    steps = np.random.default_rng(seed).uniform(1e-12, 9e-12, int(stop / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# ---------------------------------------------------------------- fundamental

@pytest.mark.parametrize("amplitude, phase", [(0.3, 0.7), (0.05, -2.5), (1.2, math.pi)])
def test_sine_with_uneven_steps(amplitude, phase):
    time = uneven_time(101e-9)
    omega = 2 * np.pi * TONE_HZ
    signal = (amplitude * np.cos(omega * time + phase) + 0.1
              + 0.05 * np.cos(2 * omega * time) + 0.02 * np.sin(3 * omega * time))

    result = tone.fundamental(time, signal)
    assert abs(result) == pytest.approx(amplitude, rel=1e-5)
    assert abs(np.angle(result * np.exp(-1j * phase))) < 1e-5


def test_only_the_last_periods_count():
    time = uneven_time(101e-9)
    amplitude = np.where(time < 55e-9, 1.0, 0.3)
    signal = amplitude * np.sin(2 * np.pi * TONE_HZ * time)

    assert abs(tone.fundamental(time, signal)) == pytest.approx(0.3, rel=1e-5)


def test_record_of_exactly_the_window():
    time = np.linspace(0, 100 / TONE_HZ, 6401)
    signal = 0.5 * np.cos(2 * np.pi * TONE_HZ * time)

    assert tone.fundamental(time, signal) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("stop", [30e-9, 40.9e-9])
def test_short_record_fails(stop):
    time = uneven_time(stop)
    with pytest.raises(MeasurementError, match="fewer than the 100-period window"):
        tone.fundamental(time, np.sin(2 * np.pi * TONE_HZ * time))


def test_bad_time_fails():
    time = uneven_time(101e-9)
    signal = np.sin(2 * np.pi * TONE_HZ * time)
    with pytest.raises(MeasurementError, match="rising"):
        tone.fundamental(time[::-1], signal)
    with pytest.raises(MeasurementError, match="differ in length"):
        tone.fundamental(time, signal[1:])


def test_transducer_gain():
    assert tone.transducer_gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert tone.transducer_gain_db(1j, 0.2) == pytest.approx(20.0, abs=1e-12)


# ---------------------------------------------------------------- cubic stage

# half the EMF reaches the input, so 2 V2 / E is 0.1 S times 25 ohm, and the
# cubic term of -20 A/V^3 at 25.1 mV peak compresses the fundamental
LINEAR_DB = 20 * math.log10(0.1 * 25)
COMPRESSION_DB = 20 * math.log10(1 - 0.75 * 200 * (50.2e-3 / 2) ** 2)


def test_cubic_stage(simulate):
    folder = simulate("tone_cubic")
    figures = tone.figures(folder / "tone.raw", folder / "tone_ac.raw")

    assert figures["s21_db"] == pytest.approx(LINEAR_DB, abs=1e-9)
    assert figures["gain_db"] == pytest.approx(LINEAR_DB + COMPRESSION_DB, abs=1e-4)
    assert figures["deviation_db"] == pytest.approx(COMPRESSION_DB, abs=1e-4)


def test_cubic_stage_phase_against_ac(simulate):
    folder = simulate("tone_cubic")
    transient = read_raw(folder / "tone.raw")
    small = read_raw(folder / "tone_ac.raw").vector("v(p2)")[0]
    output = tone.fundamental(transient.real("time"), transient.real("v(p2)"))

    # the source is E sin(wt), a phasor of -j E
    ratio = output / (-1j * tone.TONE_EMF * small)
    assert abs(np.angle(ratio)) < 1e-4
    assert 20 * math.log10(abs(ratio)) == pytest.approx(COMPRESSION_DB, abs=1e-4)


def test_post_tone(copy_run, post):
    folder = copy_run("tone_cubic")

    result = post("tone", "--dir", folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["deviation_db"] == pytest.approx(COMPRESSION_DB, abs=1e-4)

    result = post("tone", "--dir", folder, "--periods", "300")
    assert result.returncode != 0
    assert "300-period window" in result.stderr

    (folder / "tone.raw").unlink()
    result = post("tone", "--dir", folder)
    assert result.returncode != 0
    assert "missing" in result.stderr


# ---------------------------------------------------------------- second harmonic

@pytest.mark.parametrize("ratio", [0.05, 0.3])
def test_second_harmonic_of_known_ratio(ratio):
    time = uneven_time(101e-9)
    omega = 2 * np.pi * TONE_HZ
    signal = 0.4 * np.cos(omega * time + 0.3) + ratio * 0.4 * np.sin(2 * omega * time) + 0.02

    assert tone.harmonic_dbc(time, signal) == pytest.approx(20 * math.log10(ratio), abs=1e-4)


def test_second_harmonic_is_against_the_fundamental():
    time = uneven_time(101e-9)
    omega = 2 * np.pi * TONE_HZ
    signal = 0.05 * np.cos(omega * time) + 0.2 * np.cos(2 * omega * time)

    assert tone.harmonic_dbc(time, signal) == pytest.approx(20 * math.log10(4), abs=1e-4)


@pytest.mark.parametrize("multiple", [1.5, 2.5, 3])
def test_tone_outside_the_second_harmonic_bin_is_not_counted(multiple):
    time = uneven_time(101e-9)
    omega = 2 * np.pi * TONE_HZ
    signal = 0.4 * np.cos(omega * time) + 0.1 * np.cos(multiple * omega * time)

    assert tone.harmonic_dbc(time, signal) < -90


def test_coarse_record_fails_for_the_harmonic():
    time = np.arange(0, 101e-9, 12e-12)
    signal = np.cos(2 * np.pi * TONE_HZ * time)
    with pytest.raises(MeasurementError, match="too coarse for harmonic 2"):
        tone.harmonic_dbc(time, signal)


def test_harmonic_with_missing_data_fails():
    time = uneven_time(101e-9)
    signal = np.cos(2 * np.pi * TONE_HZ * time)
    signal[len(signal) // 2:] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        tone.harmonic_dbc(time, signal)
    with pytest.raises(MeasurementError, match="zero"):
        tone.harmonic_dbc(time, np.zeros_like(time))
    with pytest.raises(MeasurementError, match="fewer than the 100-period window"):
        tone.harmonic_dbc(time[time < 30e-9], np.cos(2 * np.pi * TONE_HZ * time[time < 30e-9]))


# the square term gives 0.5 g2 A^2 at twice the tone beside g1 A at the tone
SQUARE_HD2_DBC = 20 * math.log10(0.4 * (50.2e-3 / 2) / (2 * 0.1))


def test_square_stage(simulate):
    folder = simulate("tone_square")
    figures = tone.figures(folder / "tone.raw", folder / "tone_ac.raw")

    assert figures["hd2_dbc"] == pytest.approx(SQUARE_HD2_DBC, abs=1e-3)
    assert figures["deviation_db"] == pytest.approx(0.0, abs=1e-4)


def test_post_tone_prints_the_second_harmonic(copy_run, post):
    result = post("tone", "--dir", copy_run("tone_square"))
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["gain_db", "s21_db", "deviation_db", "hd2_dbc"]
    assert result.figures["hd2_dbc"] == pytest.approx(SQUARE_HD2_DBC, abs=1e-3)

    result = post("tone", "--dir", copy_run("tone_cubic"))
    assert result.returncode == 0, result.stderr
    assert result.figures["hd2_dbc"] < -90
