# ==============================================================================
# test_twotone.py   two-tone intercept cases with known answers
# ==============================================================================

import numpy as np
import pytest

from meas import spectrum, twotone

F_LO = 3.68e9


def record(a1, a2, a3, amplitude, low_scale=1.0):
    plan = twotone.tone_plan(F_LO)
    low, high = (tone - F_LO for tone in plan["tones"])
    time = np.linspace(0, 1.4e-6, 140001)
    drive = amplitude * (low_scale * np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time))
    return time, a1 * drive + a2 * drive ** 2 + a3 * drive ** 3, plan


def measure(time, wave, freqs):
    found = spectrum.fit_tones(time, wave, freqs, 1.2e-6, 1.4e-6)
    return {freq: twotone.dbm(abs(value)) for freq, value in found.items()}


def test_tone_plan():
    plan = twotone.tone_plan(F_LO)
    assert plan["tones"] == (F_LO + 15e6, F_LO + 35e6)
    assert plan["im2"] == 20e6
    assert sorted(plan["im3"]) == [-5e6, 55e6]


def test_iip2_known_answer():
    a1, a2, amplitude = 10.0, 0.5, 1e-3
    time, wave, plan = record(a1, a2, 0.0, amplitude)
    levels = measure(time, wave, [15e6, 35e6, 20e6])
    result = twotone.iip2(twotone.dbm(amplitude), [(15e6, levels[15e6]), (35e6, levels[35e6])],
                          levels[20e6])
    assert result == pytest.approx(twotone.dbm(a1 / a2), abs=0.05)


def test_iip2_uses_the_weaker_tone_in_either_order():
    forward = twotone.iip2(-30.0, [(15e6, -10.0), (35e6, -13.0)], -60.0)
    backward = twotone.iip2(-30.0, [(35e6, -13.0), (15e6, -10.0)], -60.0)
    assert forward == backward == pytest.approx(17.0)


def test_iip3_known_answer():
    a1, a3, amplitude = 10.0, -2.0, 1e-3
    time, wave, plan = record(a1, 0.0, a3, amplitude)
    levels = measure(time, wave, [5e6, 15e6, 35e6, 55e6])
    result = twotone.iip3(twotone.dbm(amplitude), [(15e6, levels[15e6]), (35e6, levels[35e6])],
                          [(5e6, levels[5e6]), (55e6, levels[55e6])])
    assert result == pytest.approx(twotone.dbm(np.sqrt(4 * a1 / (3 * abs(a3)))), abs=0.05)


def test_iip3_worst_side_in_either_order():
    fundamentals = [(15e6, -10.0), (35e6, -12.0)]
    products = [(5e6, -70.0), (55e6, -66.0)]
    expected = min(-30 + (-10 + 70) / 2, -30 + (-12 + 66) / 2)
    assert twotone.iip3(-30.0, fundamentals, products) == pytest.approx(expected)
    assert twotone.iip3(-30.0, fundamentals[::-1], products[::-1]) == pytest.approx(expected)
