# ==============================================================================
# test_benches.py   bench post-processing cases with known answers
# ==============================================================================

import os
import sys

import numpy as np
import pytest

from meas import conv, lo_leak, loop, noise, runfiles, startup

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
from make_cases import write_raw  # noqa: E402

F_RF, F_LO = 3.7e9, 3.68e9
EMF = 6.3246e-3


def conv_record(path, gain_db, lna_db=8.0, s2d_db=12.0, buffer_db=6.0):
    time = np.arange(0, 200e-9 + 1e-15, 10e-12)
    rf = lambda amplitude: amplitude * np.cos(2 * np.pi * F_RF * time)
    intermediate = lambda amplitude: amplitude * np.cos(2 * np.pi * 20e6 * time + 0.3)
    half = EMF / 2
    lna = half * 10 ** (lna_db / 20)
    gates = lna * 10 ** (s2d_db / 20)
    output = half * 10 ** (gain_db / 20)
    mixer = output / 10 ** (buffer_db / 20)
    lo = 0.3 * np.cos(2 * np.pi * F_LO * time)
    names = ["time", "v(ifp)", "v(ifn)", "v(lop)", "v(lon)", "v(xdut.lna_out)", "v(xdut.gp)",
             "v(xdut.gn)", "v(xdut.mixp)", "v(xdut.mixn)", "i(vsupply)", "i(vtap)"]
    columns = [time, 0.6 + intermediate(output / 2), 0.6 - intermediate(output / 2), lo, -0.9 * lo,
               0.6 + rf(lna), 0.45 + rf(gates / 2), 0.45 - rf(gates / 2),
               0.6 + intermediate(mixer / 2), 0.6 - intermediate(mixer / 2),
               np.full(time.size, -10e-3), np.full(time.size, 1e-3)]
    write_raw(str(path), names, columns)


def test_conv_gain_refers_to_half_the_emf(tmp_path):
    conv_record(tmp_path / "hi.raw", 27.0)
    gain, stages, extra, supply = conv.range_figures(str(tmp_path / "hi.raw"), F_RF, 20e6, F_LO, EMF)
    assert gain == pytest.approx(27.0, abs=0.01)
    assert stages["lna"] == pytest.approx(8.0, abs=0.1)
    assert stages["s2d"] == pytest.approx(12.0, abs=0.05)
    assert stages["buffer"] == pytest.approx(6.0, abs=0.01)
    assert extra["lo_peak_p_v"] == pytest.approx(0.3, rel=1e-2)
    assert extra["lo_peak_n_v"] == pytest.approx(0.27, rel=1e-2)
    assert extra["quad_ma"] == pytest.approx(1.0)
    assert supply == pytest.approx(10e-3)


def test_conv_short_record_fails(tmp_path):
    path = tmp_path / "short.raw"
    time = np.arange(0, 160e-9, 10e-12)
    write_raw(str(path), ["time", "v(ifp)"], [time, np.sin(time)])
    with pytest.raises(Exception, match="before two windows"):
        conv.range_figures(str(path), F_RF, 20e6, F_LO, EMF)


def test_conv_main_prints_gain_step(tmp_path, monkeypatch, capsys):
    conv_record(tmp_path / "conv_hi.raw", 27.0)
    conv_record(tmp_path / "conv_lo.raw", 15.0)
    (tmp_path / "conv.par").write_text(f"frf = {F_RF}\nflo = {F_LO}\nvrf_emf = {EMF}\nvdd = 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    conv.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cg_hi_db"]) == pytest.approx(27.0, abs=0.01)
    assert float(printed["gain_step_db"]) == pytest.approx(12.0, abs=0.01)
    assert float(printed["power_mw"]) == pytest.approx(12.0, abs=0.01)


