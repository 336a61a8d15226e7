# ----------------------------------------------------------------------------
# test_sparams.py  S-parameters, K and delta of known networks
# ----------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from nookcoil import sparams
from nookcoil.errors import MeasurementError

Z0 = 50.0
R_SERIES = 10.0
L_SERIES = 5e-9
C_SERIES = 0.85e-12


def read(folder, swapped=False):
    return sparams.read_two_port(folder / "sp1.raw", folder / "sp2.raw", swapped=swapped)


def rlc_impedance(frequency):
    omega = 2 * np.pi * frequency
    return R_SERIES + 1j * omega * L_SERIES + 1 / (1j * omega * C_SERIES)


def assert_s(network, s11, s21, s12, s22):
    for (row, column), expected in {(0, 0): s11, (1, 0): s21, (0, 1): s12, (1, 1): s22}.items():
        np.testing.assert_allclose(network.s[:, row, column], expected, rtol=0, atol=1e-9,
                                   err_msg=f"S{row + 1}{column + 1}")


# ---------------------------------------------------------------- RLC networks

def test_series_rlc_against_analytic(simulate):
    network = read(simulate("rlc_series"))
    impedance = rlc_impedance(network.f)
    s11 = impedance / (impedance + 2 * Z0)
    s21 = 2 * Z0 / (impedance + 2 * Z0)

    assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(10e9)
    assert_s(network, s11, s21, s21, s11)


def test_shunt_rlc_against_analytic(simulate):
    network = read(simulate("rlc_shunt"))
    impedance = rlc_impedance(network.f)
    s11 = -Z0 / (Z0 + 2 * impedance)
    s21 = 2 * impedance / (2 * impedance + Z0)

    assert_s(network, s11, s21, s21, s11)


def test_series_rlc_resonance_and_q(simulate):
    network = read(simulate("rlc_series"))
    omega = 2 * np.pi * network.f
    impedance = 2 * Z0 * (1 / network.s[:, 1, 0] - 1)

    # X = omega L - 1/(omega C), fitted for L in nH and 1/C in 1/nF
    basis = np.column_stack([omega * 1e-9, -1e9 / omega])
    (inductance, elastance), *_ = np.linalg.lstsq(basis, impedance.imag, rcond=None)
    inductance, elastance = inductance * 1e-9, elastance * 1e9
    resistance = np.mean(impedance.real)
    resonance = 1 / (2 * np.pi * math.sqrt(inductance / elastance))
    quality = 2 * np.pi * resonance * inductance / resistance

    expected_resonance = 1 / (2 * np.pi * math.sqrt(L_SERIES * C_SERIES))
    assert inductance == pytest.approx(L_SERIES, rel=1e-9)
    assert resistance == pytest.approx(R_SERIES, rel=1e-9)
    assert resonance == pytest.approx(expected_resonance, rel=1e-9)
    assert quality == pytest.approx(2 * np.pi * expected_resonance * L_SERIES / R_SERIES, rel=1e-9)


def test_series_rlc_figures(simulate):
    network = read(simulate("rlc_series"))
    figures = sparams.figures(network)

    band = np.linspace(2.40e9, 2.48e9, 801)
    impedance = rlc_impedance(band)
    s11_band_db = 20 * np.log10(np.abs(impedance / (impedance + 2 * Z0)))
    centre = rlc_impedance(np.array([2.44e9]))[0]
    impedance = rlc_impedance(network.f)
    delta = np.abs((impedance - 2 * Z0) / (impedance + 2 * Z0))

    # Sweep points are 1.2 % apart and the band edges fall between them, where
    # the dB curve is interpolated to within 0.01 dB
    assert figures["s21_db"] == pytest.approx(20 * np.log10(abs(2 * Z0 / (centre + 2 * Z0))), abs=0.01)
    assert figures["s12_db"] == pytest.approx(figures["s21_db"], abs=1e-12)
    assert figures["s11_max_db"] == pytest.approx(np.max(s11_band_db), abs=0.01)
    assert figures["s22_max_db"] == pytest.approx(figures["s11_max_db"], abs=1e-12)

    # one series element has K = 1 at every frequency
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-9)
    assert figures["delta_max"] == pytest.approx(np.max(delta), rel=1e-9)


# ---------------------------------------------------------------- matched pad

def test_matched_pad(simulate):
    network = read(simulate("pad_sparams"))
    figures = sparams.figures(network)

    assert_s(network, 0, 0.5, 0.5, 0)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert figures["s11_max_db"] < -200
    assert figures["k_min"] == pytest.approx(2.125, rel=1e-9)
    assert figures["delta_max"] == pytest.approx(0.25, rel=1e-9)


# ---------------------------------------------------------------- port order

def stage_s(frequency):
    """S of the gm stage from its admittance matrix."""
    omega = 2 * np.pi * frequency
    admittance = np.empty((frequency.size, 2, 2), dtype=complex)
    admittance[:, 0, 0] = 1 / 100 + 1 / 500
    admittance[:, 0, 1] = -1 / 500
    admittance[:, 1, 0] = 20e-3 - 1 / 500
    admittance[:, 1, 1] = 1 / 200 + 1 / 500 + 1j * omega * 1e-12
    identity = np.eye(2)
    return (identity - Z0 * admittance) @ np.linalg.inv(identity + Z0 * admittance)


def test_stage_against_analytic(simulate):
    network = read(simulate("gm_stage"))
    expected = stage_s(network.f)

    assert_s(network, expected[:, 0, 0], expected[:, 1, 0], expected[:, 0, 1], expected[:, 1, 1])


