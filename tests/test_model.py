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
            "r_feed": 12e3, "r_source": 0.7, "l_source": 0.47e-9, "f_centre": 2.44e9,
            "gm": 34e-3, "gm_q": -6e-3, "g_reverse": 0.0, "c_reverse": -10e-15,
            "r_tank": 350.0, "l_tank": 6e-9, "c_tank": 0.51e-12, "r_series": 1.0, "c_series": 0.6e-12,
            "g_shunt": 1e-3, "c_shunt": 0.15e-12}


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
        assert parameters[name] == pytest.approx(value, rel=5e-3, abs=1e-9), name
    assert figures["gm_phase_deg"] == pytest.approx(math.degrees(math.atan2(-6, 34)), abs=0.05)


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
TRIAL_Q3 = {2.43e9: 0.3 + 0.9j, 2.46e9: 0.35 + 0.95j}


@pytest.mark.parametrize("g3, q3", [(-0.02, 0.005), (0.03, -0.015)])
def test_third_order_returns_signed_coefficients(g3, q3):
    trial_g3 = {frequency: BASELINE[frequency] + value for frequency, value in TRIAL_G3.items()}
    trial_q3 = {frequency: BASELINE[frequency] + value for frequency, value in TRIAL_Q3.items()}
    target = {frequency: BASELINE[frequency] + g3 / 0.01 * TRIAL_G3[frequency] + q3 / 0.01 * TRIAL_Q3[frequency]
              for frequency in TRIAL_G3}
    fitted_g3, fitted_q3, misfit = model.solve_third_order(target, BASELINE, trial_g3, trial_q3, 0.01, 0.01)
    assert (fitted_g3, fitted_q3) == pytest.approx((g3, q3))
    assert misfit < 1e-9


def test_third_order_fails_when_the_model_cannot_follow():
    # the two products turn opposite ways, which no real g3 and q3 give
    target = {2.43e9: 0.02 * TRIAL_G3[2.43e9], 2.46e9: -0.02 * TRIAL_G3[2.46e9]}
    with pytest.raises(MeasurementError, match="miss"):
        model.solve_third_order(target, BASELINE, TRIAL_G3, TRIAL_Q3, 0.01, 0.01)


def test_third_order_needs_both_products():
    with pytest.raises(MeasurementError, match="both"):
        model.solve_third_order({2.43e9: 1j}, BASELINE, TRIAL_G3, TRIAL_Q3, 0.01, 0.01)
    with pytest.raises(MeasurementError, match="both"):
        model.solve_third_order({2.43e9: 1j, 2.46e9: 1j}, BASELINE, {2.43e9: 1}, TRIAL_Q3, 0.01, 0.01)


def test_im3_slope():
    slope, third_order = model.im3_slope((-38, -107.4), (-32, -89.0))
    assert (slope, third_order) == (pytest.approx(3.0667, rel=1e-3), True)
    assert model.im3_slope((-32, -89.0), (-26, -73.4)) == (pytest.approx(2.6), False)
    assert model.im3_slope((-38, -100.0), (-32, -79.0)) == (pytest.approx(3.5), False)
    assert model.im3_slope((-32, -79.0), (-38, -100.0)) == (pytest.approx(3.5), False)
    with pytest.raises(MeasurementError, match="same"):
        model.im3_slope((-32, -89.0), (-32, -89.0))


def test_intercept_and_power():
    assert model.power_dbm(1.0) == pytest.approx(10.0)
    assert model.intercept_dbm(-38, -23.2, -107.4) == pytest.approx(4.1)
    with pytest.raises(MeasurementError):
        model.power_dbm(0)


# ---------------------------------------------------------------- compiled model

def _compiled(folder, parameters, **nonlinear):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice must be on PATH")
    modelbench.compile_model(folder)
    (folder / "model_card.spice").write_text(model.model_card("lna_fit", parameters, **nonlinear) + "\n")


@pytest.mark.parametrize("g3, q3", [(-0.02, 0.01), (0.015, -0.02)])
def test_model_runs_give_back_a_known_g3_and_q3(tmp_path, g3, q3):
    _compiled(tmp_path, ELEMENTS)
    level = modelbench.LEVELS_DBM[0]
    known = modelbench.run_model_tone(tmp_path, ELEMENTS, level, name="known", g3=g3, q3=q3)
    fitted_g3, fitted_q3, misfit = modelbench.fit_third_order(tmp_path, ELEMENTS, level, known)
    assert fitted_g3 == pytest.approx(g3, rel=0.03)
    assert fitted_q3 == pytest.approx(q3, rel=0.03)
    assert misfit < 0.02


