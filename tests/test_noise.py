# ----------------------------------------------------------------------------
# test_noise.py  noise factor, and the budget by path and by net
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from nookcoil import noise
from nookcoil.errors import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"

LOSS = 4.0
PAD_GROUPS = {"arm": ("x1.xarm",), "shunt": ("x1.ra", "x1.rc")}

# F - 1 shares at 290 K, each resistor's 4kT/R times its squared transimpedance
# to p2 (12.5 ohm from p1, 25 ohm from p2, 12.5 ohm across the series arm)
PAD_SHARES = {"x1.ra": 1 / 3, "x1.xarm.rb1": 2 / 3, "x1.xarm.rb2": 2 / 3, "x1.rc": 4 / 3}

# ngspice's Boltzmann constant is 3.5e-7 under scipy's
REL = 1e-6


def read(folder):
    return noise.read_noise(folder / "noise.raw")


def pad_figures(run):
    return noise.bench_figures(run, None, groups=PAD_GROUPS)


# ---------------------------------------------------------------- noise factor

def test_pad_at_290_k(simulate):
    figures = pad_figures(read(simulate("pad_noise_290")))

    assert figures["noise_factor"] == pytest.approx(LOSS, rel=REL)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(LOSS), abs=1e-5)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(LOSS), abs=1e-5)
    assert figures["nf_share_sum"] == pytest.approx(LOSS - 1, rel=REL)


def test_pad_at_27_c(simulate):
    # a matched attenuator at T has Te = (L - 1) T
    expected = 1 + (LOSS - 1) * 300.15 / 290
    figures = pad_figures(read(simulate("pad_noise_300")))

    assert figures["noise_factor"] == pytest.approx(expected, rel=REL)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(expected), abs=1e-5)


@pytest.mark.parametrize("deck", ["pad_noise_290", "pad_noise_300"])
def test_port_resistor_at_290_k(simulate, deck):
    run = read(simulate(deck))

    assert pad_figures(run)["port_noise_temp_k"] == pytest.approx(290.0, rel=REL)
    # with the source at T0, inoise gives the same F as the per-device sum
    np.testing.assert_allclose(run.direct_factor(), run.factor(), rtol=REL)


# ---------------------------------------------------------------- budget by path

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
    ({"partial": ("x1.r", "x1.xar", "x1.rc")}, {"partial": 4 / 3, "other": 5 / 3}),
], ids=["outer_first", "inner_first", "leaves", "two_prefixes", "partial_names"])
def test_budget_groups(simulate, groups, expected):
    # these groups leave most of F - 1 in 'other' on purpose
    shares = noise.budget(read(simulate("pad_noise_290")), groups=groups, other_limit=1.0)

    assert list(shares) == list(expected)
    assert shares == pytest.approx(expected, rel=REL, abs=1e-12)
    assert sum(shares.values()) == pytest.approx(LOSS - 1, rel=REL)


# ---------------------------------------------------------------- budget by net

# devices of the budget decks that the net groups must find
MEMBERS = {
    "budget_hier": {"m1": "xlna.xcore.xinput.m1", "m2": "xlna.xcore.xinput.m2",
                    "iso_resistor": "xlna.xcore.xbias.ri"},
    "budget_flat": {"m1": "xlna.xcore.m7", "m2": "xlna.xcore.m4", "iso_resistor": "xlna.xcore.r3"},
}
COILS = {"gate_coil": "xlna.xlg", "source_coil": "xlna.xls", "load_coil": "xlna.xld"}
BENCH_GROUPS = ["gate_coil", "source_coil", "load_coil", "m1", "m2", "iso_resistor", "input_shunt", "wiring",
                "other"]


def read_budget(folder):
    return read(folder), noise.read_devices(folder / "devices.lst")


def budget_figures(folder):
    return noise.bench_figures(*read_budget(folder))


def members_of(members, group):
    return {path for path, found in members.items() if found == group}


@pytest.mark.parametrize("deck", MEMBERS)
def test_net_groups_find_their_devices(simulate, deck):
    run, devices = read_budget(simulate(deck))
    members = noise.assign(run.shares(), noise.DEFAULT_GROUPS, devices)

    for group, path in MEMBERS[deck].items():
        assert members_of(members, group) == {path}
    for group, prefix in COILS.items():
        assert members_of(members, group) == {prefix + ".rs"}
    # the bias and the decoys, which share a net and often the kind with M1, M2 or R_iso
    assert len(members_of(members, "other")) == 14