def test_flipped_stage_exchanges_ports(simulate):
    forward = read(simulate("gm_stage"))
    flipped = read(simulate("gm_stage_flipped"))

    # the stage must be far from symmetric for the test to mean anything
    assert np.min(np.abs(forward.s[:, 1, 0]) - np.abs(forward.s[:, 0, 1])) > 0.2
    assert np.min(np.abs(forward.s[:, 0, 0] - forward.s[:, 1, 1])) > 0.1

    assert_s(flipped, forward.s[:, 1, 1], forward.s[:, 0, 1], forward.s[:, 1, 0], forward.s[:, 0, 0])
    figures = sparams.figures(forward)
    flipped_figures = sparams.figures(flipped)
    assert flipped_figures["s21_db"] == pytest.approx(figures["s12_db"], abs=1e-9)
    assert flipped_figures["s12_db"] == pytest.approx(figures["s21_db"], abs=1e-9)
    assert flipped_figures["s11_max_db"] == pytest.approx(figures["s22_max_db"], abs=1e-9)
    assert flipped_figures["s22_max_db"] == pytest.approx(figures["s11_max_db"], abs=1e-9)


def test_runs_given_in_swapped_order(simulate):
    folder = simulate("gm_stage")
    forward = read(folder)
    swapped = sparams.read_two_port(folder / "sp2.raw", folder / "sp1.raw", swapped=True)
    unflagged = sparams.read_two_port(folder / "sp2.raw", folder / "sp1.raw")

    np.testing.assert_allclose(swapped.s, forward.s, rtol=0, atol=1e-12)
    assert np.max(np.abs(unflagged.s - forward.s)) > 0.5


def test_post_sparams_with_swapped_files(copy_run, post):
    folder = copy_run("gm_stage")
    expected = sparams.figures(read(folder))
    shutil.move(folder / "sp1.raw", folder / "first.raw")
    shutil.move(folder / "sp2.raw", folder / "sp1.raw")
    shutil.move(folder / "first.raw", folder / "sp2.raw")

    result = post("sparams", "--dir", folder, "--swapped")
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == list(expected) + ["step_db"]
    for name, value in expected.items():
        assert result.figures[name] == pytest.approx(value, rel=1e-5), name


# ---------------------------------------------------------------- synthetic

def test_two_port_scales_with_emf():
    frequency = np.array([1e9, 2e9])
    s = np.array([[0.3 + 0.1j, 0.05], [2.0 - 1.0j, -0.2j]])
    emf = 2.0
    first = (emf * (1 + s[0, 0]) / 2 * np.ones(2), emf * s[1, 0] / 2 * np.ones(2))
    second = (emf * s[0, 1] / 2 * np.ones(2), emf * (1 + s[1, 1]) / 2 * np.ones(2))

    network = sparams.two_port(frequency, first, second, emf=emf)
    np.testing.assert_allclose(network.s, np.broadcast_to(s, (2, 2, 2)), atol=1e-15)


def test_rollett_known_values():
    frequency = np.array([1e9, 2e9])
    s = np.broadcast_to(np.array([[0.3, 0.1], [2.0, 0.3]], dtype=complex), (2, 2, 2))
    network = sparams.two_port(frequency, ((1 + s[:, 0, 0]) / 2, s[:, 1, 0] / 2),
                               (s[:, 0, 1] / 2, (1 + s[:, 1, 1]) / 2))

    # delta = 0.09 - 0.2, K = (1 - 0.09 - 0.09 + 0.0121) / 0.4
    k, delta = sparams.rollett(network)
    np.testing.assert_allclose(delta, 0.11, rtol=1e-12)
    np.testing.assert_allclose(k, 2.08025, rtol=1e-12)


# ---------------------------------------------------------------- gain step

def gm_stage_v2(gm, frequency=sparams.CENTRE_HZ):
    # nodal solution of gm_stage.sp driven at port 1 by 1 V behind 50 ohm
    admittance = 1j * 2 * np.pi * frequency * 1e-12
    nodes = np.array([[1 / 50 + 1 / 100 + 1 / 500, -1 / 500],
                      [gm - 1 / 500, 1 / 50 + 1 / 200 + admittance + 1 / 500]])
    return np.linalg.solve(nodes, np.array([1 / 50, 0]))[1]


def test_step_of_a_known_stage(simulate):
    folder = simulate("gm_stage")
    expected = 20 * np.log10(abs(gm_stage_v2(20e-3) / gm_stage_v2(2.5e-3)))
    assert expected > 10
    step = sparams.step_db(folder / "step_high.raw", folder / "step_low.raw")
    assert step == pytest.approx(expected, abs=1e-4)

    # runs given the other way round give the step with its sign turned
    assert sparams.step_db(folder / "step_low.raw", folder / "step_high.raw") == pytest.approx(-expected, abs=1e-4)


def test_step_of_a_series_rlc(simulate):
    # 10 ohm against 40 ohm in series with the line at 2.44 GHz
    folder = simulate("rlc_series")
    impedance = rlc_impedance(sparams.CENTRE_HZ)
    expected = 20 * np.log10(abs((100 + impedance + 30) / (100 + impedance)))
    assert sparams.step_db(folder / "step_high.raw", folder / "step_low.raw") == pytest.approx(expected, abs=1e-6)


def test_step_needs_one_point_at_the_centre(simulate):
    folder = simulate("gm_stage")
    with pytest.raises(MeasurementError, match="one AC point"):
        sparams.step_db(folder / "sp1.raw", folder / "step_low.raw")


def test_post_sparams_prints_the_step(copy_run, post):
    folder = copy_run("gm_stage")
    result = post("sparams", "--dir", folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["step_db"] == pytest.approx(
        20 * np.log10(abs(gm_stage_v2(20e-3) / gm_stage_v2(2.5e-3))), abs=1e-4)

    (folder / "step_low.raw").unlink()
    result = post("sparams", "--dir", folder)
    assert result.returncode != 0 and "missing" in result.stderr
