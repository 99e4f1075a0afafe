# ==============================================================================
# test_rawfile.py   raw file reader cases
# ==============================================================================

import os
import sys

import numpy as np
import pytest

from meas import rawfile

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
from make_cases import write_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    write_cases(str(folder))
    return folder


def test_binary_record_values(cases):
    plot = rawfile.read_one(str(cases / "sine_binary.raw"))
    assert plot.names == ["time", "v(out)"]
    time = plot.scale
    expected = 0.25 * np.sin(2 * np.pi * 40e6 * time) - 0.1 * np.cos(2 * np.pi * 100e6 * time)
    assert np.allclose(plot["v(out)"], expected, atol=1e-12)
    assert plot["V(OUT)"][0] == pytest.approx(-0.1)


def test_ascii_matches_binary(cases):
    binary = rawfile.read_one(str(cases / "sine_binary.raw"))
    ascii_plot = rawfile.read_one(str(cases / "sine_ascii.raw"))
    assert len(ascii_plot.scale) == 200
    assert np.allclose(ascii_plot["v(out)"], binary["v(out)"][:200], atol=1e-12)


def test_complex_ac_record(cases):
    plot = rawfile.read_one(str(cases / "lowpass_ac.raw"))
    assert plot.is_complex
    corner = plot["v(out)"][1]
    assert abs(corner) == pytest.approx(1 / np.sqrt(2))
    assert np.degrees(np.angle(corner)) == pytest.approx(-45.0)


def test_missing_file_fails(cases):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(str(cases / "no_such_run.raw"))


def test_truncated_file_fails(cases):
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(str(cases / "truncated.raw"))


def test_header_without_data_fails(cases):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(str(cases / "header_only.raw"))


def test_missing_vector_fails(cases):
    plot = rawfile.read_one(str(cases / "sine_binary.raw"))
    with pytest.raises(rawfile.RawFileError):
        plot["v(ifp)"]


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(str(empty))