def test_flat_core_gives_the_hierarchical_budget(simulate):
    hierarchical = budget_figures(simulate("budget_hier"))
    flat = budget_figures(simulate("budget_flat"))

    assert list(flat) == list(hierarchical)
    assert flat == pytest.approx(hierarchical, rel=1e-9)
    # neither deck has wire resistors or the input shunt, so those two stay at zero
    assert hierarchical.pop("nf_share_wiring") == 0
    assert hierarchical.pop("nf_share_input_shunt") == 0
    assert min(hierarchical.values()) > 0


def test_pieces_of_a_net_join_its_group(simulate):
    run, devices = read_budget(simulate("budget_pieces"))
    members = noise.assign(run.shares(), noise.DEFAULT_GROUPS, devices)

    for group, path in MEMBERS["budget_flat"].items():
        assert members_of(members, group) == {path}
    assert members_of(members, "wiring") == {f"xlna.xcore.rw{number}" for number in range(1, 8)}

    # the 1 mohm wire pieces add almost nothing, and only to wiring
    flat = budget_figures(simulate("budget_flat"))
    pieces = noise.bench_figures(run, devices)
    assert list(pieces) == list(flat)
    assert flat["nf_share_wiring"] == 0
    assert 0 < pieces["nf_share_wiring"] < 1e-3 * pieces["nf_share_sum"]
    assert pieces == pytest.approx(flat, rel=1e-3, abs=1e-4)
    assert pieces["nf_share_other"] == pytest.approx(flat["nf_share_other"], rel=1e-3)


def test_wiring_takes_only_wire_resistors():
    wire = noise.Device("xlna.xcore.rw12", ("gate", "gate__3"))
    modelled = noise.Device("xlna.xcore.rw13", ("gate", "gate__3"), "res_rppd")
    plate = noise.Device("xlna.xcore.x187.r1", ("rf_in", "1"))

    assert noise.Wiring().matches(wire)
    assert not noise.Wiring().matches(modelled)
    assert not noise.Wiring().matches(plate)


def test_input_shunt_takes_the_shunt_and_its_switches():
    shunt = noise.DEFAULT_GROUPS["input_shunt"]
    resistor = noise.Device("xlna.xcore.x37", ("xlna.xcore.xrelief_shunt", "p1", "0"), "res_rppd")
    switch = noise.Device("xlna.xcore.x30", ("0", "xlna.xcore.dump_g", "xlna.xcore.xrelief_shunt", "0"),
                          "sg13_lv_nmos")
    trim = noise.Device("xlna.xcore.x41", ("xlna.xcore.xload_trim", "xlna.xcore.dump_g", "0", "0"),
                        "sg13_lv_nmos")
    isolation = noise.Device("xlna.xcore.x19", ("xlna.xcore.xbias_filt", "xlna.xcore.gate", "0"), "res_rppd")

    assert shunt.matches(resistor) and shunt.matches(switch)
    assert not shunt.matches(trim) and not shunt.matches(isolation)


def test_net_groups_match_path_groups(simulate):
    run, devices = read_budget(simulate("budget_hier"))
    # the deck has no wire resistors and no input shunt, so the path groups leave both out
    by_path = {group: (MEMBERS["budget_hier"][group],) if group in MEMBERS["budget_hier"] else spec
               for group, spec in noise.DEFAULT_GROUPS.items() if group not in ("wiring", "input_shunt")}

    shares = noise.budget(run, devices=devices)
    assert list(shares) == BENCH_GROUPS
    assert shares.pop("wiring") == 0
    assert shares.pop("input_shunt") == 0
    assert shares == pytest.approx(noise.budget(run, groups=by_path), rel=1e-12)
    assert sum(shares.values()) == pytest.approx(noise.value_at(run.frequency, run.factor(), 2.44e9) - 1,
                                                 rel=1e-12)


def test_bench_figures_in_order(simulate):
    figures = budget_figures(simulate("budget_hier"))
    shares = {name: value for name, value in figures.items() if name.startswith("nf_share_")}

    assert list(figures)[:4] == ["nf_max_db", "nf_db", "noise_factor", "port_noise_temp_k"]
    assert list(shares) == [f"nf_share_{group}" for group in BENCH_GROUPS + ["sum"]]
    assert shares.pop("nf_share_sum") == pytest.approx(figures["noise_factor"] - 1, rel=1e-12)
    assert sum(shares.values()) == pytest.approx(figures["noise_factor"] - 1, rel=1e-12)


