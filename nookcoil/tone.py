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
HARMONIC_POINTS = 20


def fundamental(time, signal, frequency=TONE_HZ, periods=WINDOW_PERIODS,
                samples=SAMPLES_PER_PERIOD):
    """Complex peak amplitude at frequency over the last whole periods.

    The phase is referred to t = 0 in the cosine convention of AC analysis,
    so A cos(2 pi f t + phi) gives A exp(j phi).
    """
    return harmonics(time, signal, (1,), frequency, periods, samples)[0]


def harmonics(time, signal, orders, frequency=TONE_HZ, periods=WINDOW_PERIODS,
              samples=SAMPLES_PER_PERIOD):
    """Complex peak amplitudes at the given multiples of frequency, as fundamental gives them."""
    time = np.asarray(time, dtype=float).real
    signal = np.asarray(signal, dtype=float).real
    if time.shape != signal.shape or time.size < 4:
        raise MeasurementError("time and signal differ in length or are too short")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly rising")
    if periods < 1:
        raise MeasurementError("the window needs at least one period")
    if any(order < 1 or 2 * order >= samples for order in orders):
        raise MeasurementError(f"harmonic orders {list(orders)} do not fit {samples} samples a period")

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
    return [2 * spectrum[order * periods] / grid.size * np.exp(-2j * np.pi * order * frequency * start)
            for order in orders]


def harmonic_dbc(time, signal, order=2, frequency=TONE_HZ, periods=WINDOW_PERIODS):
    """Level of one harmonic against the fundamental, in dBc."""
    time = np.asarray(time, dtype=float).real
    signal = np.asarray(signal, dtype=float).real
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("signal holds NaN or infinite values")

    # The spline resamples the harmonic faithfully only with enough record points per its period.
    window = time[time >= time[-1] - periods / frequency]
    if window.size >= 2:
        step = float(np.max(np.diff(window)))
        needed = 1 / (order * frequency * HARMONIC_POINTS)
        if step > needed:
            raise MeasurementError(
                f"record steps reach {step * 1e12:.3g} ps, too coarse for harmonic {order} "
                f"({needed * 1e12:.3g} ps at most)")

    first, harmonic = harmonics(time, signal, (1, order), frequency, periods)
    if abs(first) == 0:
        raise MeasurementError("the fundamental is zero")
    if abs(harmonic) == 0:
        raise MeasurementError(f"harmonic {order} is exactly zero")
    return float(20 * np.log10(abs(harmonic) / abs(first)))


def transducer_gain_db(output, emf):
    """20 log10(2 |V_out| / E) into a load equal to the source resistance."""
    return float(20 * np.log10(2 * np.abs(output) / emf))


def figures(tone_path, ac_path, frequency=TONE_HZ, emf=TONE_EMF, periods=WINDOW_PERIODS):
    """The tone bench figures, in print order. With emf None the EMF is read back from v(s1)."""
    tone = read_raw(tone_path)
    time, wave = tone.real("time"), tone.real("v(p2)")
    output = fundamental(time, wave, frequency, periods)
    if emf is None:
        emf = abs(fundamental(time, tone.real("v(s1)"), frequency, periods))
        if emf == 0:
            raise MeasurementError(f"{tone_path}: the source v(s1) holds no tone at {frequency:.6g} Hz")
    ac = read_raw(ac_path)
    small = _spot(ac.real("frequency"), ac.vector("v(p2)"), frequency, ac_path)
    gain = transducer_gain_db(output, emf)
    s21 = transducer_gain_db(small, 1.0)
    hd2 = harmonic_dbc(time, wave, 2, frequency, periods)
    return {"gain_db": gain, "s21_db": s21, "deviation_db": gain - s21, "hd2_dbc": hd2}


def _spot(frequency, values, point, path):
    if frequency.size == 1:
        if abs(frequency[0] - point) > 1e-6 * point:
            raise MeasurementError(f"{path}: AC point at {frequency[0]:.6g} Hz, not {point:.6g} Hz")
        return complex(values[0])
    return value_at(frequency, values, point)
