# ----------------------------------------------------------------------------
# model.py  fit of the two-port model from block runs
# ----------------------------------------------------------------------------

import math

import numpy as np

from nookcoil.band import value_at
from nookcoil.errors import MeasurementError

CENTRE_HZ = 2.44e9
FIT_BAND_HZ = (2.40e9, 2.48e9)
PORT_OHM = 50.0

# The bias feed R_iso is the gate's only DC path. At RF it holds about 1 % of
# the stage's input admittance, so the model takes its drawn value.
R_FEED_OHM = 12e3

# A local fit over the band must leave at most this share of the fitted
# susceptance, so that a tank that is not a parallel RLC fails the fit.
RESIDUAL_LIMIT = 0.02


def _positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"fitted {name} is {value:.4g}, not a positive value")
    return float(value)


def _not_negative(name, value):
    if not math.isfinite(value) or value < 0:
        raise MeasurementError(f"fitted {name} is {value:.4g}, a negative loss")
    return float(value)


# ---------------------------------------------------------------- spot fits

def series_rl(frequency, impedance, point=CENTRE_HZ):
    """(R, L) of Z = R + j w L at one frequency."""
    z = value_at(frequency, impedance, point)
    return _not_negative("series resistance", z.real), _positive("inductance", z.imag / (2 * math.pi * point))


def series_rc(frequency, impedance, point=CENTRE_HZ):
    """(R, C) of Z = R + 1 / (j w C) at one frequency."""
    z = value_at(frequency, impedance, point)
    if z.imag >= 0:
        raise MeasurementError(f"impedance {z:.4g} at {point:.4g} Hz is not capacitive")
    return _not_negative("series resistance", z.real), _positive("capacitance", -1 / (2 * math.pi * point * z.imag))


def shunt_gc(frequency, admittance, point=CENTRE_HZ):
    """(G, C) of Y = G + j w C at one frequency."""
    y = value_at(frequency, admittance, point)
    return _not_negative("shunt conductance", y.real), _positive("capacitance", y.imag / (2 * math.pi * point))


# ---------------------------------------------------------------- band fit

def parallel_rlc(frequency, admittance, band=FIT_BAND_HZ, point=CENTRE_HZ):
    """(R, L, C, residual) of Y = 1/R + 1/(j w L) + j w C.

    C and L come from a least-squares line of Im Y = w C - 1/(w L) over the
    band, R from Re Y at the centre. The residual is the RMS misfit of Im Y
    over the band, as a share of |Y| at the centre.
    """
    frequency = np.asarray(frequency, dtype=float).real
    admittance = np.asarray(admittance, dtype=complex)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three points in the band {band[0]:.4g} to {band[1]:.4g} Hz")
    # columns scaled to the centre frequency, so that both are near 1
    ratio = frequency[inside] / point
    omega_centre = 2 * math.pi * point
    susceptance = admittance[inside].imag
    basis = np.column_stack([ratio, -1 / ratio])
    (capacitive, inductive), *_ = np.linalg.lstsq(basis, susceptance, rcond=None)
    centre = value_at(frequency, admittance, point)
    misfit = basis @ [capacitive, inductive] - susceptance
    residual = float(np.sqrt(np.mean(misfit ** 2)) / abs(centre))
    if residual > RESIDUAL_LIMIT:
        raise MeasurementError(f"parallel RLC misfit {residual:.3g} of |Y| exceeds {RESIDUAL_LIMIT}")
    capacitance = _positive("tank capacitance", capacitive / omega_centre)
    inductance = 1 / (omega_centre * _positive("inverse inductance", inductive))
    conductance = _positive("tank conductance", centre.real)
    return 1 / conductance, inductance, capacitance, residual


# ---------------------------------------------------------------- two-ports

