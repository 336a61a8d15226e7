# ----------------------------------------------------------------------------
# linearity.py  gain sweep, 1 dB compression and two-tone IIP3
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from nookcoil.errors import MeasurementError
from nookcoil.raw import read_raw
from nookcoil.tone import TONE_HZ, WINDOW_PERIODS, fundamental, transducer_gain_db

SOURCE_OHMS = 50.0
TWO_TONES_HZ = (2.440e9, 2.441e9)
SETTLE_S = 60e-9
WINDOW_S = 1e-6
GRID_HZ = 200e9
POINTS_PER_PERIOD = 20
COHERENCE_CYCLES = 1e-3
FLOOR_BINS = 20
FLOOR_MARGIN_DB = 20.0

# The deck sets both tones alike, so a split beyond this means a broken source
EQUAL_TONES_DB = 0.01

COMPRESSION_DB = 1.0
REFINE_MOVED_DB = 0.3
REFINE_STEP_DB = 1.0

# The lowest two levels must agree this closely for the lowest to stand as the small-signal gain
FLAT_START_DB = 0.1


# ---------------------------------------------------------------- power

def available_dbm(emf, resistance=SOURCE_OHMS):
    """Available power of a source of peak EMF behind a resistance."""
    return float(10 * np.log10(abs(emf) ** 2 / (8 * resistance) / 1e-3))


def delivered_dbm(voltage, resistance=SOURCE_OHMS):
    """Power of a peak voltage across a load resistance."""
    return float(10 * np.log10(abs(voltage) ** 2 / (2 * resistance) / 1e-3))


def emf_for(pin_dbm, resistance=SOURCE_OHMS):
    """Peak EMF whose available power is pin_dbm."""
    return float(np.sqrt(8 * resistance * 10 ** ((pin_dbm - 30) / 10)))


# ---------------------------------------------------------------- gain sweep

def sweep_figures(path, frequency=TONE_HZ, periods=WINDOW_PERIODS):
    """Input level and transducer gain of one sweep run, the EMF read back from v(s1)."""
    run = read_raw(path)
    time = run.real("time")
    emf = fundamental(time, run.real("v(s1)"), frequency, periods)
    if abs(emf) == 0:
        raise MeasurementError(f"{path}: the source v(s1) holds no tone at {frequency:.6g} Hz")
    output = fundamental(time, run.real("v(p2)"), frequency, periods)
    return {"pin_dbm": available_dbm(emf), "gain_db": transducer_gain_db(output, abs(emf))}


