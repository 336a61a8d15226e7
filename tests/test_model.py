# ----------------------------------------------------------------------------
# test_model.py  fit of the two-port model and its compiled form
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess

import numpy as np
import pytest

from nookcoil import model, modelbench
from nookcoil.errors import MeasurementError

BAND = np.linspace(2.40e9, 2.48e9, 9)
OMEGA = 2 * np.pi * BAND

ELEMENTS = {"r_gate": 13 + 0.05 + 5, "l_gate": 8.6e-9, "c_block": 4e-12, "c_gs": 0.53e-12,
            "r_source": 0.7, "l_source": 0.47e-9, "gm": 34e-3, "r_tank": 350.0, "l_tank": 6e-9,
            "c_tank": 0.5e-12, "r_series": 1.0, "c_series": 0.6e-12, "g_shunt": 1e-3, "c_shunt": 0.15e-12}


# ---------------------------------------------------------------- spot and band fits

def test_series_rl_and_rc_return_their_elements():
    assert model.series_rl(BAND, 2.0 + 1j * OMEGA * 3e-9) == pytest.approx((2.0, 3e-9))
    assert model.series_rc(BAND, 0.5 + 1 / (1j * OMEGA * 2e-12)) == pytest.approx((0.5, 2e-12))
    assert model.shunt_gc(BAND, 1e-3 + 1j * OMEGA * 0.2e-12) == pytest.approx((1e-3, 0.2e-12))


def test_series_rl_refuses_a_capacitor():
    with pytest.raises(MeasurementError, match="not a positive"):
        model.series_rl(BAND, 1 / (1j * OMEGA * 1e-12))


def test_series_rc_refuses_an_inductor():
    with pytest.raises(MeasurementError, match="not capacitive"):
        model.series_rc(BAND, 1j * OMEGA * 1e-9)


def test_negative_loss_fails():
    with pytest.raises(MeasurementError, match="negative loss"):
        model.series_rl(BAND, -1.0 + 1j * OMEGA * 1e-9)


def test_parallel_rlc_returns_its_elements():
    admittance = 1 / 400 + 1 / (1j * OMEGA * 5e-9) + 1j * OMEGA * 0.8e-12
    r, l, c, residual = model.parallel_rlc(BAND, admittance)
    assert (r, l, c) == pytest.approx((400, 5e-9, 0.8e-12), rel=1e-6)
    assert residual < 1e-9


def test_parallel_rlc_fails_on_a_second_resonance():
    # a sharp series LC in parallel resonates at 2.44 GHz, which no parallel RLC follows
    admittance = (1 / 400 + 1 / (1j * OMEGA * 5e-9) + 1j * OMEGA * 0.8e-12
                  + 1 / (2 + 1j * OMEGA * 100e-9 + 1 / (1j * OMEGA * 42.55e-15)))
    with pytest.raises(MeasurementError, match="misfit"):
        model.parallel_rlc(BAND, admittance)


def test_parallel_rlc_needs_points_in_the_band():
    with pytest.raises(MeasurementError, match="fewer than three"):
        model.parallel_rlc(BAND[:2], np.ones(2) * (1e-3 + 1e-3j))


# ---------------------------------------------------------------- block runs of known elements

def test_block_runs_of_known_elements_give_them_back(simulate):
    blocks = modelbench.read_blocks(simulate("model_blocks_rlc") / "blocks.raw")
    parameters, figures = model.linear_parameters(blocks)
    for name, value in ELEMENTS.items():
        assert parameters[name] == pytest.approx(value, rel=5e-3), name
    assert figures["gm_phase_deg"] == pytest.approx(0, abs=0.1)


def test_block_run_missing_a_probe_fails(copy_run):
    folder = copy_run("model_blocks_rlc")
    (folder / "blocks.raw").unlink()
    with pytest.raises(MeasurementError):
        modelbench.read_blocks(folder / "blocks.raw")


def test_garbled_block_run_fails(copy_run):
    folder = copy_run("model_blocks_rlc")
    path = folder / "blocks.raw"
    path.write_bytes(path.read_bytes()[:600])
    with pytest.raises(MeasurementError):
        modelbench.read_blocks(path)


# ---------------------------------------------------------------- third order

BASELINE = {2.43e9: 0.01 + 0.02j, 2.46e9: -0.01 + 0.03j}
TRIAL_G3 = {2.43e9: 1.2 - 0.4j, 2.46e9: 1.1 - 0.5j}
TRIAL_C3 = {2.43e9: 0.3 + 0.9j, 2.46e9: 0.35 + 0.95j}


@pytest.mark.parametrize("g3, c3", [(-0.02, 0.5e-12), (0.03, -1.5e-12)])
def test_third_order_returns_signed_coefficients(g3, c3):
    trial_g3 = {frequency: BASELINE[frequency] + value for frequency, value in TRIAL_G3.items()}
    trial_c3 = {frequency: BASELINE[frequency] + value for frequency, value in TRIAL_C3.items()}
    target = {frequency: BASELINE[frequency] + g3 / 0.01 * TRIAL_G3[frequency] + c3 / 1e-12 * TRIAL_C3[frequency]
              for frequency in TRIAL_G3}
    fitted_g3, fitted_c3, misfit = model.solve_third_order(target, BASELINE, trial_g3, trial_c3, 0.01, 1e-12)
    assert (fitted_g3, fitted_c3) == pytest.approx((g3, c3))
    assert misfit < 1e-9


def test_third_order_fails_when_the_model_cannot_follow():
    # the two products turn opposite ways, which no real g3 and c3 give
    target = {2.43e9: 0.02 * TRIAL_G3[2.43e9], 2.46e9: -0.02 * TRIAL_G3[2.46e9]}
    with pytest.raises(MeasurementError, match="miss"):
        model.solve_third_order(target, BASELINE, TRIAL_G3, TRIAL_C3, 0.01, 1e-12)


