# ----------------------------------------------------------------------------
# band.py  spot values and worst values over a band
# ----------------------------------------------------------------------------

import numpy as np

from nookcoil.errors import MeasurementError

EDGE_TOLERANCE = 1e-6


def _checked(frequency, values):
    frequency = np.asarray(frequency, dtype=float).real
    values = np.asarray(values)
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise MeasurementError("frequency and values differ in shape")
    if frequency.size == 0:
        raise MeasurementError("empty sweep")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not strictly rising")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values hold NaN or infinity")
    return frequency, values


def _covers(frequency, point):
    slack = EDGE_TOLERANCE * abs(point)
    return frequency[0] - slack <= point <= frequency[-1] + slack


def value_at(frequency, values, point):
    """Linear interpolation at one frequency inside the sweep."""
    frequency, values = _checked(frequency, values)
    if not _covers(frequency, point):
        raise MeasurementError(
            f"{point:.6g} Hz lies outside the sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    point = min(max(point, frequency[0]), frequency[-1])
    if np.iscomplexobj(values):
        return complex(np.interp(point, frequency, values.real)
                       + 1j * np.interp(point, frequency, values.imag))
    return float(np.interp(point, frequency, values))


def band_values(frequency, values, low, high):
    """Sweep points inside [low, high] plus interpolated values at both edges."""
    frequency, values = _checked(frequency, values)
    if not low < high:
        raise MeasurementError(f"band {low:.6g} to {high:.6g} Hz is empty")
    slack = EDGE_TOLERANCE * high
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    if not np.any(inside):
        raise MeasurementError(f"no sweep point in the band {low:.6g} to {high:.6g} Hz")
    if not (_covers(frequency, low) and _covers(frequency, high)):
        raise MeasurementError(
            f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover "
            f"the band {low:.6g} to {high:.6g} Hz")
    points = np.concatenate(([low], frequency[inside], [high]))
    band = np.concatenate(([value_at(frequency, values, low)], values[inside],
                           [value_at(frequency, values, high)]))
    return points, band


def band_max(frequency, values, low, high):
    return float(np.max(band_values(frequency, values, low, high)[1]))


def band_min(frequency, values, low, high):
    return float(np.min(band_values(frequency, values, low, high)[1]))