@pytest.mark.parametrize("group, spec", [
    ("m3", noise.Transistor("nmos", gate="gate", channel="drain")),
    ("m1_pmos", noise.Transistor("pmos", gate="gate", channel="drain")),
    ("iso_poly", noise.Resistor("rppd", nets=("gate", "source"))),
    ("coil", ("xlna.xlx",)),
])
def test_group_without_device_fails(simulate, group, spec):
    run, devices = read_budget(simulate("budget_hier"))

    with pytest.raises(MeasurementError, match=f"group {group} finds no device"):
        noise.budget(run, groups=noise.DEFAULT_GROUPS | {group: spec}, devices=devices)


def test_other_over_bound_fails(simulate):
    run, devices = read_budget(simulate("budget_hier"))
    shares = noise.budget(run, devices=devices)
    without_m2 = {group: spec for group, spec in noise.DEFAULT_GROUPS.items() if group != "m2"}

    with pytest.raises(MeasurementError, match="'other' holds"):
        noise.budget(run, groups=without_m2, devices=devices)
    loose = noise.budget(run, groups=without_m2, devices=devices, other_limit=1.0)
    assert loose["other"] == pytest.approx(shares["other"] + shares["m2"], rel=1e-12)

    # the bound is a fraction of F - 1
    fraction = shares["other"] / sum(shares.values())
    noise.budget(run, devices=devices, other_limit=fraction * 1.001)
    with pytest.raises(MeasurementError, match="'other' holds"):
        noise.budget(run, devices=devices, other_limit=fraction * 0.999)


def test_net_groups_need_listing(simulate):
    with pytest.raises(MeasurementError, match="need the device listing"):
        noise.budget(read(simulate("budget_hier")))


def test_device_in_two_groups_fails(simulate):
    run, devices = read_budget(simulate("budget_hier"))
    groups = noise.DEFAULT_GROUPS | {"input": ("xlna.xcore.xinput.m1",)}

    with pytest.raises(MeasurementError, match="falls in groups m1, input"):
        noise.budget(run, groups=groups, devices=devices)


# ---------------------------------------------------------------- device listing

def test_listing_of_extracted_core():
    devices = noise.read_devices(CASES / "budget_continued.lst")

    assert sorted(devices) == ["r1", "vs1", "xlna.xcore.c1", "xlna.xcore.m4.nsg13_lv_nmos",
                               "xlna.xcore.m9.nsg13_lv_pmos", "xlna.xcore.r2.nr1", "xlna.xlg.k12"]
    nmos = devices["xlna.xcore.m4.nsg13_lv_nmos"]
    assert (nmos.kind, nmos.nets) == ("nmos", ("source", "gate", "mid", "0"))
    assert nmos.model == "xlna.xcore.m4:sg13g2_lv_nmos_psp"
    rppd = devices["xlna.xcore.r2.nr1"]
    assert (rppd.kind, rppd.nets) == ("rppd", ("filt", "0", "gate", "dt"))
    pmos = devices["xlna.xcore.m9.nsg13_lv_pmos"]
    assert (pmos.kind, pmos.nets) == ("pmos", ("vcas", "gate", "vdd", "vdd"))
    assert (devices["xlna.xcore.c1"].kind, devices["xlna.xcore.c1"].model) == (None, "cmim_core")
    assert (devices["r1"].nets, devices["r1"].model) == (("s1", "p1"), None)
    assert devices["xlna.xlg.k12"].terminals == ()
    assert devices["vs1"].nets == ("s1", "0")

    assert noise.DEFAULT_GROUPS["m1"].matches(nmos)
    assert not noise.DEFAULT_GROUPS["m2"].matches(nmos)
    assert not noise.DEFAULT_GROUPS["m2"].matches(pmos)
    assert noise.DEFAULT_GROUPS["iso_resistor"].matches(rppd)


def test_listing_skips_title_card(simulate):
    devices = noise.read_devices(simulate("budget_hier") / "devices.lst")

    assert len(devices) == 31
    assert not any(path.startswith("budget") for path in devices)
    assert devices["xlna.xcore.xinput.m1"].nets == ("mid", "gate", "source", "0")
    assert devices["xlna.xcore.xbias.ri"].kind == "rppd"


