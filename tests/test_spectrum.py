# ==============================================================================
# test_spectrum.py   coherent tone measurement cases
# ==============================================================================

import numpy as np
import pytest

from meas import spectrum


def uneven_time(stop, step):
    """Nonuniform time points, as a variable-step simulator leaves them."""
    rng = np.random.default_rng(7)
    steps = step * (0.5 + rng.random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1 * step], stop)


def test_tone_amplitude_and_phase():
    time = uneven_time(300e-9, 10e-12)
    wave = 3e-3 * np.cos(2 * np.pi * 20e6 * time + 0.4) + 1e-3 * np.sin(2 * np.pi * 3.7e9 * time)
    value = spectrum.tone(time, wave, 20e6, 200e-9, 50e-9)
    assert abs(value) == pytest.approx(3e-3, rel=2e-3)
    assert np.angle(value) == pytest.approx(0.4 + 2 * np.pi * 20e6 * 200e-9 - 8 * np.pi, abs=5e-3)
    rf = spectrum.tone(time, wave, 3.7e9, 200e-9, 50e-9)
    assert abs(rf) == pytest.approx(1e-3, rel=1e-2)


def test_incoherent_window_fails():
    time = np.linspace(0, 100e-9, 10001)
    with pytest.raises(spectrum.SpectrumError, match="coherent"):
        spectrum.tone(time, np.sin(time), 21e6, 0, 50e-9)


def test_window_outside_record_fails():
    time = np.linspace(0, 240e-9, 10001)
    with pytest.raises(spectrum.SpectrumError, match="not the window"):
        spectrum.tone(time, np.sin(time), 20e6, 200e-9, 50e-9)


def test_settled_tone_accepts_steady_record():
    time = np.linspace(0, 300e-9, 30001)
    wave = 2e-3 * np.sin(2 * np.pi * 20e6 * time)
    amplitude, change = spectrum.settled_tone(time, wave, 20e6, 200e-9, 50e-9)
    assert amplitude == pytest.approx(2e-3, rel=1e-4)
    assert abs(change) < 1e-3


def test_settled_tone_rejects_slow_settling():
    # Envelope still rising 1 % across the windows, about 0.09 dB.
    time = np.linspace(0, 300e-9, 30001)
    envelope = 1 - 0.6 * np.exp(-time / 60e-9)
    wave = envelope * np.sin(2 * np.pi * 20e6 * time)
    with pytest.raises(spectrum.SettlingError):
        spectrum.settled_tone(time, wave, 20e6, 200e-9, 50e-9)


def test_drift_biases_plain_tone_but_not_fit():
    time = np.linspace(0, 1.2e-6, 60001)
    drift = 0.05 * np.exp(-time / 400e-9)
    wave = 1e-4 * np.sin(2 * np.pi * 20e6 * time) + drift
    plain = abs(spectrum.tone(time, wave, 20e6, 1.0e-6, 200e-9))
    fitted = spectrum.fit_tones(time, wave, [15e6, 20e6, 35e6], 1.0e-6, 1.2e-6)
    assert abs(plain / 1e-4 - 1) > 0.02
    assert abs(fitted[20e6]) == pytest.approx(1e-4, rel=2e-3)
    assert abs(fitted[15e6]) < 2e-6


def test_db_of_zero_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.db(0.0)


def test_dense_grid_fit_keeps_an_empty_line_empty():
    time = np.linspace(0, 2.6e-6, 52001)
    drift = 0.02 * np.exp(-time / 1e-6)
    wave = 0.08 * (np.sin(2 * np.pi * 15e6 * time) + np.sin(2 * np.pi * 35e6 * time)) + drift
    grid = [5e6 * k for k in range(1, 101)]
    lines = spectrum.fit_tones(time, wave, grid, 2.4e-6, 2.6e-6, drift_order=1)
    assert abs(lines[15e6]) == pytest.approx(0.08, rel=1e-4)
    assert abs(lines[20e6]) < 1e-5 * 0.08
    cubic = spectrum.fit_tones(time, wave, grid, 2.4e-6, 2.6e-6, drift_order=3)
    assert abs(cubic[20e6]) > 10 * abs(lines[20e6])
