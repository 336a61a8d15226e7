# ----------------------------------------------------------------------------
# sparams.py  S-parameters, K and delta from two AC runs
# ----------------------------------------------------------------------------

import numpy as np
import skrf

from nookcoil.band import band_max, band_min, value_at
from nookcoil.errors import MeasurementError
from nookcoil.raw import read_raw

REFERENCE_OHM = 50.0
CENTRE_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
STABILITY_HZ = (0.1e9, 10e9)
DB_FLOOR = 1e-15


def two_port(frequency, first_run, second_run, swapped=False, emf=1.0):
    """S-parameters from the port-1-driven and the port-2-driven run.

    Each run is a pair (v1, v2) of the port voltages, with the driven port
    fed by an EMF of emf volts behind 50 ohms and the other port terminated
    in 50 ohms. With swapped set, first_run is the port-2-driven run.
    """
    frequency = np.asarray(frequency, dtype=float).real
    if swapped:
        first_run, second_run = second_run, first_run
    v11, v21 = (np.asarray(v, dtype=complex) for v in first_run)
    v12, v22 = (np.asarray(v, dtype=complex) for v in second_run)
    for wave in (v11, v21, v12, v22):
        if wave.shape != frequency.shape:
            raise MeasurementError("port voltages and frequency differ in length")

    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v11 / emf - 1
    s[:, 1, 0] = 2 * v21 / emf
    s[:, 0, 1] = 2 * v12 / emf
    s[:, 1, 1] = 2 * v22 / emf - 1
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=s, z0=REFERENCE_OHM)


def read_two_port(first_path, second_path, swapped=False):
    """The two-port from the raw files of the two AC runs."""
    first = read_raw(first_path)
    second = read_raw(second_path)
    frequency = first.real("frequency")
    other = second.real("frequency")
    if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-9, atol=0):
        raise MeasurementError(f"{first_path} and {second_path} differ in frequency")
    runs = [(raw.vector("v(p1)"), raw.vector("v(p2)")) for raw in (first, second)]
    return two_port(frequency, *runs, swapped=swapped)


def rollett(network):
    """K and |delta| over frequency."""
    s = network.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    with np.errstate(divide="ignore", invalid="ignore"):
        k = network.stability
    return k, np.abs(delta)


def db(values):
    # An exact match reads -300 dB, not minus infinity, so that band limits still apply
    return 20 * np.log10(np.maximum(np.abs(values), DB_FLOOR))


def figures(network):
    """The sparams bench figures, in print order."""
    frequency = network.f
    s = network.s
    k, delta = rollett(network)
    return {
        "s21_db": value_at(frequency, db(s[:, 1, 0]), CENTRE_HZ),
        "s11_max_db": band_max(frequency, db(s[:, 0, 0]), *BAND_HZ),
        "s22_max_db": band_max(frequency, db(s[:, 1, 1]), *BAND_HZ),
        "s12_db": value_at(frequency, db(s[:, 0, 1]), CENTRE_HZ),
        "k_min": band_min(frequency, k, *STABILITY_HZ),
        "delta_max": band_max(frequency, delta, *STABILITY_HZ),
    }


def step_db(high_path, low_path, frequency=CENTRE_HZ):
    """High-gain S21 less low-gain S21 at one frequency, port 1 driven in both runs."""
    gains = []
    for path in (high_path, low_path):
        run = read_raw(path)
        points = run.real("frequency")
        if points.size != 1 or abs(points[0] - frequency) > 1e-6 * frequency:
            raise MeasurementError(f"{path}: one AC point at {frequency:.6g} Hz expected")
        gains.append(db(2 * run.vector("v(p2)"))[0])
    return float(gains[0] - gains[1])
