# ----------------------------------------------------------------------------
# loop.py  gate-bias loop damping from a supply step
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from nookcoil.errors import MeasurementError
from nookcoil.raw import read_raw
from nookcoil.startup import DEAD_CORE_A, checked_waveforms, window_samples

# windows
BEFORE_S = 50e-9
FINAL_S = 300e-9
SETTLE_S = 1e-6

# The vdd step moves M1's drain at once (mid follows vcas through MV1), so the core
# current jumps by channel-length modulation, and M1's Cgd kicks the gate, before the
# replica can answer through its 15 ns filter and the 54 ns R_iso pole. Both peak about
# 6 ns after the edge at every corner, so excursions are read from 10 ns on, and the
# first of them, which holds the feedthrough, serves only as the start of the count.
HOLD_S = 10e-9

# edges and bands
MIN_STEP_V = 5e-3
EDGE_SHARE = 0.01
BAND_SHARE = 0.01

# The floor sits well under the smallest settled change of the schematic (1.14 % at
# ff_cold in signoff sim of the loop bench) and far above the numerical noise, which
# moved the core current by about 1e-9 of itself when the step did not reach the core.
FLOOR_PCT = 0.2

DEAD_PCT = 100.0
DEAD_RINGING = 1.0


@dataclass
class Step:
    """One supply-step transient, with the core current through the source coil's return."""

    time: np.ndarray
    vdd: np.ndarray
    core: np.ndarray

    def __post_init__(self):
        self.time, self.vdd, self.core = checked_waveforms(self.time, self.vdd, self.core)

    def edge(self):
        """Start and end of the supply step, and its size in volts."""
        size = self.vdd[-1] - self.vdd[0]
        if abs(size) < MIN_STEP_V:
            raise MeasurementError(f"supply steps by {size * 1e3:.4g} mV only")
        tolerance = EDGE_SHARE * abs(size)
        moved = np.nonzero(np.abs(self.vdd - self.vdd[0]) > tolerance)[0]
        if moved[0] == 0:
            raise MeasurementError("supply moves at the first point")
        away = np.nonzero(np.abs(self.vdd - self.vdd[-1]) > tolerance)[0]
        return float(self.time[moved[0] - 1]), float(self.time[away[-1] + 1]), float(size)

    def window(self, begin, end):
        """Time and core current from begin to end, with both ends interpolated."""
        return window_samples(self.time, begin, end, self.core)


def _mean(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2) / (time[-1] - time[0]))


def excursions(error, band):
    """Peaks of the excursions beyond the band, alternating in side, and the first one's index.

    A return inside the band followed by a new exit on the same side extends the
    excursion, so only a crossing of the whole band starts a new one.
    """
    peaks, sides = [], []
    outside = np.nonzero(np.abs(error) > band)[0]
    for index in outside:
        side = np.sign(error[index])
        if not sides or side != sides[-1]:
            peaks.append(abs(error[index]))
            sides.append(side)
        else:
            peaks[-1] = max(peaks[-1], abs(error[index]))
    first = int(outside[0]) if outside.size else None
    return peaks, sides, first


# ---------------------------------------------------------------- figures

def figures(step):
    """The loop bench figures, in print order.

    error is the core current less its final value, over the settled change. The
    first excursion after the hold-off is the feedthrough, so the loop's damping is
    judged by what follows: the overshoot to the other side of the final value, and
    the ratio of each later peak to the one before it.
    """
    start, end, size = step.edge()
    if start - BEFORE_S < step.time[0]:
        raise MeasurementError(f"the run starts less than {BEFORE_S * 1e9:.4g} ns before the step")
    if step.time[-1] - FINAL_S < end + SETTLE_S:
        raise MeasurementError(f"the run ends less than {(SETTLE_S + FINAL_S) * 1e6:.4g} us "
                               f"after the step")

    before_time, before_core = step.window(start - BEFORE_S, start)
    final_time, final_core = step.window(step.time[-1] - FINAL_S, step.time[-1])
    before = _mean(before_time, before_core)
    final = _mean(final_time, final_core)
    change = final - before
    values = {"supply_step_mv": size * 1e3, "step_change_pct": 0.0,
              "first_peak_pct": DEAD_PCT, "overshoot_pct": DEAD_PCT, "ringing": DEAD_RINGING}
    if before < DEAD_CORE_A or final < DEAD_CORE_A:
        return values
    values["step_change_pct"] = abs(change) / before * 100
    if values["step_change_pct"] < FLOOR_PCT:
        return values

    band = BAND_SHARE * abs(change)
    if np.ptp(before_core) > band or np.ptp(final_core) > band:
        return values
    time, core = step.window(end + HOLD_S, step.time[-1])
    error = (core - final) / change
    peaks, sides, first = excursions(error, BAND_SHARE)
    if not peaks:
        overshoot = largest = float(np.max(np.abs(error)))
    else:
        largest = peaks[0]
        overshoot = max(0.0, float(np.max(-sides[0] * error[first:])))
    later = [following / peak for peak, following in zip(peaks[1:], peaks[2:])]
    values["first_peak_pct"] = largest * 100
    values["overshoot_pct"] = overshoot * 100
    values["ringing"] = max(later, default=0.0)
    return values


def read_step(path):
    raw = read_raw(path)
    return Step(raw.real("time"), raw.real("v(vdd)"), raw.real("i(vsense)"))
