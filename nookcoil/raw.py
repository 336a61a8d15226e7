# ----------------------------------------------------------------------------
# raw.py  ngspice raw files read by vector name
# ----------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path

import numpy as np
from spicelib import RawRead

from nookcoil.errors import RawFileError


class RawData:
    """One plot of an ngspice raw file, with vectors looked up by name."""

    def __init__(self, path, plot):
        self.path = Path(path)
        self.plot_name = plot.get_plot_name()
        self.complex = "complex" in plot.flags
        self._plot = plot
        self._index = {}
        for index, name in enumerate(plot.get_trace_names()):
            self._index.setdefault(name.lower(), index)
        self.points = plot.get_len()
        if not self._index or self.points < 1:
            raise RawFileError(f"{self.path}: raw file holds no data")

    @property
    def names(self):
        return list(self._index)

    def has(self, name):
        return name.lower() in self._index

    def vector(self, name):
        """The named vector, complex for an AC plot, real otherwise."""
        key = name.lower()
        if key not in self._index:
            raise RawFileError(f"{self.path}: no vector {name!r} in plot {self.plot_name!r}")
        try:
            wave = np.asarray(self._plot.get_trace(self._index[key]).get_wave())
        except Exception as error:
            raise RawFileError(f"{self.path}: vector {name!r} unreadable ({error})") from error
        if wave.shape != (self.points,):
            raise RawFileError(f"{self.path}: vector {name!r} has {wave.size} points, not {self.points}")
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{self.path}: vector {name!r} holds NaN or infinite values")
        if not self.complex:
            wave = wave.real.astype(float)
        return wave

    def real(self, name):
        return self.vector(name).real.astype(float)

    def kind(self, name):
        """The vector's type in the header (voltage, voltage-density, ...)."""
        key = name.lower()
        if key not in self._index:
            raise RawFileError(f"{self.path}: no vector {name!r} in plot {self.plot_name!r}")
        return self._plot.get_trace(self._index[key]).whattype


def read_raw(path):
    """The first plot of an ngspice raw file (binary or ascii)."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: raw file missing")
    try:
        plots = _read_plots(path)
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: garbled raw file ({type(error).__name__}: {error})") from error
    if not plots:
        raise RawFileError(f"{path}: garbled raw file (no plot found)")
    return RawData(path, plots[0])


def _read_plots(path):
    copy = _renamed_copy(path)
    if copy is None:
        return _load(path)
    try:
        return _load(copy)
    finally:
        os.unlink(copy)


def _load(path):
    raw = RawRead(path, verbose=False, dialect="ngspice")
    plots = list(raw.plots)
    for plot in plots:
        plot.read_trace_data(plot.get_trace_names())
    return plots


# ---------------------------------------------------------------- repeated names

# PSP devices report some noise sources twice under one name (flicker), and
# spicelib's binary reader rejects a repeated name. The header of every plot
# is therefore rewritten into a temporary copy with the repeats numbered.

def _renamed_copy(path):
    data = path.read_bytes()
    output = bytearray()
    position = 0
    renamed = False
    while position < len(data):
        binary = data.find(b"Binary:\n", position)
        values = data.find(b"Values:\n", position)
        if binary < 0 or 0 <= values < binary:
            output += data[position:]
            break
        header = data[position:binary].decode("utf-8", errors="replace")
        header, changed, record_size, points = _rename_header(header)
        renamed |= changed
        data_start = binary + len(b"Binary:\n")
        data_end = data_start + record_size * points
        output += header.encode("utf-8") + b"Binary:\n" + data[data_start:data_end]
        if record_size * points == 0:
            output += data[data_end:]
            break
        position = data_end
    if not renamed:
        return None
    handle, name = tempfile.mkstemp(suffix=".raw", prefix="nookcoil_")
    with os.fdopen(handle, "wb") as stream:
        stream.write(output)
    return name


def _rename_header(header):
    lines = header.split("\n")
    flags = ""
    variables = points = 0
    seen = {}
    changed = False
    in_variables = False
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if not in_variables:
            if key == "Flags":
                flags = value.lower()
            elif key == "No. Variables":
                variables = int(value)
            elif key == "No. Points":
                points = int(value)
            elif key == "Variables":
                in_variables = True
            continue
        fields = line.split("\t")
        if len(fields) < 4 or not fields[1].strip().isdigit():
            continue
        name = fields[2].lower()
        seen[name] = seen.get(name, 0) + 1
        if seen[name] > 1:
            fields[2] += f"#{seen[name]}"
            lines[number] = "\t".join(fields)
            changed = True
    record_size = variables * (16 if "complex" in flags else 8)
    return "\n".join(lines), changed, record_size, points
