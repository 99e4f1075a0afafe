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


# ---- extrapolation from two levels ---------------------------------------------

A1, A2, A3 = 10.0, 0.5, -2.0


def chain_levels(amplitudes, a2=A2, a3=A3, floor=0.0):
    """Two-level output dB of a polynomial chain, through the least-squares fit.

    floor adds a 20 MHz line that grows 1:1 with the tone amplitude, as a
    record too short to settle leaves it.
    """
    levels = []
    for amplitude in amplitudes:
        time, wave, plan = record(A1, a2, a3, amplitude)
        wave = wave + floor * amplitude * np.cos(2 * np.pi * 20e6 * time + 0.7)
        lines = spectrum.fit_tones(time, wave, [5e6 * k for k in range(1, 25)], 1.0e-6, 1.4e-6,
                                   drift_order=1)
        found = {freq: twotone.dbm(abs(value)) for freq, value in lines.items()}
        levels.append({
            "pin": twotone.dbm(amplitude),
            "fundamentals": [(15e6, found[15e6]), (35e6, found[35e6])],
            "im2": found[20e6],
            "im3": [(5e6, found[5e6]), (55e6, found[55e6])],
        })
    return levels


def test_extrapolated_intercepts_known_answer():
    result = twotone.extrapolate(chain_levels([1e-3, 3.16e-3]))
    assert result["iip2"] == pytest.approx(twotone.dbm(A1 / A2), abs=0.1)
    assert result["iip3"] == pytest.approx(twotone.dbm(np.sqrt(4 * A1 / (3 * abs(A3)))), abs=0.1)
    assert result["im2_slope"] == pytest.approx(2.0, abs=0.02)
    assert result["im3_slopes"] == pytest.approx([3.0, 3.0], abs=0.02)
    assert result["fundamental_slope"] == pytest.approx(1.0, abs=0.02)


def test_extrapolation_in_either_order():
    levels = chain_levels([1e-3, 3.16e-3])
    forward = twotone.extrapolate(levels)
    backward = twotone.extrapolate(levels[::-1])
    assert forward["iip2"] == pytest.approx(backward["iip2"], abs=1e-9)
    assert forward["iip3"] == pytest.approx(backward["iip3"], abs=1e-9)
    assert forward["im2_slope"] == pytest.approx(backward["im2_slope"], abs=1e-9)


def test_doubled_second_order_term_moves_iip2_by_6_db():
    base = twotone.extrapolate(chain_levels([1e-3, 3.16e-3]))
    double = twotone.extrapolate(chain_levels([1e-3, 3.16e-3], a2=2 * A2))
    assert base["iip2"] - double["iip2"] == pytest.approx(6.02, abs=0.05)


def test_extrapolation_by_hand():
    # IIP2 -40 + (-20 + 95) = 35 dBm, IIP3 -40 + (-20 + 60) / 2 = -20 dBm at the
    # low level; a sign slip or a missing half would land far off.
    low = {"pin": -40.0, "fundamentals": [(35e6, -19.0), (15e6, -20.0)], "im2": -95.0,
           "im3": [(55e6, -61.0), (5e6, -60.0)]}
    high = {"pin": -30.0, "fundamentals": [(15e6, -10.0), (35e6, -9.0)], "im2": -75.0,
            "im3": [(5e6, -30.0), (55e6, -31.0)]}
    result = twotone.extrapolate([high, low])
    assert result["iip2_levels"] == pytest.approx([35.0, 35.0])
    assert result["iip3_levels"] == pytest.approx([-20.0, -20.0])
    assert result["iip2"] == pytest.approx(35.0)
    assert result["im2_slope"] == pytest.approx(2.0)


def test_floor_limited_im2_fails():
    # The 1:1 line swamps IM2 at both levels, so IM2 appears to grow 1 dB/dB.
    with pytest.raises(twotone.SlopeError, match="IM2"):
        twotone.extrapolate(chain_levels([1e-3, 3.16e-3], floor=0.5))


def test_floor_limited_im3_fails():
    low = {"pin": -40.0, "fundamentals": [(15e6, -20.0), (35e6, -20.0)], "im2": -95.0,
           "im3": [(5e6, -80.0), (55e6, -60.0)]}
    high = {"pin": -30.0, "fundamentals": [(15e6, -10.0), (35e6, -10.0)], "im2": -75.0,
            "im3": [(5e6, -70.0), (55e6, -30.0)]}
    with pytest.raises(twotone.SlopeError, match="IM3"):
        twotone.extrapolate([low, high])


def test_levels_too_close_fail():
    levels = chain_levels([1e-3, 1.1e-3])
    with pytest.raises(ValueError):
        twotone.extrapolate(levels)
    with pytest.raises(ValueError):
        twotone.extrapolate(levels[:1])