def test_third_order_needs_both_products():
    with pytest.raises(MeasurementError, match="both"):
        model.solve_third_order({2.43e9: 1j}, BASELINE, TRIAL_G3, TRIAL_C3, 0.01, 1e-12)
    with pytest.raises(MeasurementError, match="both"):
        model.solve_third_order({2.43e9: 1j, 2.46e9: 1j}, BASELINE, {2.43e9: 1}, TRIAL_C3, 0.01, 1e-12)


def test_im3_slope():
    assert model.im3_slope((-38, -107.4), (-32, -89.0)) == pytest.approx(3.0667, rel=1e-3)
    with pytest.raises(MeasurementError, match="slope"):
        model.im3_slope((-32, -89.0), (-26, -65.8))
    with pytest.raises(MeasurementError, match="same"):
        model.im3_slope((-32, -89.0), (-32, -89.0))


def test_intercept_and_power():
    assert model.power_dbm(1.0) == pytest.approx(10.0)
    assert model.intercept_dbm(-38, -23.2, -107.4) == pytest.approx(4.1)
    with pytest.raises(MeasurementError):
        model.power_dbm(0)


# ---------------------------------------------------------------- compiled model

def _compiled(folder, parameters, g3=0.0, c3=0.0):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice must be on PATH")
    modelbench.compile_model(folder)
    (folder / "model_card.spice").write_text(model.model_card("lna_fit", parameters, g3, c3) + "\n")


@pytest.mark.parametrize("g3, c3", [(-0.02, 0.5e-12), (0.015, -2e-12)])
def test_model_runs_give_back_a_known_g3_and_c3(tmp_path, g3, c3):
    _compiled(tmp_path, ELEMENTS)
    level = modelbench.MODEL_LEVEL_DBM
    known = modelbench.run_model_tone(tmp_path, ELEMENTS, level, g3, c3, name="known")
    baseline = modelbench.run_model_tone(tmp_path, ELEMENTS, level, name="baseline")
    trial_g3 = modelbench.run_model_tone(tmp_path, ELEMENTS, level, g3=modelbench.G3_STEP, name="trial_g3")
    trial_c3 = modelbench.run_model_tone(tmp_path, ELEMENTS, level, c3=modelbench.C3_STEP, name="trial_c3")
    target = {product: known[product] for product in model.products()}
    fitted_g3, fitted_c3, misfit = model.solve_third_order(target, baseline, trial_g3, trial_c3,
                                                           modelbench.G3_STEP, modelbench.C3_STEP)
    # both coefficients as one complex term at the tones, within 3 % of its size
    omega = 2 * math.pi * 2.445e9
    assert abs(complex(fitted_g3, omega * fitted_c3) - complex(g3, omega * c3)) < 0.03 * abs(complex(g3, omega * c3))
    assert misfit < 0.02


def _elements_s21(parameters, frequency):
    """S21, vgs per volt of EMF and the source coil's feedback on the device current.

    The model's circuit between 50 ohm ports, by loop and nodal algebra. The
    feedback is the share of a current injected from drain to source that stays
    in the device once the input loop answers it.
    """
    p, omega = parameters, 2 * np.pi * frequency
    z_gs = 1 / (1j * omega * p["c_gs"])
    z_source = p["r_source"] + 1j * omega * p["l_source"]
    z_in = (p["r_gate"] + 1j * omega * p["l_gate"] + 1 / (1j * omega * p["c_block"]) + z_gs
            + z_source * (1 + p["gm"] * z_gs))
    vgs = z_gs / (50 + z_in)
    y_shunt = p["g_shunt"] + 1j * omega * p["c_shunt"] + 1 / 50
    z_series = p["r_series"] + 1 / (1j * omega * p["c_series"])
    y_drain = (1 / p["r_tank"] + 1 / (1j * omega * p["l_tank"]) + 1j * omega * p["c_tank"]
               + 1 / (z_series + 1 / y_shunt))
    drain = -p["gm"] * vgs / y_drain
    feedback = 1 - p["gm"] * z_gs * z_source / (50 + z_in)
    return 2 * drain / (1 + z_series * y_shunt), vgs, feedback


def test_compiled_model_follows_its_equations(tmp_path):
    _compiled(tmp_path, ELEMENTS)
    modelbench.run_ngspice(modelbench.PORTS_DECK.read_text(), tmp_path, "ports")
    fitted = modelbench.read_raw(tmp_path / "ports.raw")
    expected, _, _ = _elements_s21(ELEMENTS, fitted.real("frequency"))
    assert np.allclose(2 * fitted.vector("v(p2)"), expected, rtol=1e-4)


def test_compiled_model_intercept_follows_g3(tmp_path):
    g3 = -0.02
    _compiled(tmp_path, ELEMENTS, g3)
    level = -30
    modelbench.run_ngspice(modelbench.with_levels(modelbench.TONE_DECK.read_text(), level), tmp_path, "tone")
    output = modelbench.spectrum(tmp_path / "model_twotone.raw", lambda raw: raw.real("v(p2)"),
                                 (*model.TONES_HZ, *model.products()))
    measured = model.intercept_dbm(level, *modelbench.tone_powers(output))

    # vgs amplitude at the intercept, where the cube's products equal the tones
    _, vgs, feedback = _elements_s21(ELEMENTS, np.array(model.TONES_HZ))
    amplitude = math.sqrt(4 / 3 * ELEMENTS["gm"] / abs(g3 * feedback.mean()))
    emf = amplitude / np.abs(vgs).mean()
    expected = 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)
    assert measured == pytest.approx(expected, abs=0.3)
