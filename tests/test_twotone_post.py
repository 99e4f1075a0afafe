# ==============================================================================
# test_twotone_post.py   twotone bench post-processing cases
# ==============================================================================

import os
import sys

import numpy as np
import pytest

from meas import rawfile, runfiles, spectrum, twotone, twotone_post

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
from make_cases import write_raw  # noqa: E402

F_LO = 3.68e9
STOP = 600e-9
A1, A2, A3 = 10.0, 0.5, -500.0
NAMES = ["time", "v(ifp)", "v(ifn)", "v(xdut.mixp)", "v(xdut.mixn)", "v(xdut.gp)", "v(xdut.gn)"]


def uneven_time(stop, step):
    """Nonuniform time points whose step wanders as a simulator's does."""
    count = int(1.5 * stop / step)
    steps = step * (1 + 0.4 * np.sin(2 * np.pi * np.arange(count) / 37.3)
                    + 0.1 * np.sin(2 * np.pi * np.arange(count) / 5.1))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1 * step], stop)


def columns(pin_dbm, tones=2, floor=0.0):
    """Chain a1 x + a2 x^2 + a3 x^3 at IF, LO feedthrough and imbalanced gates."""
    time = uneven_time(STOP, 15e-12)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    drive = amplitude * np.cos(2 * np.pi * 15e6 * time)
    if tones == 2:
        drive = drive + amplitude * np.cos(2 * np.pi * 35e6 * time + 0.4)
    output = A1 * drive + A2 * drive ** 2 + A3 * drive ** 3
    output = output + floor * amplitude * np.cos(2 * np.pi * 20e6 * time)
    lo = 0.2e-3 * np.cos(2 * np.pi * F_LO * time) + 0.1e-3 * np.cos(4 * np.pi * F_LO * time + 1.0)
    mixer_cm = 1e-3 * np.cos(2 * np.pi * 20e6 * time)
    output_cm = 2e-3 * np.cos(2 * np.pi * 20e6 * time + 0.3)
    gate = 0.1 * np.sin(2 * np.pi * (F_LO + 15e6) * time)
    gate_n = -0.09 * np.sin(2 * np.pi * (F_LO + 15e6) * time + np.radians(3.0))
    return [time,
            0.6 + output / 2 + output_cm + lo, 0.6 - output / 2 + output_cm + lo,
            0.6 + output / 4 + mixer_cm - lo, 0.6 - output / 4 + mixer_cm + lo,
            0.45 + gate, 0.45 + gate_n]


def write_run(folder, tones=2, floor=0.0, levels=(-40.0, -30.0), op_b=0.612):
    for name, pin in zip("ab", levels):
        write_raw(str(folder / f"twotone_{name}.raw"), NAMES, columns(pin, tones, floor))
    (folder / "twotone.par").write_text(
        f"flo = {F_LO}\ntones = {tones}\nlevels = {len(levels)}\nicm_a = 0\ntstop = {STOP}\n"
        f"ptone_a_dbm = {levels[0]}\nptone_b_dbm = {levels[-1]}\n"
        "mix_off_p = 0.612\nmix_off_n = 0.611\nmix_on_p = 0.6\nmix_on_n = 0.599\n")
    if len(levels) > 1:
        (folder / "twotone_b.par").write_text(f"mix_off_p = {op_b}\nmix_off_n = 0.611\n")


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_lo_average_removes_the_lo_and_keeps_a_weak_if_line():
    time = uneven_time(STOP, 15e-12)
    wave = 20e-3 * np.cos(2 * np.pi * F_LO * time) + 1e-5 * np.cos(2 * np.pi * 20e6 * time) \
        + 0.1 * np.cos(2 * np.pi * 15e6 * time)
    grid, smooth = twotone_post.lo_average(time, wave, 1 / F_LO, 100e-9, 500e-9)
    freqs = [5e6 * k for k in range(1, 41)]
    lines = spectrum.fit_tones(grid, smooth, freqs, 100e-9, 500e-9, drift_order=1)
    plain = spectrum.fit_tones(time, wave, freqs, 100e-9, 500e-9, drift_order=1)
    assert abs(lines[20e6]) == pytest.approx(1e-5, rel=5e-2)
    assert abs(plain[20e6]) > 1.2e-5
    # one LO period of averaging costs 0.0024 dB at 15 MHz
    assert abs(lines[15e6]) == pytest.approx(0.1, rel=1e-3)


def test_lo_average_outside_the_record_fails():
    time = np.linspace(0, STOP, 1001)
    with pytest.raises(spectrum.SpectrumError):
        twotone_post.lo_average(time, np.sin(time), 1 / F_LO, 100e-9, STOP)


def test_main_known_intercepts(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    twotone_post.main()
    values = printed(capsys)
    assert values["iip2_dbm"] == pytest.approx(twotone.dbm(A1 / A2), abs=0.1)
    assert values["iip3_dbm"] == pytest.approx(twotone.dbm(np.sqrt(4 * A1 / (3 * abs(A3)))), abs=0.15)
    assert values["im2_slope"] == pytest.approx(2.0, abs=0.02)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert values["mix_iip2_dbm"] == pytest.approx(twotone.dbm(A1 / A2), abs=0.1)
    assert values["mix_im2_a_uv"] == pytest.approx(1e6 * A2 * 10 ** (-40 / 10) * 0.1 / 2, rel=1e-2)
    assert values["mix_cm_a_mv"] == pytest.approx(1.0, rel=1e-2)
    assert values["if_cm_a_mv"] == pytest.approx(2.0, rel=1e-2)
    # the synthetic chain's IF is a1 times the matched input, half the EMF
    assert values["cg_a_db"] == pytest.approx(20.0, abs=0.02)
    assert values["gate_amp_db"] == pytest.approx(20 * np.log10(1 / 0.9), abs=0.01)
    assert values["gate_phase_deg"] == pytest.approx(-3.0, abs=0.05)


def test_main_fails_on_a_floor(tmp_path, monkeypatch):
    write_run(tmp_path, floor=0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(twotone.SlopeError):
        twotone_post.main()


def test_single_tone_floor(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, tones=1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    twotone_post.main()
    values = printed(capsys)
    assert values["floor_a_dbc"] < -120
    assert values["floor_iip2_a_dbm"] > 80


@pytest.mark.parametrize("name, error", [("twotone_b.raw", rawfile.RawFileError),
                                         ("twotone_b.par", runfiles.RunError)])
def test_missing_file_of_level_b_fails(tmp_path, monkeypatch, name, error):
    write_run(tmp_path)
    os.remove(tmp_path / name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(error):
        twotone_post.main()


def test_truncated_record_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    path = tmp_path / "twotone_a.raw"
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        twotone_post.main()


def test_short_record_fails(tmp_path):
    path = tmp_path / "twotone_a.raw"
    time, *rest = columns(-40.0)
    keep = time < 500e-9
    write_raw(str(path), NAMES, [column[keep] for column in [time] + rest])
    with pytest.raises(runfiles.RunError, match="stops"):
        twotone_post.record_figures(str(path), F_LO, STOP)


def test_two_tone_run_with_one_level_fails(tmp_path, monkeypatch):
    write_run(tmp_path, levels=(-40.0,))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(runfiles.RunError):
        twotone_post.main()


def test_level_b_of_another_circuit_fails(tmp_path, monkeypatch):
    write_run(tmp_path, op_b=0.615)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(runfiles.RunError, match="not of one circuit"):
        twotone_post.main()