def _network(parameters, frequency, injected=None):
    """Node voltages (gate, source, drain, rf_out) and S11 of the linear model between 50 ohm ports.

    The source is 1 V of EMF at port 1 unless injected holds a current in A,
    which then flows from the drain into the source node as the channel's own.
    """
    p, omega = parameters, 2 * np.pi * frequency
    loop = p["r_gate"] + 1j * omega * p["l_gate"] + 1 / (1j * omega * p["c_block"]) + 50
    y_gs = 1j * omega * p["c_gs"]
    z_source = p["r_source"] + 1j * omega * p["l_source"]
    lag = 1 + 1j * omega * p["gm_q"] / (2 * np.pi * p["f_centre"] * p["gm"])
    reverse = p["g_reverse"] + 1j * omega * p["c_reverse"]
    y_tank = 1 / p["r_tank"] + 1 / (1j * omega * p["l_tank"]) + 1j * omega * p["c_tank"]
    y_series = 1 / (p["r_series"] + 1 / (1j * omega * p["c_series"]))
    y_shunt = p["g_shunt"] + 1j * omega * p["c_shunt"] + 1 / 50
    gm = p["gm"]
    matrix = np.array([
        [1 / loop + y_gs + 1 / p["r_feed"], -y_gs, reverse, 0],
        [-y_gs - gm, y_gs + 1 / z_source + gm, 0, 0],
        [gm * lag, -gm * lag, y_tank + y_series, -y_series],
        [0, 0, -y_series, y_series + y_shunt]])
    drive = np.array([1 / loop, 0, 0, 0]) if injected is None else injected * np.array([0, 1, -lag, 0])
    nodes = np.linalg.solve(matrix, drive)
    current = (1 - nodes[0]) / loop if injected is None else -nodes[0] / loop
    return nodes, 2 * (1 - 50 * current) - 1


def test_compiled_model_follows_its_equations(tmp_path):
    _compiled(tmp_path, ELEMENTS)
    modelbench.run_ngspice(modelbench.PORTS_DECK.read_text(), tmp_path, "ports")
    fitted = modelbench.read_ports(tmp_path / "ports.raw")
    for index, frequency in enumerate(fitted["frequency"]):
        nodes, s11 = _network(ELEMENTS, frequency)
        assert 2 * nodes[3] == pytest.approx(fitted["s21"][index], rel=1e-4)
        assert s11 == pytest.approx(fitted["s11"][index], rel=1e-4, abs=1e-5)


def test_compiled_model_intercept_follows_g3(tmp_path):
    g3 = -0.02
    _compiled(tmp_path, ELEMENTS, g3=g3)
    level = -30
    output = modelbench.run_model_tone(tmp_path, ELEMENTS, level, name="tone", g3=g3)
    measured = model.intercept_dbm(level, *modelbench.tone_powers(output))

    # EMF per tone where the channel's IM3, carried to rf_out, equals the tone
    frequency = np.mean(model.TONES_HZ)
    nodes, _ = _network(ELEMENTS, frequency)
    vgs = abs(nodes[0] - nodes[1])
    transfer = abs(_network(ELEMENTS, frequency, injected=1.0)[0][3])
    emf = math.sqrt(abs(nodes[3]) / (transfer * 0.75 * abs(g3) * vgs ** 3))
    expected = 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)
    assert measured == pytest.approx(expected, abs=0.3)


def test_halved_step_leaves_the_intercept(tmp_path):
    _compiled(tmp_path, ELEMENTS)
    level = modelbench.LEVELS_DBM[0]
    intercepts = [model.intercept_dbm(level, *modelbench.tone_powers(modelbench.run_model_tone(
        tmp_path, ELEMENTS, level, name=f"step_{index}", step=step, g3=-0.02, q3=0.01)))
        for index, step in enumerate((modelbench.TIME_STEP_S, modelbench.TIME_STEP_S / 2))]
    assert abs(intercepts[1] - intercepts[0]) < 0.1


# ---------------------------------------------------------------- compression

def test_compression_fit_gives_back_known_bounds(tmp_path):
    _compiled(tmp_path, ELEMENTS)
    known = {"i_limit": 5e-3, "v_limit": 0.5}
    gains = modelbench.model_gains(tmp_path, ELEMENTS, name="known", **known)
    assert gains[0] - gains[-1] > 3
    i_limit, v_limit, worst, failed = modelbench.fit_bounds(tmp_path, ELEMENTS, gains)
    assert i_limit == pytest.approx(known["i_limit"], rel=0.1)
    assert v_limit == pytest.approx(known["v_limit"], rel=0.1)
    assert worst < 0.05
    assert failed == 0


def test_envelope_holds_each_level():
    line = modelbench.envelope((-30, -10), 2.44e9, 40)
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")\n").split()]
    times, emfs = values[0::2], values[1::2]
    assert emfs == pytest.approx([0.02, 0.02, 0.2, 0.2], rel=1e-3)
    assert times == pytest.approx([0, 40 / 2.44e9, 41 / 2.44e9, 80 / 2.44e9])


