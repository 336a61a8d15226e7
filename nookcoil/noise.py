# ----------------------------------------------------------------------------
# noise.py  noise factor and budget from ngspice .noise
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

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

OTHER_GROUP = "other"
OTHER_LIMIT = 0.05
LISTING = "devices.lst"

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


# ---------------------------------------------------------------- device listing

# Device kinds by a word in the model name, after the ':' that the kit puts
# between instance and model (xm1:sg13g2_lv_nmos_psp, xri:res_rppd). The test
# decks name their level-1 and resistor models the same way (nmos_rf, res_rppd).
KINDS = ("nmos", "pmos", "rppd")
TRANSISTOR_KINDS = ("nmos", "pmos")

# terminal counts of the fixed-form devices; k couples inductors by name
FIXED_TERMINALS = {"b": 2, "c": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "k": 0,
                   "l": 2, "r": 2, "v": 2}
MODELLED_TWO_TERMINALS = "rcl"
# terminals, then a model, then an area or parameters (PSP and rppd are n)
MODEL_LAST = "djmnqz"

_CARD = re.compile(r"^ *(\d+) : (.*\S)\s*$")
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*$")


_EXTRACTED_PREFIX = re.compile(r"^x[a-z0-9]+_(.+)$", re.IGNORECASE)


_PIECE_SUFFIX = re.compile(r"__.*$")


def local_net(node):
    """Schematic name of a flattened node: its last segment after '.' or '/', less the
    instance prefixes that an extracted netlist joins with '_' (xbias_filt is filt).

    An extraction with resistance splits a net into pieces and names the others
    NET__*, so gate__3 is a piece of gate.
    """
    net = _PIECE_SUFFIX.sub("", re.split(r"[./]", node)[-1])
    while True:
        match = _EXTRACTED_PREFIX.match(net)
        if not match:
            return net
        net = match.group(1)


def device_kind(model):
    if model is None:
        return None
    name = model.rsplit(":", 1)[-1]
    kinds = [kind for kind in KINDS if kind in name]
    if len(kinds) > 1:
        raise MeasurementError(f"model {model} names more than one kind ({', '.join(kinds)})")
    return kinds[0] if kinds else None


@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple
    model: str = None

    @property
    def kind(self):
        return device_kind(self.model)

    @property
    def nets(self):
        return tuple(local_net(node) for node in self.terminals)


def parse_device(card):
    """A Device from one card of an expanded listing."""
    tokens = card.split()
    name, positional = tokens[0], []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)

    letter = name[0]
    model = None
    if letter in MODEL_LAST:
        while positional and _NUMBER.match(positional[-1]):
            positional.pop()
        if len(positional) < 3:
            raise MeasurementError(f"device line has no terminals and model: {card[:120]}")
        terminals, model = positional[:-1], positional[-1]
    elif letter in FIXED_TERMINALS:
        count = FIXED_TERMINALS[letter]
        if len(positional) < count:
            raise MeasurementError(f"device line has fewer than {count} terminals: {card[:120]}")
        terminals = positional[:count]
        if letter in MODELLED_TWO_TERMINALS:
            models = [token for token in positional[count:] if not _NUMBER.match(token)]
            if len(models) > 1:
                raise MeasurementError(f"device line names two models: {card[:120]}")
            model = models[0] if models else None
    else:
        raise MeasurementError(f"no terminal rule for device {name} (is the listing expanded?)")

    device = Device(name, tuple(terminals), model)
    if device.kind in TRANSISTOR_KINDS and len(terminals) < 3:
        raise MeasurementError(f"{device.kind} {name} has no drain, gate and source")
    return device


