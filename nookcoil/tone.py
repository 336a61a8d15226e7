# ----------------------------------------------------------------------------
# tone.py  large-signal gain from a single-tone transient
# ----------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import CubicSpline

from nookcoil.band import value_at
from nookcoil.errors import MeasurementError
from nookcoil.raw import read_raw

TONE_HZ = 2.44e9
TONE_EMF = 50.2e-3
WINDOW_PERIODS = 100
SAMPLES_PER_PERIOD = 64


def fundamental(time, signal, frequency=TONE_HZ, periods=WINDOW_PERIODS,
                samples=SAMPLES_PER_PERIOD):
    """Complex peak amplitude at frequency over the last whole periods.

    The phase is referred to t = 0 in the cosine convention of AC analysis,
    so A cos(2 pi f t + phi) gives A exp(j phi).
    """
    time = np.asarray(time, dtype=float).real
    signal = np.asarray(signal, dtype=float).real
    if time.shape != signal.shape or time.size < 4:
        raise MeasurementError("time and signal differ in length or are too short")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly rising")
    if periods < 1:
        raise MeasurementError("the window needs at least one period")

    span = periods / frequency
    start = time[-1] - span
    held = (time[-1] - time[0]) * frequency
    if start < time[0] - 1e-9 / frequency:
        raise MeasurementError(
            f"record holds {held:.2f} periods, fewer than the {periods}-period window")

    # Resample with a cubic spline, because linear interpolation between
    # uneven transient steps attenuates the tone by up to a few tenths of a dB.
    first = max(np.searchsorted(time, start) - 2, 0)
    spline = CubicSpline(time[first:], signal[first:])
    grid = start + np.arange(periods * samples) * (span / (periods * samples))
    grid[0] = max(grid[0], time[0])
    spectrum = np.fft.rfft(spline(grid))
    return 2 * spectrum[periods] / grid.size * np.exp(-2j * np.pi * frequency * start)


def transducer_gain_db(output, emf):
    """20 log10(2 |V_out| / E) into a load equal to the source resistance."""
    return float(20 * np.log10(2 * np.abs(output) / emf))


def figures(tone_path, ac_path, frequency=TONE_HZ, emf=TONE_EMF, periods=WINDOW_PERIODS):
    """The tone bench figures, in print order."""
    tone = read_raw(tone_path)
    output = fundamental(tone.real("time"), tone.real("v(p2)"), frequency, periods)
    ac = read_raw(ac_path)
    small = _spot(ac.real("frequency"), ac.vector("v(p2)"), frequency, ac_path)
    gain = transducer_gain_db(output, emf)
    s21 = transducer_gain_db(small, 1.0)
    return {"gain_db": gain, "s21_db": s21, "deviation_db": gain - s21}


def _spot(frequency, values, point, path):
    if frequency.size == 1:
        if abs(frequency[0] - point) > 1e-6 * point:
            raise MeasurementError(f"{path}: AC point at {frequency[0]:.6g} Hz, not {point:.6g} Hz")
        return complex(values[0])
    return value_at(frequency, values, point)
