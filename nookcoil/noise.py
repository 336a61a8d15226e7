# ----------------------------------------------------------------------------
# noise.py  noise factor and budget from ngspice .noise
# ----------------------------------------------------------------------------

import re

import numpy as np
from scipy.constants import k as BOLTZMANN

from nookcoil.band import band_max, value_at
from nookcoil.errors import MeasurementError
from nookcoil.raw import read_raw

T0_KELVIN = 290.0
SOURCE_OHM = 50.0
CENTRE_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
PORT_RESISTOR = "r1"

DEFAULT_GROUPS = {
    "gate_coil":    ("xlna.xlg",),
    "source_coil":  ("xlna.xls",),
    "load_coil":    ("xlna.xld",),
    "m1":           ("xlna.xcore.xinput.xm1",),
    "m2":           ("xlna.xcore.xinput.xm2",),
    "iso_resistor": ("xlna.xcore.xbias.xri",),
    "bias":         ("xlna.xcore.xbias", "xlna.xcore.xref"),
    "load_match":   ("xlna.xcore.xload", "xlna.xcore.xmatch"),
    "dc_block":     ("xlna.xcore.xcin",),
}
OTHER_GROUP = "other"

SUM_TOLERANCE = 1e-6

# ngspice names a device inside a subcircuit with its type letter first
# (r.xlna.rg, n.xlna.xcore.xinput.xm1.nsg13_lv_nmos) and a top-level one
# by its own name (rs1).
_TYPE_LETTER = re.compile(r"^[a-z]\.")


def noise_factor(inoise, source_ohm=SOURCE_OHM):
    """F = inoise^2 / (4 k T0 Rs), inoise in V/sqrt(Hz) with the source at T0."""
    return np.asarray(inoise, dtype=float) ** 2 / (4 * BOLTZMANN * T0_KELVIN * source_ohm)


def factor_db(factor):
    return 10 * np.log10(factor)


def device_path(name):
    """Hierarchical path of a device noise vector, lower case, no type letter."""
    path = name.lower()
    if path.startswith("onoise_"):
        path = path[len("onoise_"):]
    return _TYPE_LETTER.sub("", path)


def device_totals(names):
    """The per-device total vectors among onoise_* names.

    Each device also has one vector per noise source, named after the total
    with a suffix (_thermal, _1overf, _idid, 'body thermal noise'), so a name
    that extends another device name by '_' is a source, not a device.
    """
    candidates = sorted({name.lower() for name in names
                         if name.lower().startswith("onoise_")
                         and name.lower() not in ("onoise_spectrum", "onoise_total")
                         and "#" not in name})
    totals = []
    for name in candidates:
        if not any(name.startswith(total + "_") for total in totals):
            totals.append(name)
    return totals


def _matches(path, prefix):
    prefix = device_path(prefix)
    return path == prefix or path.startswith(prefix + ".")


class NoiseRun:
    """A noise1 plot with its per-device summary, as output power densities."""

    def __init__(self, frequency, inoise, onoise, devices, source_ohm=SOURCE_OHM):
        self.frequency = np.asarray(frequency, dtype=float)
        self.inoise = np.asarray(inoise, dtype=float)
        self.onoise = np.asarray(onoise, dtype=float)
        self.devices = {device_path(name): np.asarray(psd, dtype=float)
                        for name, psd in devices.items()}
        self.source_ohm = source_ohm
        if not self.devices:
            raise MeasurementError("no per-device noise vectors (run .noise with the summary flag)")
        if np.any(self.inoise <= 0) or np.any(self.onoise <= 0):
            raise MeasurementError("noise spectrum is zero or negative")
        total = sum(self.devices.values())
        error = np.max(np.abs(total / self.onoise - 1))
        if error > SUM_TOLERANCE:
            raise MeasurementError(
                f"per-device noise sums to {error:.2e} off the output noise, so devices are missed")

    def gain_squared(self):
        return self.onoise / self.inoise

    def port(self, name=None):
        """Path of the port resistor's noise vector."""
        path = device_path(name or PORT_RESISTOR)
        if path not in self.devices:
            raise MeasurementError(f"no noise vector for the port resistor {path!r}")
        return path

    def port_temperature(self, port=None):
        """Noise temperature of the port resistor in kelvin."""
        psd = self.devices[self.port(port)] / self.gain_squared()
        return psd / (4 * BOLTZMANN * self.source_ohm)

    def shares(self, port=None):
        """F - 1 contributed by each device except the port, over frequency."""
        port = self.port(port)
        source = 4 * BOLTZMANN * T0_KELVIN * self.source_ohm * self.gain_squared()
        return {path: psd / source for path, psd in self.devices.items() if path != port}

    def factor(self, port=None):
        """F with the source at T0, whatever temperature the port resistor had."""
        return 1 + sum(self.shares(port).values())

    def direct_factor(self):
        return noise_factor(np.sqrt(self.inoise), self.source_ohm)


def _power_density(raw, name):
    values = raw.real(name)
    if "^2" in raw.kind(name):
        return values
    return values ** 2


def read_noise(path, source_ohm=SOURCE_OHM):
    """A NoiseRun from a raw file holding ngspice's noise1 plot."""
    raw = read_raw(path)
    devices = {name: _power_density(raw, name) for name in device_totals(raw.names)}
    return NoiseRun(raw.real("frequency"), _power_density(raw, "inoise_spectrum"),
                    _power_density(raw, "onoise_spectrum"), devices, source_ohm)


def budget(run, point=CENTRE_HZ, groups=None, port=None):
    """F - 1 shares by device group at one frequency, 'other' last."""
    groups = DEFAULT_GROUPS if groups is None else groups
    result = {group: 0.0 for group in groups}
    result[OTHER_GROUP] = 0.0
    for path, share in run.shares(port).items():
        matched = [(len(device_path(prefix)), group)
                   for group, prefixes in groups.items()
                   for prefix in prefixes if _matches(path, prefix)]
        group = max(matched)[1] if matched else OTHER_GROUP
        result[group] += value_at(run.frequency, share, point)
    return result


def figures(run, port=None):
    """The noise bench figures, in print order."""
    factor = run.factor(port)
    centre = value_at(run.frequency, factor, CENTRE_HZ)
    shares = budget(run, port=port)
    total = sum(shares.values())
    if abs(total - (centre - 1)) > 1e-9 * centre:
        raise MeasurementError(f"noise shares sum to {total:.6g}, not F - 1 = {centre - 1:.6g}")
    result = {
        "nf_max_db": band_max(run.frequency, factor_db(factor), *BAND_HZ),
        "nf_db": float(factor_db(centre)),
        "noise_factor": centre,
        "port_noise_temp_k": value_at(run.frequency, run.port_temperature(port), CENTRE_HZ),
    }
    result.update({f"nf_share_{group}": share for group, share in shares.items()})
    result["nf_share_sum"] = total
    return result
