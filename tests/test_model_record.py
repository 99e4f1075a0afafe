# ==============================================================================
# test_model_record.py   model two-tone and compression records
# ==============================================================================

import os
import shutil
import subprocess

import numpy as np
import pytest

from model import fit, record

F_RF = 2.0e9

# A model of plausible size: 12 dB to the quad gates, 5 mS a pair, 4 kohm
# from the quad current to the IF, no compression, no second-order terms.
TERMS = {
    "vdd_model": 1.2, "f_rf": F_RF, "f_if": 20e6,
    "in_g": 0.02, "in_c": 1.5e-13, "rf_gain_hi": 4.0, "rf_gain_lo": 1.0,
    "quad_gm_p": 5e-3, "quad_gm_n": -4.4e-3, "quad_on_p": -0.21, "quad_on_n": -0.19,
    "sw_vp": -0.014, "sw_slope": 0.067, "lo_ispec": 1.37e-4, "lo_vp": -0.017,
    "lo_slope": 0.066, "lo_c": 8.5e-14,
    "mix_g": 6.7e-4, "mix_c": 1.5e-12, "diff_ohm_re": -4460, "diff_ohm_im": 1630,
    "buf_gain": -3.3, "buf_open": 5.0, "out_g": 4.9e-4, "out_c": 6.2e-13, "if_dc": 0.54,
    "iref_g": 9.7e-5, "vdd_g": 7.4e-3,
}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """The model compiled into a folder of the test; the tools must be there."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed, so the model records cannot run"
    folder = tmp_path_factory.mktemp("osdi")
    target = str(folder / "docmixfe.osdi")
    result = subprocess.run(["openvaf", os.path.join(fit.ROOT, "model", "docmixfe.va"), "-o", target],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


@pytest.fixture
def model(compiled, monkeypatch):
    monkeypatch.setattr(fit, "OSDI", compiled)


# ---- record analysis without a simulator -------------------------------------

def synthetic(amplitudes, stop):
    time = np.arange(0, stop, 1 / (20 * F_RF))
    wave = sum(amplitude * np.cos(2 * np.pi * freq * time + 0.3)
               for freq, amplitude in amplitudes.items())
    return time, wave + 0.6 + 2e3 * time


def test_if_lines_read_weak_products_beside_strong_tones():
    stop = record.SETTLE + record.WINDOW
    time, wave = synthetic({15e6: 0.1, 35e6: 0.09, 20e6: 1e-6, 5e6: 3e-5, 55e6: 2e-5}, stop + 1e-12)
    lines = record.if_lines(time, wave, stop)
    assert abs(lines[20e6]) == pytest.approx(1e-6, rel=2e-2)
    assert abs(lines[5e6]) == pytest.approx(3e-5, rel=1e-3)
    assert abs(lines[35e6]) == pytest.approx(0.09, rel=1e-4)
    level = record.level(-45.0, lines)
    assert level["im2"] == pytest.approx(-120.0, abs=0.2)
    assert [freq for freq, _ in level["fundamentals"]] == [15e6, 35e6]


def test_parameters_without_their_supply_fail(tmp_path):
    terms = dict(TERMS)
    del terms["vdd_model"]
    with pytest.raises(record.RecordError, match="vdd_model"):
        record.twotone(terms, str(tmp_path), F_RF)


def test_unknown_gain_range_fails(tmp_path):
    with pytest.raises(record.RecordError, match="high or low"):
        record.twotone(TERMS, str(tmp_path), F_RF, gain_range="middle")


def test_record_without_simulator_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "run", lambda deck, plain=False: None)
    with pytest.raises(fit.FitError, match="cannot read raw file"):
        record.twotone(TERMS, str(tmp_path), F_RF)


def test_truncated_record_fails(tmp_path, monkeypatch):
    import sys
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
    from make_cases import write_raw

    def short_run(deck, plain=False):
        time = np.linspace(0, 100e-9, 1000)
        for index in range(2):
            write_raw(os.path.join(str(tmp_path), f"twotone_{index}.raw"),
                      ["time", "v(probe_out)"], [time, np.zeros(time.size)])
    monkeypatch.setattr(fit, "run", short_run)
    with pytest.raises(record.RecordError, match="stops at"):
        record.twotone(TERMS, str(tmp_path), F_RF)


# ---- model runs ---------------------------------------------------------------

def test_iip2_falls_6_db_when_the_quad_k2_doubles(model, tmp_path):
    results = []
    for k2 in (1e-4, 2e-4):
        terms = dict(TERMS, quad_k2_p=k2)
        results.append(record.twotone(terms, str(tmp_path / f"k2_{k2:g}"), F_RF))
    for result in results:
        assert result["slope_ok"], result.get("slope_error")
        assert result["im2_slope"] == pytest.approx(2.0, abs=0.05)
    assert results[0]["iip2_dbm"] - results[1]["iip2_dbm"] == pytest.approx(6.02, abs=0.1)


def test_sign_of_the_phase_n_k2_matters_against_phase_p(model, tmp_path):
    alike = record.twotone(dict(TERMS, quad_k2_p=1e-4, quad_k2_n=1e-4), str(tmp_path / "alike"), F_RF)
    opposed = record.twotone(dict(TERMS, quad_k2_p=1e-4, quad_k2_n=-1e-4), str(tmp_path / "opposed"),
                             F_RF)
    # The phases conduct in turn, so equal k2 adds at the IF and opposite k2
    # leaves only the difference of the two weights.
    assert alike["iip2_dbm"] < opposed["iip2_dbm"] - 10


def test_buffer_quadrature_term_adds_in_quadrature(model, tmp_path):
    # One unit of buf_k2_q gives the IF product of one unit of buf_k2 a
    # quarter period later, so the two alone read alike and together 3 dB lower.
    runs = {"phase": dict(TERMS, buf_k2=0.02), "quadrature": dict(TERMS, buf_k2_q=0.02),
            "both": dict(TERMS, buf_k2=0.02, buf_k2_q=0.02)}
    found = {name: record.twotone(terms, str(tmp_path / name), F_RF) for name, terms in runs.items()}
    for result in found.values():
        assert result["im2_ok"], result.get("slope_error")
    assert found["quadrature"]["iip2_dbm"] == pytest.approx(found["phase"]["iip2_dbm"], abs=0.15)
    assert found["phase"]["iip2_dbm"] - found["both"]["iip2_dbm"] == pytest.approx(3.01, abs=0.15)


def test_compression_gives_gain_and_a_1db_point(model, tmp_path):
    terms = dict(TERMS, rf_sat_hi=0.3)
    found = record.compression(terms, str(tmp_path), F_RF, "high", levels=(-40, -30, -20, -15, -10, -5))
    assert 10 < found["gain_db"] < 40
    assert found["p1db_dbm"] is not None
    assert -25 < found["p1db_dbm"] < -5
    assert found["output_dbm"][1] - found["output_dbm"][0] == pytest.approx(10, abs=0.1)


# ---- figures of a draw --------------------------------------------------------

def draw_run(monkeypatch, tmp_path, capsys, im2_ok):
    from model import draw, iip2
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_FRF", "2.0e9")
    monkeypatch.setattr("sys.argv", ["iip2"])
    details = {name: 0.1 for name in ("gate_gain", "pin_p", "pin_n", "lo_peak_p", "lo_peak_n",
                                      "quad_k2_held_p", "quad_k2_held_n", "buf_k2_dc")}
    monkeypatch.setattr(draw, "measure_all", lambda *args: ({"quad_k2_p": 1e-5}, dict(TERMS), details))
    result = {"iip2_dbm": 40.0, "iip3_dbm": 5.0, "im2_slope": 2.0 if im2_ok else 1.2,
              "im3_slope": 3.0, "im2_ok": im2_ok, "slope_ok": im2_ok, "iip2_levels": [39.0, 41.0]}
    monkeypatch.setattr(record, "twotone", lambda *args, **kwargs: dict(result))
    iip2.main()
    return capsys.readouterr()


def test_draw_with_a_passing_im2_slope_prints_its_iip2(monkeypatch, tmp_path, capsys):
    found = draw_run(monkeypatch, tmp_path, capsys, True)
    assert "iip2_dbm = 40\n" in found.out
    assert "iip2_ok = 1\n" in found.out


def test_draw_with_a_failing_im2_slope_prints_no_iip2(monkeypatch, tmp_path, capsys):
    found = draw_run(monkeypatch, tmp_path, capsys, False)
    assert "iip2_dbm" not in found.out
    assert "iip2_ok = 0\n" in found.out
    assert "IM2 grows 1.20 dB/dB" in found.err