def y_from_z(z11, z12, z21, z22):
    """Y matrices, shape (n, 2, 2), of a sweep of Z matrices."""
    z = np.empty((len(z11), 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1] = z11, z12, z21, z22
    if np.any(np.abs(np.linalg.det(z)) == 0):
        raise MeasurementError("singular impedance matrix")
    return np.linalg.inv(z)


def output_network(frequency, y, load_ohm=PORT_OHM):
    """Tank, series capacitor and shunt of the pi that y holds, less the port's load."""
    y = np.array(y, dtype=complex)
    y[:, 1, 1] -= 1 / load_ohm
    tank = y[:, 0, 0] + y[:, 0, 1]
    series = -y[:, 0, 1]
    shunt = y[:, 1, 1] + y[:, 0, 1]
    r_tank, l_tank, c_tank, residual = parallel_rlc(frequency, tank)
    r_series, c_series = series_rc(frequency, 1 / series)
    g_shunt, c_shunt = shunt_gc(frequency, shunt)
    return {"r_tank": r_tank, "l_tank": l_tank, "c_tank": c_tank, "r_series": r_series,
            "c_series": c_series, "g_shunt": g_shunt, "c_shunt": c_shunt}, residual


def stage(frequency, y11, y21, point=CENTRE_HZ, r_feed=R_FEED_OHM):
    """(r_gs, c_gs, y21) of the stage with its drain shorted, the bias feed taken off y11."""
    r_gs, c_gs = series_rc(frequency, 1 / (np.asarray(y11) - 1 / r_feed), point)
    transfer = value_at(frequency, y21, point)
    _positive("in-phase gm", transfer.real)
    return r_gs, c_gs, transfer


# ---------------------------------------------------------------- whole fit

def linear_parameters(blocks):
    """Model parameters from the block sweeps.

    blocks holds complex sweeps over frequency: gate_coil and source_coil
    (series impedance of each coil), dc_block (impedance of the input DC block),
    stage_y11, stage_y21 and stage_y12, and the output network's z11, z12,
    z21, z22.
    """
    frequency = blocks["frequency"]
    r_gate_coil, l_gate = series_rl(frequency, blocks["gate_coil"])
    r_source, l_source = series_rl(frequency, blocks["source_coil"])
    r_block, c_block = series_rc(frequency, blocks["dc_block"])
    r_gs, c_gs, y21 = stage(frequency, blocks["stage_y11"], blocks["stage_y21"])
    y = y_from_z(blocks["z11"], blocks["z12"], blocks["z21"], blocks["z22"])
    output, residual = output_network(frequency, y)
    y12 = value_at(frequency, blocks["stage_y12"], CENTRE_HZ)
    parameters = {"r_gate": r_gate_coil + r_block + r_gs, "l_gate": l_gate, "c_block": c_block,
                  "c_gs": c_gs, "r_feed": R_FEED_OHM, "r_source": r_source, "l_source": l_source,
                  "f_centre": CENTRE_HZ, "gm": y21.real, "gm_q": y21.imag,
                  "g_reverse": y12.real, "c_reverse": y12.imag / (2 * math.pi * CENTRE_HZ), **output}
    figures = {"gm_ms": abs(y21) * 1e3, "gm_phase_deg": math.degrees(np.angle(y21)), "c_gs_ff": c_gs * 1e15,
               "r_gate_ohm": parameters["r_gate"], "l_gate_nh": l_gate * 1e9,
               "l_source_nh": l_source * 1e9, "r_tank_ohm": output["r_tank"],
               "tank_misfit": residual}
    return parameters, figures


def input_impedance(s11, port_ohm=PORT_OHM):
    return port_ohm * (1 + s11) / (1 - s11)


def corrected_input(parameters, model_s11, transistor_s11, point=CENTRE_HZ):
    """Parameters whose gate loop takes up the input impedance that the model misses at point.

    r_gate and l_gate sit in series outside the source coil's feedback, so a
    change in them moves the model's input impedance by exactly that change.
    """
    missed = input_impedance(transistor_s11) - input_impedance(model_s11)
    corrected = dict(parameters)
    corrected["r_gate"] = _not_negative("corrected gate loss", parameters["r_gate"] + missed.real)
    corrected["l_gate"] = _positive("corrected gate inductance",
                                    parameters["l_gate"] + missed.imag / (2 * math.pi * point))
    return corrected, missed


def model_card(name, parameters, **nonlinear):
    """The .model line of the compiled Verilog-A module.

    nonlinear may hold g3, q3, i_limit and v_limit; those left out keep the
    module's defaults, a linear device with its bounds far away.
    """
    unknown = set(nonlinear) - {"g3", "q3", "i_limit", "v_limit"}
    if unknown:
        raise MeasurementError(f"unknown model parameters {sorted(unknown)}")
    values = {**parameters, **nonlinear}
    return f".model {name} lna " + " ".join(f"{key}={value:.6e}" for key, value in values.items())


# ---------------------------------------------------------------- third order

TONES_HZ = (2.44e9, 2.45e9)
WINDOW_S = 100e-9

SLOPE_RANGE = (2.7, 3.3)


def products(tones=TONES_HZ):
    """Lower and upper third-order products, 2 f1 - f2 and 2 f2 - f1."""
    first, second = tones
    return 2 * first - second, 2 * second - first


def power_dbm(peak_volts, load_ohm=PORT_OHM):
    if peak_volts == 0:
        raise MeasurementError("zero amplitude has no power in dBm")
    return float(10 * math.log10(abs(peak_volts) ** 2 / (2 * load_ohm) / 1e-3))


def intercept_dbm(pin_dbm, fundamental_dbm, im3_dbm):
    """Input third-order intercept from one level in the slope-3 region."""
    return pin_dbm + (fundamental_dbm - im3_dbm) / 2


# The model's output products may miss the transistors' by this share of their
# size, or the fit fails.
PRODUCT_MISFIT = 0.1


def solve_third_order(target, baseline, trial_g3, trial_q3, g3_step, q3_step):
    """(g3, q3, misfit) whose output products match target.

    Each argument maps the two third-order products to complex outputs:
    target from the transistors, baseline from a model run with g3 = q3 = 0,
    trial_g3 from a run with g3 = g3_step, trial_q3 from one with
    q3 = q3_step. Over the baseline the products are linear in g3 and q3
    while both are weak, so a least-squares fit over the real and imaginary
    parts of both products gives the two signed coefficients.
    """
    wanted = sorted(target)
    if len(wanted) != 2 or any(frequency not in run for run in (baseline, trial_g3, trial_q3) for frequency in wanted):
        raise MeasurementError("the runs must hold both third-order products")
    basis = np.array([[trial_g3[frequency] - baseline[frequency], trial_q3[frequency] - baseline[frequency]]
                      for frequency in wanted])
    goal = np.array([target[frequency] - baseline[frequency] for frequency in wanted])
    real_basis = np.vstack([basis.real, basis.imag])
    real_goal = np.concatenate([goal.real, goal.imag])
    (g3, q3), *_ = np.linalg.lstsq(real_basis, real_goal, rcond=None)
    misfit = float(np.linalg.norm(real_basis @ [g3, q3] - real_goal) / np.linalg.norm(real_goal))
    if not math.isfinite(misfit) or misfit > PRODUCT_MISFIT:
        raise MeasurementError(f"the model's products miss the transistors' by {misfit:.2f} of their size")
    return float(g3) * g3_step, float(q3) * q3_step, misfit


def im3_slope(low, high):
    """(slope, third_order): dB of IM3 per dB of input between two (pin_dbm, im3_dbm) levels,
    and whether it lies in SLOPE_RANGE."""
    if high[0] == low[0]:
        raise MeasurementError("the two levels are the same")
    slope = (high[1] - low[1]) / (high[0] - low[0])
    if not math.isfinite(slope):
        raise MeasurementError(f"IM3 slope {slope} is not a number")
    return slope, SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]


# ---------------------------------------------------------------- compression

def compression_dbm(levels, gains, drop_db=1.0):
    """Input level where the gain first falls drop_db below that of the lowest level, interpolated."""
    levels, gains = np.asarray(levels, dtype=float), np.asarray(gains, dtype=float)
    if levels.shape != gains.shape or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels must rise and match the gains")
    if not np.all(np.isfinite(gains)):
        raise MeasurementError("the gains hold NaN or infinite values")
    fallen = gains[0] - gains
    for index in range(1, levels.size):
        if fallen[index] >= drop_db:
            share = (drop_db - fallen[index - 1]) / (fallen[index] - fallen[index - 1])
            return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))
    raise MeasurementError(f"the gain does not fall {drop_db} dB up to {levels[-1]:g} dBm")
