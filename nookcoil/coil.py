# ----------------------------------------------------------------------------
# coil.py  coil inductance and Q from y-parameters
# ----------------------------------------------------------------------------

# Equations (11) to (14) of "Super Compact RFIC Inductors in 0.18 um CMOS
# with Copper Interconnects", section II.D, with y normalised to 50 ohms.
# y12 gives the series branch alone, y11 the coil with its far port grounded,
# which avoids the overshoot of y12 near self-resonance.

import numpy as np

from nookcoil.band import value_at
from nookcoil.raw import read_raw

REFERENCE_OHM = 50.0


def _normalised(y):
    return REFERENCE_OHM * np.asarray(y, dtype=complex)


def _omega(frequency):
    return 2 * np.pi * np.asarray(frequency, dtype=float)


def series_resistance(y12):
    """Eq. (11): R = -50 Re(y12n) / |y12n|^2, in ohms."""
    y12n = _normalised(y12)
    return -REFERENCE_OHM * y12n.real / np.abs(y12n) ** 2


def inductance_y12(frequency, y12):
    """Eq. (12): L1 = 50 Im(y12n) / (2 pi f |y12n|^2), in henries."""
    y12n = _normalised(y12)
    return REFERENCE_OHM * y12n.imag / np.abs(y12n) ** 2 / _omega(frequency)


def quality_y11(y11):
    """Eq. (13): Q = -Im(y11) / Re(y11)."""
    y11 = np.asarray(y11, dtype=complex)
    return -y11.imag / y11.real


def inductance_y11(frequency, y11):
    """Eq. (14): L2 = -50 Im(y11n) / (2 pi f |y11n|^2), in henries."""
    y11n = _normalised(y11)
    return -REFERENCE_OHM * y11n.imag / np.abs(y11n) ** 2 / _omega(frequency)


def coil_figures(frequency, y11, y12):
    """R, L1, Q and L2 over frequency, as a dict of arrays."""
    return {
        "r_ohm": series_resistance(y12),
        "l12_h": inductance_y12(frequency, y12),
        "q": quality_y11(y11),
        "l11_h": inductance_y11(frequency, y11),
    }


# ---------------------------------------------------------------- coil bench

CENTRE_HZ = 2.44e9
COILS = ("gate", "source", "load")


def read_coil(path):
    """Frequency, y11 and y12 of a coil driven at a by va, b grounded by vb.

    ngspice counts a source current positive into its + node, so the
    current into the coil at each port is -i(v).
    """
    raw = read_raw(path)
    drive = raw.vector("v(a)")
    return raw.real("frequency"), -raw.vector("i(va)") / drive, -raw.vector("i(vb)") / drive


def figures(name, frequency, y11, y12, point=CENTRE_HZ):
    """The coils bench figures of one coil at one frequency."""
    y11 = value_at(frequency, y11, point)
    y12 = value_at(frequency, y12, point)
    return {
        f"q_{name}": float(quality_y11(y11)),
        f"l_{name}_nh": float(inductance_y11(point, y11)) * 1e9,
        f"l12_{name}_nh": float(inductance_y12(point, y12)) * 1e9,
        f"r_{name}_ohm": float(series_resistance(y12)),
    }
