# ----------------------------------------------------------------------------
# test_coil.py  coil L, Q and R from ngspice runs of known networks
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nookcoil import coil
from nookcoil.errors import RawFileError

CASES = Path(__file__).parent / "cases"

RESISTANCE = 10.0
INDUCTANCE = 5e-9
SHUNT      = 0.2e-12
OMEGA      = 2 * math.pi * coil.CENTRE_HZ


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coil_rl")
    shutil.copy(CASES / "coil_rl.sp", folder)
    result = subprocess.run(["ngspice", "-b", "coil_rl.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_series_rl(runs):
    figures = coil.figures("rl", *coil.read_coil(runs / "coil_rl.raw"))
    assert figures["q_rl"] == pytest.approx(OMEGA * INDUCTANCE / RESISTANCE, rel=1e-4)
    assert figures["l_rl_nh"] == pytest.approx(INDUCTANCE * 1e9, rel=1e-4)
    assert figures["l12_rl_nh"] == pytest.approx(INDUCTANCE * 1e9, rel=1e-4)
    assert figures["r_rl_ohm"] == pytest.approx(RESISTANCE, rel=1e-4)


def test_shunt_capacitance(runs):
    series = RESISTANCE + 1j * OMEGA * INDUCTANCE
    y11 = 1 / series + 1j * OMEGA * SHUNT
    figures = coil.figures("rl", *coil.read_coil(runs / "coil_rl_shunt.raw"))

    # y12 sees the series branch alone
    assert figures["r_rl_ohm"] == pytest.approx(RESISTANCE, rel=1e-4)
    assert figures["l12_rl_nh"] == pytest.approx(INDUCTANCE * 1e9, rel=1e-4)

    # y11 includes the shunt capacitance, which lowers Q and raises L
    assert figures["q_rl"] == pytest.approx(-y11.imag / y11.real, rel=1e-4)
    assert figures["l_rl_nh"] == pytest.approx((1 / y11).imag / OMEGA * 1e9, rel=1e-4)
    assert figures["q_rl"] < OMEGA * INDUCTANCE / RESISTANCE
    assert figures["l_rl_nh"] > INDUCTANCE * 1e9


def test_y_parameters_signs(runs):
    frequency, y11, y12 = coil.read_coil(runs / "coil_rl.raw")
    expected = 1 / (RESISTANCE + 2j * math.pi * frequency * INDUCTANCE)
    assert np.allclose(y11, expected, rtol=1e-6)
    assert np.allclose(y12, -expected, rtol=1e-6)


def test_raw_file_missing(tmp_path):
    with pytest.raises(RawFileError):
        coil.read_coil(tmp_path / "coil_gate.raw")


def test_drive_vector_missing(tmp_path):
    deck = (CASES / "coil_rl.sp").read_text().replace("write coil_rl.raw a va vb",
                                                        "write coil_rl.raw va vb")
    (tmp_path / "coil_rl.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "coil_rl.sp"], cwd=tmp_path,
                   capture_output=True, text=True, timeout=120, check=True)
    with pytest.raises(RawFileError):
        coil.read_coil(tmp_path / "coil_rl.raw")