def test_conv_missing_low_record_fails(tmp_path, monkeypatch):
    conv_record(tmp_path / "conv_hi.raw", 27.0)
    (tmp_path / "conv.par").write_text(f"frf = {F_RF}\nflo = {F_LO}\nvrf_emf = {EMF}\nvdd = 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception):
        conv.main()


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "conv.par"
    path.write_text("frf = 3.7e9\nflo 3.68e9\n")
    with pytest.raises(runfiles.RunError):
        runfiles.parameters(str(path))
    path.write_text("frf = 3.7e9x\n")
    with pytest.raises(runfiles.RunError):
        runfiles.parameters(str(path))


def test_isolation_known_answer():
    time = np.arange(0, 150e-9 + 1e-15, 10e-12)
    lo_emf = 0.447
    leak = 10 ** (-60 / 20) * lo_emf / 2
    iso, change = lo_leak.isolation_db(time, leak * np.sin(2 * np.pi * F_LO * time), F_LO, lo_emf)
    assert iso == pytest.approx(60.0, abs=0.05)


def test_phase_margin_two_pole_loop():
    freq = np.logspace(3, 10, 1401)
    response = 100 / ((1 + 1j * freq / 1e6) * (1 + 1j * freq / 1e7))
    margin, unity = loop.phase_margin(freq, 20 * np.log10(abs(response)), np.degrees(np.angle(response)))
    crossing = 3.0894e7
    expected = 180 - np.degrees(np.arctan(crossing / 1e6) + np.arctan(crossing / 1e7))
    assert unity == pytest.approx(crossing, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_needs_gain_above_unity():
    freq = np.logspace(3, 10, 101)
    response = 0.5 / (1 + 1j * freq / 1e6)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(freq, 20 * np.log10(abs(response)), np.degrees(np.angle(response)))


def test_noise_factor_of_a_noiseless_chain_is_one():
    source = np.sqrt(4 * noise.BOLTZMANN * 290.0 * 50)
    factor, rf_factor, _ = noise.dsb_factor(source, 0.0, 3.0, 4.0, 290.0)
    assert factor == pytest.approx(1.0)


def test_noise_factor_if_part():
    # IF-side noise equal to the source's DSB share at the output doubles F.
    gain = 3.0 * 4.0 * 2 / np.pi
    share = np.sqrt(2 * noise.BOLTZMANN * 290.0 * 50) * gain
    source = np.sqrt(4 * noise.BOLTZMANN * 290.0 * 50)
    factor, *_ = noise.dsb_factor(source, share, 3.0, 4.0, 290.0)
    assert factor == pytest.approx(2.0)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 5e-6, 50001)
    tau, step = 0.3e-6, 0.2
    values = 0.6 - step * np.exp(-np.maximum(time - 1e-6, 0) / tau)
    expected = tau * np.log(step / 5e-3)
    assert startup.settle_time(time, values, 1e-6) == pytest.approx(expected, rel=1e-2)


def test_ringing_node_reads_the_run_length():
    time = np.linspace(0, 5e-6, 50001)
    values = 0.6 + 0.02 * np.sin(2 * np.pi * 1.3e6 * time)
    assert startup.settle_time(time, values, 1e-6) == pytest.approx(5e-6)


def test_worst_settle_takes_the_slower_node_in_either_order():
    time = np.linspace(0, 5e-6, 50001)
    fast = 0.6 - 0.2 * np.exp(-np.maximum(time - 1e-6, 0) / 0.1e-6)
    slow = 0.6 - 0.2 * np.exp(-np.maximum(time - 1e-6, 0) / 0.4e-6)
    forward = startup.worst_settle(time, [fast, slow], 1e-6)
    assert forward == startup.worst_settle(time, [slow, fast], 1e-6)
    assert forward == pytest.approx(0.4e-6 * np.log(0.2 / 5e-3), rel=1e-2)


def test_positive_feedback_loop_fails():
    # Phase near 180 degrees at DC: a latch, whatever its crossing reads.
    freq = np.logspace(3, 10, 1401)
    response = -100 / ((1 + 1j * freq / 1e6) * (1 + 1j * freq / 1e7))
    with pytest.raises(loop.LoopError, match="positive"):
        loop.phase_margin(freq, 20 * np.log10(abs(response)), np.degrees(np.angle(response)))


def test_positive_feedback_fails_with_the_phase_wrapped_either_way():
    freq = np.logspace(3, 10, 1401)
    response = -100 / (1 + 1j * freq / 1e6) ** 2
    phase = np.degrees(np.angle(response))
    for shifted in (phase, phase + 360.0, phase - 360.0):
        with pytest.raises(loop.LoopError):
            loop.phase_margin(freq, 20 * np.log10(abs(response)), shifted)


def test_loop_gain_at_the_if():
    freq = np.logspace(3, 10, 1401)
    # T is 2 at -60 degrees at 20 MHz, so |1 + T| is sqrt(7) (8.45 dB), against
    # 6.02 dB for |T| and 4.77 dB for |1 - T|.
    response = 4 / (1 + 1j * freq / (20e6 / np.sqrt(3)))
    found = loop.at_frequency(freq, 20 * np.log10(abs(response)), np.degrees(np.angle(response)), 20e6)
    assert abs(found) == pytest.approx(2.0, rel=2e-3)
    assert np.degrees(np.angle(found)) == pytest.approx(-60.0, abs=0.2)
    assert 20 * np.log10(abs(1 + found)) == pytest.approx(8.45, abs=0.02)


def test_loop_gain_outside_the_sweep_fails():
    freq = np.logspace(3, 7, 101)
    response = 100 / (1 + 1j * freq / 1e6)
    with pytest.raises(loop.LoopError):
        loop.at_frequency(freq, 20 * np.log10(abs(response)), np.degrees(np.angle(response)), 20e6)