def read_devices(path):
    """Devices by path from ngspice's 'listing e', the expanded flat netlist.

    The listing starts with a tab and the title, and its first card repeats
    the title unless that is a comment. Every other card is a comment, a
    control card, a continuation or a device, and the last one is .end.
    ngspice cuts listing lines at 4095 characters, which only long model
    cards reach, and those are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"device listing {path} missing")
    lines = path.read_text(errors="replace").lower().splitlines()
    if not lines or not lines[0].startswith("\t"):
        raise MeasurementError(f"{path} does not start with a listing title")
    title = " ".join(lines[0].split())

    cards = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        match = _CARD.match(line)
        if not match:
            raise MeasurementError(f"{path} line {number} is not a listing card: {line[:120]}")
        card = match.group(2).strip()
        if card.startswith("+"):
            if not cards:
                raise MeasurementError(f"{path} line {number} continues no card")
            cards[-1] += " " + card[1:]
        else:
            cards.append(card)
    if not cards or cards[-1].split()[0] != ".end":
        raise MeasurementError(f"{path} does not end with .end, so it is cut short")
    if " ".join(cards[0].split()) == title:
        cards.pop(0)

    devices = {}
    for card in cards[:-1]:
        if card.startswith("*"):
            continue
        if card.startswith(".subckt"):
            raise MeasurementError(f"{path} holds subcircuits, so it is not an expanded listing")
        if card.startswith("."):
            continue
        device = parse_device(card)
        key = device_path(device.name)
        if key in devices:
            raise MeasurementError(f"{path} lists device {key} twice")
        devices[key] = device
    if not devices:
        raise MeasurementError(f"{path} lists no devices")
    return devices


# ---------------------------------------------------------------- groups

@dataclass(frozen=True)
class Transistor:
    """MOS devices with the gate on one of the gate nets and drain or source on a channel net.

    An extractor may swap drain and source, so either one may carry channel.
    """
    kind: str
    gate: str | tuple
    channel: str | tuple

    def matches(self, device):
        if device.kind != self.kind:
            return False
        drain, gate, source = device.nets[:3]
        gates = (self.gate,) if isinstance(self.gate, str) else self.gate
        channels = (self.channel,) if isinstance(self.channel, str) else self.channel
        return gate in gates and (drain in channels or source in channels)


@dataclass(frozen=True)
class Resistor:
    """Devices of one kind with a terminal on each of the given nets."""
    kind: str
    nets: tuple

    def matches(self, device):
        return device.kind == self.kind and set(self.nets) <= set(device.nets)


@dataclass(frozen=True)
class Wiring:
    """Wire and via resistors of an extraction with resistance, which Magic names rw<n>.

    An extraction of capacitance alone has none, so the group may stay empty.
    """
    optional = True

    def matches(self, device):
        name = device_path(device.name).rsplit(".", 1)[-1]
        return device.model is None and re.fullmatch(r"rw\d+", name) is not None


@dataclass(frozen=True)
class AnyOf:
    """Devices that any one of the rules holds. The group may stay empty, for a
    part that a design or an old netlist may lack."""
    rules: tuple
    optional = True

    def matches(self, device):
        return any(rule.matches(device) for rule in self.rules)


# The core is extracted flat and renumbered, so its devices are found by the
# schematic names of their nets. Ports take the bench's names (rf_in is p1), so
# the shunt is found by its inner node. The coils stay outside it and keep their paths.
DEFAULT_GROUPS = {
    "gate_coil":    ("xlna.xlg",),
    "source_coil":  ("xlna.xls",),
    "load_coil":    ("xlna.xld",),
    "m1":           Transistor("nmos", gate="gate", channel="source"),
    "m2":           Transistor("nmos", gate=("vcas", "main_g", "dump_g"), channel=("drain", "vdump")),
    "iso_resistor": Resistor("rppd", nets=("filt", "gate")),
    "input_shunt":  AnyOf((Resistor("rppd", nets=("shunt",)), Transistor("nmos", gate="dump_g", channel="shunt"))),
    "wiring":       Wiring(),
}


def _is_rule(spec):
    return hasattr(spec, "matches")


def assign(paths, groups, devices=None):
    """Group of each device path, 'other' where none holds it.

    A group is either a net rule (Transistor, Resistor), which needs the
    device listing, or a tuple of path prefixes, the longest prefix winning.
    """
    rules = {group: spec for group, spec in groups.items() if _is_rule(spec)}
    if rules and devices is None:
        raise MeasurementError(f"groups {', '.join(rules)} need the device listing ({LISTING})")

    result = {}
    for path in paths:
        if devices is not None and path not in devices:
            raise MeasurementError(f"noise device {path} is not in the device listing")
        by_net = [group for group, rule in rules.items() if rule.matches(devices[path])]
        by_path = [(len(device_path(prefix)), group)
                   for group, spec in groups.items() if group not in rules
                   for prefix in spec if _matches(path, prefix)]
        if len(by_net) > 1 or (by_net and by_path):
            found = by_net + [group for _, group in by_path]
            raise MeasurementError(f"device {path} falls in groups {', '.join(found)}")
        if by_net:
            result[path] = by_net[0]
        else:
            result[path] = max(by_path)[1] if by_path else OTHER_GROUP

    empty = [group for group, spec in groups.items()
             if group not in result.values() and not getattr(spec, "optional", False)]
    if empty:
        raise MeasurementError(f"noise group {', '.join(empty)} finds no device")
    return result


def budget(run, point=CENTRE_HZ, groups=None, port=None, devices=None, other_limit=OTHER_LIMIT):
    """F - 1 shares by device group at one frequency, 'other' last.

    'other' may hold at most other_limit of F - 1, so that a device the groups
    should have found cannot hide there.
    """
    groups = DEFAULT_GROUPS if groups is None else groups
    shares = run.shares(port)
    members = assign(shares, groups, devices)
    result = {group: 0.0 for group in groups}
    result[OTHER_GROUP] = 0.0
    for path, share in shares.items():
        result[members[path]] += value_at(run.frequency, share, point)

    total = sum(result.values())
    if other_limit is not None and result[OTHER_GROUP] > other_limit * total:
        raise MeasurementError(
            f"'other' holds {result[OTHER_GROUP]:.4g} of F - 1 = {total:.4g} at {point / 1e9:g} GHz, "
            f"over {other_limit:.0%}, so the groups miss a device")
    return result


def figures(run, port=None):
    """Noise factor and port temperature figures, in print order."""
    factor = run.factor(port)
    centre = value_at(run.frequency, factor, CENTRE_HZ)
    return {
        "nf_max_db": band_max(run.frequency, factor_db(factor), *BAND_HZ),
        "nf_db": float(factor_db(centre)),
        "noise_factor": centre,
        "port_noise_temp_k": value_at(run.frequency, run.port_temperature(port), CENTRE_HZ),
    }


def bench_figures(run, devices, port=None, groups=None):
    """The noise bench figures with the budget, in print order."""
    result = figures(run, port)
    shares = budget(run, groups=groups, port=port, devices=devices)
    total = sum(shares.values())
    if abs(total - (result["noise_factor"] - 1)) > 1e-9 * result["noise_factor"]:
        raise MeasurementError(
            f"noise shares sum to {total:.6g}, not F - 1 = {result['noise_factor'] - 1:.6g}")
    result.update({f"nf_share_{group}": share for group, share in shares.items()})
    result["nf_share_sum"] = total
    return result
