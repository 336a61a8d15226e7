# ----------------------------------------------------------------------------
# test_noise.py  noise factor and budget of a matched 6 dB pad
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from nookcoil import noise
from nookcoil.errors import MeasurementError

LOSS = 4.0

# F - 1 shares at 290 K, each resistor's 4kT/R times its squared transimpedance
# to p2 (12.5 ohm from p1, 25 ohm from p2, 12.5 ohm across the series arm)
PAD_SHARES = {"x1.ra": 1 / 3, "x1.xarm.rb1": 2 / 3, "x1.xarm.rb2": 2 / 3, "x1.rc": 4 / 3}

# ngspice's Boltzmann constant is 3.5e-7 under scipy's
REL = 1e-6


def read(folder):
    return noise.read_noise(folder / "noise.raw")


# ---------------------------------------------------------------- noise factor

def test_pad_at_290_k(simulate):
    figures = noise.figures(read(simulate("pad_noise_290")))

    assert figures["noise_factor"] == pytest.approx(LOSS, rel=REL)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(LOSS), abs=1e-5)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(LOSS), abs=1e-5)
    assert figures["nf_share_sum"] == pytest.approx(LOSS - 1, rel=REL)


def test_pad_at_27_c(simulate):
    # a matched attenuator at T has Te = (L - 1) T
    expected = 1 + (LOSS - 1) * 300.15 / 290
    figures = noise.figures(read(simulate("pad_noise_300")))

    assert figures["noise_factor"] == pytest.approx(expected, rel=REL)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(expected), abs=1e-5)


@pytest.mark.parametrize("deck", ["pad_noise_290", "pad_noise_300"])
def test_port_resistor_at_290_k(simulate, deck):
    run = read(simulate(deck))

    assert noise.figures(run)["port_noise_temp_k"] == pytest.approx(290.0, rel=REL)
    # with the source at T0, inoise gives the same F as the per-device sum
    np.testing.assert_allclose(run.direct_factor(), run.factor(), rtol=REL)


# ---------------------------------------------------------------- budget

@pytest.mark.parametrize("deck, scale", [("pad_noise_290", 1.0), ("pad_noise_300", 300.15 / 290)])
def test_pad_shares(simulate, deck, scale):
    run = read(simulate(deck))
    shares = {path: noise.value_at(run.frequency, share, 2.44e9) for path, share in run.shares().items()}

    assert shares == pytest.approx({path: share * scale for path, share in PAD_SHARES.items()}, rel=REL)
    assert sum(shares.values()) == pytest.approx(noise.value_at(run.frequency, run.factor(), 2.44e9) - 1,
                                                 rel=1e-12)


@pytest.mark.parametrize("groups, expected", [
    ({"pad": ("x1",), "arm": ("x1.xarm",)}, {"pad": 5 / 3, "arm": 4 / 3, "other": 0.0}),
    ({"arm": ("x1.xarm",), "pad": ("x1",)}, {"arm": 4 / 3, "pad": 5 / 3, "other": 0.0}),
    ({"input": ("x1.ra",), "rb2": ("x1.xarm.rb2",)}, {"input": 1 / 3, "rb2": 2 / 3, "other": 2.0}),
    ({"shunt": ("x1.ra", "x1.rc")}, {"shunt": 5 / 3, "other": 4 / 3}),
    ({"partial": ("x1.r", "x1.xar")}, {"partial": 0.0, "other": 3.0}),
], ids=["outer_first", "inner_first", "leaves", "two_prefixes", "partial_names"])
def test_budget_groups(simulate, groups, expected):
    shares = noise.budget(read(simulate("pad_noise_290")), groups=groups)

    assert list(shares) == list(expected)
    assert shares == pytest.approx(expected, rel=REL, abs=1e-12)
    assert sum(shares.values()) == pytest.approx(LOSS - 1, rel=REL)


def test_bench_groups_sum_to_f_minus_one(simulate):
    figures = noise.figures(read(simulate("pad_noise_290")))
    shares = {name: value for name, value in figures.items() if name.startswith("nf_share_")}

    assert list(shares)[-2:] == ["nf_share_other", "nf_share_sum"]
    assert shares.pop("nf_share_sum") == pytest.approx(figures["noise_factor"] - 1, rel=1e-12)
    assert sum(shares.values()) == pytest.approx(figures["noise_factor"] - 1, rel=1e-12)


# ---------------------------------------------------------------- synthetic run

def synthetic_run(port_kelvin=290.0, gain_squared=7.3):
    frequency = np.linspace(2.40e9, 2.48e9, 5)
    unit = 4 * BOLTZMANN * 50 * gain_squared * np.ones(frequency.size)
    devices = {"r1": port_kelvin * unit, "xdut.xa.r1": 290 * 0.5 * unit, "xdut.xb.r2": 290 * 0.25 * unit}
    total = sum(devices.values())
    return noise.NoiseRun(frequency, total / gain_squared, total, devices)


def test_synthetic_shares_ignore_port_temperature():
    for kelvin in (290.0, 400.0):
        run = synthetic_run(port_kelvin=kelvin)
        np.testing.assert_allclose(run.port_temperature(), kelvin, rtol=1e-12)
        np.testing.assert_allclose(run.factor(), 1.75, rtol=1e-12)
        assert noise.budget(run, groups={"a": ("xdut.xa",), "b": ("xdut.xb",)}) == pytest.approx(
            {"a": 0.5, "b": 0.25, "other": 0.0})


def test_device_totals_skip_sources():
    names = ["frequency", "onoise_spectrum", "onoise_total", "onoise_r1", "onoise_r1_thermal",
             "onoise_r1_1overf", "onoise_r.x1.ra", "onoise_r.x1.ra_thermal", "onoise_r.x1.ra_1overf#2",
             "onoise_r1a", "inoise_spectrum"]
    assert noise.device_totals(names) == ["onoise_r.x1.ra", "onoise_r1", "onoise_r1a"]


# ---------------------------------------------------------------- failures

def test_missed_device_fails(copy_run):
    folder = copy_run("pad_noise_290")
    raw = folder / "noise.raw"
    data = raw.read_bytes()
    raw.write_bytes(data.replace(b"\tonoise_r.x1.ra", b"\txnoise_r.x1.ra"))

    with pytest.raises(MeasurementError, match="devices are missed"):
        read(folder)


def test_unknown_port_fails(simulate):
    run = read(simulate("pad_noise_290"))
    with pytest.raises(MeasurementError, match="port resistor"):
        noise.figures(run, port="r9")


def test_post_noise(simulate, post):
    folder = simulate("pad_noise_290")

    result = post("noise", "--dir", folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["nf_max_db"] == pytest.approx(10 * math.log10(LOSS), abs=1e-5)
    assert result.figures["port_noise_temp_k"] == pytest.approx(290.0, rel=1e-5)

    result = post("noise", "--dir", folder, "--port", "r9")
    assert result.returncode != 0
    assert "r9" in result.stderr


def test_post_table(simulate, post):
    result = post("table", simulate("pad_sparams"), simulate("pad_noise_290"))
    assert result.returncode == 0, result.stderr

    rows = [line.split() for line in result.stdout.splitlines()[1:]]
    assert [float(row[0]) for row in rows] == pytest.approx(np.linspace(2.40, 2.48, 9))
    for row in rows:
        assert [float(value) for value in row[2:]] == [-6.02, 6.02, 2.12]