def sweep_points(levels, gains):
    """Levels and gains as float arrays sorted by level."""
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape:
        raise MeasurementError("levels and gains differ in length")
    if levels.size < 2:
        raise MeasurementError(f"a sweep needs two or more levels, not {levels.size}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise MeasurementError("the sweep holds NaN or infinite values")
    order = np.argsort(levels, kind="stable")
    levels, gains = levels[order], gains[order]
    repeated = levels[1:][np.diff(levels) == 0]
    if repeated.size:
        raise MeasurementError(f"level {repeated[0]:g} dBm is given twice")
    return levels, gains


@dataclass
class Compression:
    """Input level where the gain has fallen by drop_db, or None where the sweep never gets there."""

    small_signal_db: float
    drop_db: float
    input_dbm: float | None
    lowest_dbm: float
    highest_dbm: float

    def text(self, digits=1):
        if self.input_dbm is None:
            return f"not reached up to {self.highest_dbm:g} dBm"
        return f"{self.input_dbm:.{digits}f}"


def compression_point(levels, gains, drop_db=COMPRESSION_DB):
    """The first level, rising, where the gain is drop_db below that of the lowest level, interpolated."""
    levels, gains = sweep_points(levels, gains)
    small = gains[0]
    if abs(gains[1] - small) > FLAT_START_DB:
        raise MeasurementError(
            f"gain moves {gains[1] - small:+.3g} dB from {levels[0]:g} to {levels[1]:g} dBm, "
            f"so the sweep does not start at small signal")

    target = small - drop_db
    for index in range(1, levels.size):
        if gains[index] <= target:
            low, high = levels[index - 1], levels[index]
            share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            point = float(low + share * (high - low))
            return Compression(float(small), drop_db, point, float(levels[0]), float(levels[-1]))
    return Compression(float(small), drop_db, None, float(levels[0]), float(levels[-1]))


def refinement(levels, gains, moved_db=REFINE_MOVED_DB, step_db=REFINE_STEP_DB):
    """Levels to add midway between neighbours further apart than step_db where either has
    moved more than moved_db from the gain of the lowest level."""
    levels, gains = sweep_points(levels, gains)
    moved = np.abs(gains - gains[0]) > moved_db
    added = []
    for index in range(1, levels.size):
        if levels[index] - levels[index - 1] > step_db and (moved[index] or moved[index - 1]):
            added.append(float((levels[index] + levels[index - 1]) / 2))
    return added


def slopes(levels, powers):
    """(low, high, slope) of output power against input level between neighbouring levels."""
    levels, powers = sweep_points(levels, powers)
    return [(float(levels[index - 1]), float(levels[index]),
             float((powers[index] - powers[index - 1]) / (levels[index] - levels[index - 1])))
            for index in range(1, levels.size)]


# ---------------------------------------------------------------- two tones

def im3_frequencies(tones=TWO_TONES_HZ):
    low, high = sorted(tones)
    return 2 * low - high, 2 * high - low


def tone_amplitudes(time, signal, frequencies, window=WINDOW_S, settle=SETTLE_S, rate=GRID_HZ):
    """Complex peak amplitudes at each frequency over the last window of the record.

    The window must hold whole cycles of every frequency and begin after settle. The phase is
    referred to t = 0 in the cosine convention.
    """
    return window_spectrum(time, signal, frequencies, window, settle, rate)[0]


def window_spectrum(time, signal, frequencies, window=WINDOW_S, settle=SETTLE_S, rate=GRID_HZ):
    """tone_amplitudes, and beside each the median peak amplitude of the bins around it."""
    time = np.asarray(time, dtype=float).real
    signal = np.asarray(signal, dtype=float).real
    frequencies = [float(frequency) for frequency in frequencies]
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise MeasurementError("time and signal differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("the record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly rising")
    if window <= 0 or not frequencies:
        raise MeasurementError("no window or no frequency")

    # coherence
    cycles = [frequency * window for frequency in frequencies]
    for frequency, count in zip(frequencies, cycles):
        if count < 1 or abs(count - round(count)) > COHERENCE_CYCLES:
            raise MeasurementError(
                f"a {window * 1e9:.6g} ns window holds {count:.4f} cycles of {frequency:.7g} Hz, "
                f"not a whole number")
    bins = [round(count) for count in cycles]
    if len(set(bins)) != len(bins):
        raise MeasurementError(f"a {window * 1e9:.6g} ns window does not separate {frequencies}")
    points = round(rate * window)
    if abs(rate * window - points) > COHERENCE_CYCLES or 2 * max(bins) >= points:
        raise MeasurementError(f"a grid of {rate:.6g} Hz does not fit the window or the frequencies")

    # record length
    start = time[-1] - window
    if start < max(settle, time[0]) - 1e-6 * window:
        raise MeasurementError(
            f"record ends at {time[-1] * 1e9:.6g} ns, short of {settle * 1e9:.6g} ns to settle "
            f"and a {window * 1e9:.6g} ns window from {time[0] * 1e9:.6g} ns")
    inside = time[time >= start]
    step = float(np.max(np.diff(inside))) if inside.size >= 2 else window
    longest = 1 / (POINTS_PER_PERIOD * max(frequencies))
    if step > longest:
        raise MeasurementError(f"record steps reach {step * 1e12:.3g} ps, more than {longest * 1e12:.3g} ps")

    first = max(np.searchsorted(time, start) - 2, 0)
    spline = CubicSpline(time[first:], signal[first:])
    grid = start + np.arange(points) * (window / points)
    grid[0] = max(grid[0], time[0])
    spectrum = 2 * np.fft.rfft(spline(grid)) / points
    amplitudes = [spectrum[index] * np.exp(-2j * np.pi * frequency * start)
                  for index, frequency in zip(bins, frequencies)]

    floors = []
    for index in bins:
        around = [other for other in range(index - FLOOR_BINS, index + FLOOR_BINS + 1)
                  if 0 < other < spectrum.size and other not in bins]
        floors.append(float(np.median(np.abs(spectrum[around]))))
    return amplitudes, floors


@dataclass
class TwoTone:
    """Per-tone input level, the weaker output tone and the stronger IM3 product."""

    pin_dbm: float
    p_fund_dbm: float
    p_im3_dbm: float

    @property
    def iip3_dbm(self):
        return self.pin_dbm + (self.p_fund_dbm - self.p_im3_dbm) / 2

    def figures(self):
        return {"pin_dbm": self.pin_dbm, "p_fund_dbm": self.p_fund_dbm,
                "p_im3_dbm": self.p_im3_dbm, "iip3_dbm": self.iip3_dbm}


def two_tone(time, source, output, tones=TWO_TONES_HZ, window=WINDOW_S, settle=SETTLE_S,
             resistance=SOURCE_OHMS):
    """Two-tone figures from the source EMF and the output across the load resistance."""
    tones = sorted(tones)
    products = im3_frequencies(tones)
    emfs = tone_amplitudes(time, source, tones, window, settle)
    levels = [available_dbm(emf, resistance) if abs(emf) else -np.inf for emf in emfs]
    if not all(np.isfinite(levels)):
        raise MeasurementError("a source tone is missing")
    if abs(levels[0] - levels[1]) > EQUAL_TONES_DB:
        raise MeasurementError(f"source tones differ, {levels[0]:.4f} and {levels[1]:.4f} dBm")

    amplitudes, floors = window_spectrum(time, output, [*tones, *products], window, settle)
    for frequency, value, floor in zip([*tones, *products], amplitudes, floors):
        if abs(value) == 0 or abs(value) < floor * 10 ** (FLOOR_MARGIN_DB / 20):
            raise MeasurementError(
                f"output at {frequency:.7g} Hz stands less than {FLOOR_MARGIN_DB:g} dB above "
                f"the bins around it")
    powers = [delivered_dbm(value, resistance) for value in amplitudes]
    return TwoTone(float(np.mean(levels)), min(powers[:2]), max(powers[2:]))


def two_tone_figures(path, window=WINDOW_S, settle=SETTLE_S):
    run = read_raw(path)
    return two_tone(run.real("time"), run.real("v(s1)"), run.real("v(p2)"),
                    window=window, settle=settle).figures()
