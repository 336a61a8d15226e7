# ----------------------------------------------------------------------------
# startup.py  bias start-up and enable figures
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from nookcoil.errors import MeasurementError
from nookcoil.raw import read_raw

SETTLE_S = 2e-6
FINAL_S = 20e-6
DEAD_CORE_A = 1e-3
DEAD_PCT = 100.0
SETTLE_BAND = 0.02

# A dead start reads longer than any run of the bench
DEAD_US = 1000.0

# A ramp counts as ended once the supply is within this share of its last value
RAMP_TOLERANCE = 1e-4


def checked_waveforms(time, *waveforms):
    """Real float arrays of one transient, time first, or MeasurementError."""
    arrays = [np.asarray(values, dtype=float).real for values in (time, *waveforms)]
    if len({values.shape for values in arrays}) != 1 or arrays[0].ndim != 1:
        raise MeasurementError("waveforms differ in length")
    if arrays[0].size < 3:
        raise MeasurementError("waveforms hold fewer than three points")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MeasurementError("waveforms hold NaN or infinite values")
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasurementError("time is not strictly rising")
    return arrays


def window_samples(time, begin, end, *waveforms):
    """Time from begin to end with both ends added, and each waveform interpolated on it."""
    if not time[0] <= begin < end <= time[-1]:
        raise MeasurementError(
            f"window {begin * 1e6:.4g} to {end * 1e6:.4g} us lies outside the run "
            f"({time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us)")
    inner = (time > begin) & (time < end)
    window = np.concatenate([[begin], time[inner], [end]])
    return (window, *(np.interp(window, time, values) for values in waveforms))


@dataclass
class Run:
    """One transient of the startup bench, with currents as the supply delivers them."""

    time: np.ndarray
    vdd: np.ndarray
    enable: np.ndarray
    supply: np.ndarray
    core: np.ndarray

    def __post_init__(self):
        self.time, self.vdd, self.enable, self.supply, self.core = checked_waveforms(
            self.time, self.vdd, self.enable, self.supply, self.core)

    def at(self, moment):
        """(core, bias, supply, vdd) at a moment inside the run."""
        if not self.time[0] <= moment <= self.time[-1]:
            raise MeasurementError(
                f"reading at {moment * 1e6:.4g} us lies outside the run "
                f"({self.time[0] * 1e6:.4g} to {self.time[-1] * 1e6:.4g} us)")
        supply = float(np.interp(moment, self.time, self.supply))
        core = float(np.interp(moment, self.time, self.core))
        vdd = float(np.interp(moment, self.time, self.vdd))
        return Reading(core, supply - core, supply, vdd)

    def window(self, begin, end):
        """Samples of core and bias current from begin to end, with both ends interpolated."""
        time, core, supply = window_samples(self.time, begin, end, self.core, self.supply)
        return time, core, supply - core

    def ramp_end(self):
        level = self.vdd[-1]
        if level <= 0:
            raise MeasurementError(f"supply ends at {level:.4g} V")
        reached = np.nonzero(self.vdd >= level * (1 - RAMP_TOLERANCE))[0]
        return float(self.time[reached[0]])

    def enable_edges(self, after):
        """Times of the first fall of en after a moment and of its next rise, at half supply."""
        half = 0.5 * self.vdd[-1]
        low = self.enable < half
        later = self.time > after
        falls = np.nonzero(later[1:] & ~low[:-1] & low[1:])[0]
        if falls.size == 0:
            raise MeasurementError("en never falls after the final reading")
        fall = falls[0] + 1
        rises = np.nonzero(~low[fall + 1:] & low[fall:-1])[0]
        if rises.size == 0:
            raise MeasurementError("en never rises again")
        rise = fall + rises[0] + 1
        quiet = np.nonzero(self.enable[fall:rise] <= 0.01 * self.vdd[-1])[0]
        if quiet.size == 0:
            raise MeasurementError("en never reaches vss while low")
        return (_crossing(self.time, self.enable, fall, half),
                float(self.time[fall + quiet[-1]]),
                _crossing(self.time, self.enable, rise, half))


@dataclass
class Reading:
    core: float
    bias: float
    supply: float
    vdd: float


def _crossing(time, values, index, level):
    """Linear crossing of a level between samples index - 1 and index."""
    left, right = values[index - 1], values[index]
    share = (level - left) / (right - left)
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def _ratio_error(value, final):
    return abs(value / final - 1) * 100


def settle_error(reading, final):
    """Worse of core and bias current against the final reading, in percent."""
    if final.core < DEAD_CORE_A or reading.core < DEAD_CORE_A:
        return DEAD_PCT
    if final.bias <= 0:
        raise MeasurementError(f"final bias current is {final.bias:.4g} A")
    return max(_ratio_error(reading.core, final.core), _ratio_error(reading.bias, final.bias))


def _entry(time, values, final):
    """Time at which values enter the band around final for good, or None if they end outside."""
    half_width = SETTLE_BAND * abs(final)
    outside = np.abs(values - final) > half_width
    if outside[-1]:
        return None
    last = np.nonzero(outside)[0]
    if last.size == 0:
        return float(time[0])
    index = last[-1] + 1
    edge = final + np.copysign(half_width, values[index - 1] - final)
    return _crossing(time, values, index, edge)


def settle_time(run, begin, end, final):
    """Microseconds after begin until core and bias current both stay within 2 % of final."""
    if final.core < DEAD_CORE_A:
        return DEAD_US
    if final.bias <= 0:
        raise MeasurementError(f"final bias current is {final.bias:.4g} A")
    time, core, bias = run.window(begin, end)
    entries = [_entry(time, core, final.core), _entry(time, bias, final.bias)]
    if None in entries:
        return DEAD_US
    return (max(entries) - begin) * 1e6


# ---------------------------------------------------------------- figures

def sequence_figures(run):
    """Figures of the 100 ns ramp and the enable toggle, in print order."""
    start = run.ramp_end()
    settled = run.at(start + SETTLE_S)
    final = run.at(start + FINAL_S)
    fall, quiet, rise = run.enable_edges(start)
    if fall <= start + FINAL_S:
        raise MeasurementError(
            f"en falls at {fall * 1e6:.4g} us, before the final reading at "
            f"{(start + FINAL_S) * 1e6:.4g} us")
    off = run.at(quiet)
    again = run.at(rise + SETTLE_S)
    return {
        "settle_error_pct": settle_error(settled, final),
        "settle_time_us": settle_time(run, start, start + FINAL_S, final),
        "power_mw": final.vdd * final.supply * 1e3,
        "core_current_ma": final.core * 1e3,
        "bias_current_ma": final.bias * 1e3,
        "off_current_ua": off.supply * 1e6,
        "enable_settle_error_pct": settle_error(again, final),
        "enable_settle_time_us": settle_time(run, rise, run.time[-1], final),
    }, final


def slow_ramp_error(run, final):
    """Core current 20 us after a slow ramp against the settled core current, in percent."""
    late = run.at(run.ramp_end() + FINAL_S)
    if final.core < DEAD_CORE_A or late.core < DEAD_CORE_A:
        return DEAD_PCT
    return _ratio_error(late.core, final.core)


def read_run(path):
    raw = read_raw(path)
    return Run(raw.real("time"), raw.real("v(vdd)"), raw.real("v(en_drive)"),
               -raw.real("i(vdd)"), raw.real("i(vsense)"))


def figures(sequence_path, slow_path):
    """The startup bench figures, in print order."""
    values, final = sequence_figures(read_run(sequence_path))
    values["slow_ramp_error_pct"] = slow_ramp_error(read_run(slow_path), final)
    return values