@pytest.mark.parametrize("old, new, message", [
    (" xlna.xcore.xinput.mid xlna.gate xlna.source 0 nmos_rf w=200u l=0.5u", " xlna.xcore.xinput.mid",
     "no terminals and model"),
    (" : vs1", " vs1", "not a listing card"),
    (": r1 s1 p1", ": xr1 s1 p1", "no terminal rule for device xr1"),
    (": m.xlna.xcore.xinput.m1 ", ": *m.xlna.xcore.xinput.m1 ", "noise device xlna.xcore.xinput.m1"),
    (": m.xlna.xcore.xinput.m2 ", ": m.xlna.xcore.xinput.m1 ", "lists device xlna.xcore.xinput.m1 twice"),
    ("\tbudget", "budget", "does not start with a listing title"),
], ids=["cut_card", "bare_line", "unexpanded", "missing_device", "twice", "no_title"])
def test_garbled_listing_fails(copy_run, old, new, message):
    listing = copy_run("budget_hier") / "devices.lst"
    text = listing.read_text()
    assert old in text
    listing.write_text(text.replace(old, new))

    with pytest.raises(MeasurementError, match=message):
        noise.bench_figures(read(listing.parent), noise.read_devices(listing))


def test_cut_missing_or_empty_listing_fails(copy_run):
    listing = copy_run("budget_hier") / "devices.lst"
    text = listing.read_text()
    listing.write_text(text[:len(text) // 2])
    with pytest.raises(MeasurementError, match="does not end with .end"):
        noise.read_devices(listing)

    listing.write_text("")
    with pytest.raises(MeasurementError, match="listing title"):
        noise.read_devices(listing)

    listing.unlink()
    with pytest.raises(MeasurementError, match="missing"):
        noise.read_devices(listing)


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
    folder = simulate("budget_hier")
    expected = budget_figures(folder)

    result = post("noise", "--dir", folder)
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == list(expected)
    assert result.figures == pytest.approx(expected, rel=1e-5)
    assert result.figures["port_noise_temp_k"] == pytest.approx(290.0, rel=1e-5)

    result = post("noise", "--dir", folder, "--port", "r9")
    assert result.returncode != 0
    assert "r9" in result.stderr


def test_post_noise_needs_listing(copy_run, post):
    folder = copy_run("budget_hier")
    (folder / "devices.lst").unlink()

    result = post("noise", "--dir", folder)
    assert result.returncode != 0
    assert "devices.lst" in result.stderr
    assert not result.figures


def test_post_table(simulate, post):
    result = post("table", simulate("pad_sparams"), simulate("pad_noise_290"))
    assert result.returncode == 0, result.stderr

    rows = [line.split() for line in result.stdout.splitlines()[1:]]
    assert [float(row[0]) for row in rows] == pytest.approx(np.linspace(2.40, 2.48, 9))
    for row in rows:
        assert [float(value) for value in row[2:]] == [-6.02, 6.02, 2.12]


@pytest.mark.parametrize("node, net", [
    ("xlna.xcore.xbias_filt", "filt"),
    ("xlna.xcore.xbias/filt", "filt"),
    ("xlna.xcore.xinput_mid", "mid"),
    ("xbias_x", "x"),
    ("xlna.xcore.rf_in", "rf_in"),
    ("gate", "gate"),
    ("xlna.xcore.gate__3", "gate"),
    ("xlna.xcore.xbias_filt__12", "filt"),
    ("source__1", "source"),
])
def test_local_net_of_extracted_names(node, net):
    assert noise.local_net(node) == net


def test_transistor_rule_takes_several_gates_and_channels():
    cascode = noise.Transistor("nmos", gate=("vcas", "main_g", "dump_g"), channel=("drain", "vdump"))
    model = "sg13g2_lv_nmos_psp"
    kept = noise.Device("x1", ("drain", "vcas", "xinput_mid", "vss"), model)
    main = noise.Device("x2", ("xinput_mid", "main_g", "drain", "vss"), model)
    dump = noise.Device("x3", ("vdump", "dump_g", "xinput_mid", "vss"), model)
    replica = noise.Device("x4", ("iin", "vcas", "xbias_x", "vss"), model)
    driver = noise.Device("x5", ("main_g", "main_b", "vss", "vss"), model)
    assert all(cascode.matches(device) for device in (kept, main, dump))
    assert not any(cascode.matches(device) for device in (replica, driver))