def test_missing_or_short_gain_run_fails(tmp_path):
    _compiled(tmp_path, ELEMENTS)
    (tmp_path / "envelope.spice").write_text(modelbench.envelope())
    modelbench.model_gains(tmp_path, ELEMENTS, name="whole")
    with pytest.raises(MeasurementError, match="before the last level"):
        modelbench.segment_gains(tmp_path / "whole.raw", (*modelbench.SWEEP_DBM, 0))
    with pytest.raises(MeasurementError, match="where"):
        modelbench.segment_gains(tmp_path / "whole.raw", tuple(level + 1 for level in modelbench.SWEEP_DBM))
    path = tmp_path / "whole.raw"
    path.write_bytes(path.read_bytes()[:3000])
    with pytest.raises(MeasurementError):
        modelbench.segment_gains(path)
    path.unlink()
    with pytest.raises(MeasurementError):
        modelbench.segment_gains(path)


# ---------------------------------------------------------------- ports and logs

def test_greatest_difference_over_the_band():
    frequency = np.array([2.39e9, 2.40e9, 2.44e9, 2.48e9, 2.50e9])
    reference = np.zeros(5, dtype=complex)
    fitted = np.array([0.5, 0.02, 0.05j, -0.03, 0.5])
    assert modelbench.greatest_difference(frequency, fitted, reference) == pytest.approx(0.05)
    assert modelbench.greatest_difference(frequency, reference, fitted[::-1]) == pytest.approx(0.05)
    with pytest.raises(MeasurementError):
        modelbench.greatest_difference(frequency, fitted[:4], reference)
    with pytest.raises(MeasurementError):
        modelbench.greatest_difference(frequency, np.array([0, np.nan, 0, 0, 0]), reference)


def test_corrected_input_takes_up_the_missed_impedance():
    def s11(impedance):
        return (impedance - 50) / (impedance + 50)

    parameters = {"r_gate": 18.0, "l_gate": 8e-9}
    corrected, missed = model.corrected_input(parameters, s11(48 + 8j), s11(43 + 3j))
    assert missed == pytest.approx(-5 - 5j)
    assert corrected["r_gate"] == pytest.approx(13.0)
    assert corrected["l_gate"] == pytest.approx(8e-9 - 5 / (2 * math.pi * 2.44e9))
    with pytest.raises(MeasurementError):
        model.corrected_input(parameters, s11(48 + 8j), s11(20 + 8j))


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node n1#gate",
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22: trouble with node",
    "Error: no such vector v(p3)",
    "fatal: out of memory"])
def test_log_faults_are_caught(line):
    text = f"Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n{line}\nNo. of Data Rows : 9\n"
    assert modelbench.log_faults(text) == [line]


def test_clean_log_has_no_fault():
    text = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 9\n"
    assert modelbench.log_faults(text) == []


def test_floating_node_fails_the_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice must be on PATH")
    deck = "floating node\nV1 a 0 dc 1 ac 1\nC1 a b 1p\nC2 b 0 1p\n.control\nop\nac lin 2 1G 2G\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="singular matrix|stepping failed|transient op"):
        modelbench.run_ngspice(deck, tmp_path, "floating")


def test_compression_point():
    levels = (-30, -20, -10, 0)
    assert model.compression_dbm(levels, (15.0, 14.8, 13.6, 10.0)) == pytest.approx(-20 + 10 * 0.8 / 1.2)
    assert model.compression_dbm(levels, (15.0, 15.2, 14.2, 10.0)) == pytest.approx(-10 + 10 * 0.2 / 4.2)
    with pytest.raises(MeasurementError, match="does not fall"):
        model.compression_dbm(levels, (15.0, 14.9, 14.5, 14.1))
    with pytest.raises(MeasurementError):
        model.compression_dbm(levels[::-1], (15.0, 14.8, 13.6, 10.0))


def test_two_tone_decks_share_the_step():
    decks = [modelbench.TONE_DECK, modelbench.TWOTONE_DECK, modelbench.IIP3_DECK,
             modelbench.ROOT / "benches" / "twotone.sp"]
    step = f"{modelbench.TIME_STEP_S * 1e12:g}p"
    for deck in decks:
        lines = [line.split() for line in deck.read_text().splitlines() if line.startswith("tran ")]
        assert lines, deck.name
        for line in lines:
            assert (line[1], line[4]) == (step, step), deck.name
        assert "reltol=1e-4" in deck.read_text(), deck.name


def test_missing_or_garbled_two_tone_run_fails(tmp_path):
    _compiled(tmp_path, ELEMENTS)
    modelbench.run_model_tone(tmp_path, ELEMENTS, modelbench.LEVELS_DBM[0], name="whole")
    path = tmp_path / "whole.raw"
    path.write_bytes(path.read_bytes()[:5000])
    with pytest.raises(MeasurementError):
        modelbench.spectrum(path, lambda raw: raw.real("v(p2)"), modelbench.FREQUENCIES)
    with pytest.raises(MeasurementError):
        modelbench.spectrum(tmp_path / "none.raw", lambda raw: raw.real("v(p2)"), modelbench.FREQUENCIES)
