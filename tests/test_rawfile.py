# ==============================================================================
# test_rawfile.py   raw file reader cases
# ==============================================================================

import os

import numpy as np
import pytest

from meas import rawfile

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_binary_record_values():
    plot = rawfile.read_one(case("sine_binary.raw"))
    assert plot.names == ["time", "v(out)"]
    time = plot.scale
    expected = 0.25 * np.sin(2 * np.pi * 40e6 * time) - 0.1 * np.cos(2 * np.pi * 100e6 * time)
    assert np.allclose(plot["v(out)"], expected, atol=1e-12)
    assert plot["V(OUT)"][0] == pytest.approx(-0.1)


def test_ascii_matches_binary():
    binary = rawfile.read_one(case("sine_binary.raw"))
    ascii_plot = rawfile.read_one(case("sine_ascii.raw"))
    assert len(ascii_plot.scale) == 200
    assert np.allclose(ascii_plot["v(out)"], binary["v(out)"][:200], atol=1e-12)


def test_complex_ac_record():
    plot = rawfile.read_one(case("lowpass_ac.raw"))
    assert plot.is_complex
    corner = plot["v(out)"][1]
    assert abs(corner) == pytest.approx(1 / np.sqrt(2))
    assert np.degrees(np.angle(corner)) == pytest.approx(-45.0)


def test_missing_file_fails():
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(case("no_such_run.raw"))


def test_truncated_file_fails():
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(case("truncated.raw"))


def test_header_without_data_fails():
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(case("header_only.raw"))


def test_missing_vector_fails():
    plot = rawfile.read_one(case("sine_binary.raw"))
    with pytest.raises(rawfile.RawFileError):
        plot["v(ifp)"]


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(str(empty))
