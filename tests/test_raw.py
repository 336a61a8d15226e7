# ----------------------------------------------------------------------------
# test_raw.py  missing, garbled and incomplete raw files
# ----------------------------------------------------------------------------

import math
import random
import struct

import numpy as np
import pytest

from nookcoil import noise, post as post_module, sparams
from nookcoil.errors import MeasurementError, RawFileError
from nookcoil.raw import read_raw

BINARY = b"Binary:\n"


def edit_header(path, old, new):
    header, marker, data = path.read_bytes().partition(BINARY)
    assert old in header, f"{old!r} not in the header of {path}"
    path.write_bytes(header.replace(old, new) + marker + data)


# ---------------------------------------------------------------- garbled files

def truncated_half(data):
    return data[:len(data) // 2]


def short_by_one_point(data):
    # three complex variables per point
    return data[:-48]


def header_only(data):
    return data[:data.index(BINARY) + len(BINARY)]


def random_bytes(data):
    return random.Random(7).randbytes(4096)


def text(data):
    return b"Error: simulation interrupted\n"


def empty(data):
    return b""


def bad_point_count(data):
    return data.replace(b"No. Points: ", b"No. Points: x", 1)


@pytest.mark.parametrize("garble", [truncated_half, short_by_one_point, header_only, random_bytes,
                                    text, empty, bad_point_count])
def test_garbled_file_fails(copy_run, garble):
    raw = copy_run("rlc_series") / "sp1.raw"
    raw.write_bytes(garble(raw.read_bytes()))

    with pytest.raises(RawFileError, match="garbled raw file"):
        read_raw(raw)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="raw file missing"):
        read_raw(tmp_path / "sp1.raw")


def test_ascii_file(copy_run):
    raw = copy_run("divider_ascii") / "divider.raw"
    assert b"Values:" in raw.read_bytes()
    np.testing.assert_allclose(read_raw(raw).vector("v(p1)"), 0.5, atol=1e-12)

    raw.write_bytes(b"\n".join(raw.read_bytes().splitlines()[:-3]))
    with pytest.raises(RawFileError, match="garbled raw file"):
        read_raw(raw)


# ---------------------------------------------------------------- incomplete data

def test_missing_vector_fails(copy_run):
    folder = copy_run("rlc_series")
    edit_header(folder / "sp2.raw", b"\tv(p2)\t", b"\tv(p9)\t")

    with pytest.raises(RawFileError, match=r"no vector 'v\(p2\)'"):
        sparams.read_two_port(folder / "sp1.raw", folder / "sp2.raw")


def test_nan_in_data_fails(copy_run):
    folder = copy_run("rlc_series")
    raw = folder / "sp1.raw"
    data = bytearray(raw.read_bytes())
    offset = data.index(BINARY) + len(BINARY) + (100 * 3 + 2) * 16
    data[offset:offset + 8] = struct.pack("<d", math.nan)
    raw.write_bytes(bytes(data))

    assert read_raw(raw).points == 401
    with pytest.raises(RawFileError, match="NaN"):
        sparams.read_two_port(raw, folder / "sp2.raw")


def test_runs_of_different_sweeps_fail(simulate):
    with pytest.raises(MeasurementError, match="differ in frequency"):
        sparams.read_two_port(simulate("rlc_series") / "sp1.raw", simulate("tone_cubic") / "tone_ac.raw")


def test_repeated_vector_names(copy_run):
    # PSP devices can name two noise sources alike
    folder = copy_run("pad_noise_290")
    expected = noise.figures(noise.read_noise(folder / "noise.raw"))
    edit_header(folder / "noise.raw", b"onoise_r.x1.ra_1overf\t", b"onoise_r.x1.ra_thermal\t")

    raw = read_raw(folder / "noise.raw")
    assert raw.has("onoise_r.x1.ra_thermal") and raw.has("onoise_r.x1.ra_thermal#2")
    assert noise.figures(noise.read_noise(folder / "noise.raw")) == pytest.approx(expected, rel=1e-12)


# ---------------------------------------------------------------- post scripts

def test_post_sparams_fails_on_bad_files(copy_run, post, tmp_path):
    folder = copy_run("rlc_series")
    result = post("sparams", "--dir", folder)
    assert result.returncode == 0, result.stderr

    raw = folder / "sp1.raw"
    raw.write_bytes(truncated_half(raw.read_bytes()))
    result = post("sparams", "--dir", folder)
    assert result.returncode != 0 and "garbled raw file" in result.stderr
    assert result.stdout == ""

    raw.unlink()
    result = post("sparams", "--dir", folder)
    assert result.returncode != 0 and "raw file missing" in result.stderr

    result = post("sparams", "--dir", tmp_path / "nowhere")
    assert result.returncode != 0 and "missing" in result.stderr


def test_no_figure_printed_as_nan():
    with pytest.raises(MeasurementError, match="nan"):
        post_module.print_figures({"s21_db": 12.0, "k_min": math.nan})
