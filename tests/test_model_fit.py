# ==============================================================================
# test_model_fit.py   model term fits with known answers
# ==============================================================================

import os
import sys

import numpy as np
import pytest

from model import fit

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
from make_cases import write_raw  # noqa: E402

VOLTAGE = np.arange(-0.4, 0.4001, 0.01)


# ---- LO pin current and switching shape --------------------------------------

def test_source_current_recovers_its_coefficients():
    current = fit.source_current(VOLTAGE, 1.4e-4, -0.02, 0.066)
    found = fit.fit_source_current(VOLTAGE, current)
    assert found["lo_ispec"] == pytest.approx(1.4e-4, rel=1e-3)
    assert found["lo_vp"] == pytest.approx(-0.02, abs=1e-4)
    assert found["lo_slope"] == pytest.approx(0.066, rel=1e-3)
    assert found["rms"] < 1e-4


def test_source_current_that_falls_with_a_lower_source_fails():
    current = fit.source_current(-VOLTAGE, 1.4e-4, -0.02, 0.066)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_source_current(VOLTAGE, current)


def test_source_current_with_a_kink_fails_its_residual_bound():
    current = fit.source_current(VOLTAGE, 1.4e-4, -0.02, 0.066)
    current = current + 0.2 * current.max() * (VOLTAGE > 0.0)
    with pytest.raises(fit.FitError, match="LO pin current fit leaves"):
        fit.fit_source_current(VOLTAGE, current)


def test_switching_shape_recovers_vp_and_slope_whatever_the_scale():
    gm = 0.07 * fit.switching_shape(VOLTAGE, -0.015, 0.067)
    found = fit.fit_switching(VOLTAGE, gm)
    assert found["sw_vp"] == pytest.approx(-0.015, abs=1e-4)
    assert found["sw_slope"] == pytest.approx(0.067, rel=1e-3)


def test_negative_pair_gm_fails_the_switching_fit():
    gm = -0.07 * fit.switching_shape(VOLTAGE, -0.015, 0.067)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_switching(VOLTAGE, gm)


# ---- quad polynomial ----------------------------------------------------------

@pytest.mark.parametrize("gm, k2, k3", [(5e-3, 2e-4, -3e-4), (-4.4e-3, -1.5e-4, 7e-4)])
def test_quad_polynomial_keeps_every_sign(gm, k2, k3):
    vd = np.arange(-0.04, 0.0401, 0.004)
    found = fit.quad_polynomial(vd, 1e-3 + gm * vd + k2 * vd ** 2 + k3 * vd ** 3)
    assert found["gm"] == pytest.approx(gm, rel=1e-6)
    assert found["k2"] == pytest.approx(k2, rel=1e-6)
    assert found["k3"] == pytest.approx(k3, rel=1e-4)


def test_quad_polynomial_with_a_large_residual_fails():
    vd = np.arange(-0.04, 0.0401, 0.004)
    current = 5e-3 * vd + 5e-5 * np.cos(400 * vd)
    with pytest.raises(fit.FitError, match="quad polynomial leaves"):
        fit.quad_polynomial(vd, current)


# ---- compression --------------------------------------------------------------

def test_compression_recovers_saturation_and_cubic():
    linear = np.array([0.05, 0.12, 0.2, 0.3])
    measured = np.array([fit.describing(x, 0.45, -1.5) for x in linear])
    found = fit.fit_compression(linear, measured)
    assert found["sat"] == pytest.approx(0.45, rel=1e-3)
    assert found["c3"] == pytest.approx(-1.5, rel=1e-2)


def test_compression_that_no_saturating_cubic_follows_fails():
    linear = np.array([0.05, 0.1, 0.15, 0.2, 0.25, 0.3])
    measured = linear * np.array([1.0, 0.5, 1.0, 0.5, 1.0, 0.5])
    with pytest.raises(fit.FitError, match="compression fit leaves"):
        fit.fit_compression(linear, measured)


def test_two_tone_fit_recovers_saturation_and_cubic_from_tones_and_products():
    linear = [(0.04, 0.035), (0.12, 0.11), (0.25, 0.22)]
    measured = [fit.two_tone_lines(0.87, 0.39, low, high) for low, high in linear]
    found = fit.fit_two_tone(linear, measured)
    assert found["sat"] == pytest.approx(0.87, rel=1e-3)
    assert found["c3"] == pytest.approx(0.39, rel=1e-2)


def test_two_tone_products_that_no_polynomial_follows_fail():
    linear = [(0.04, 0.035), (0.12, 0.11), (0.25, 0.22)]
    measured = [fit.two_tone_lines(0.87, 0.39, low, high) for low, high in linear]
    measured[1][5e6] *= 30
    with pytest.raises(fit.FitError, match="two-tone fit leaves"):
        fit.fit_two_tone(linear, measured)


# ---- small-signal terms -------------------------------------------------------

def test_gate_imbalance_in_amplitude_and_phase():
    amplitude, phase = fit.imbalance(-1.1 * np.exp(1j * 0.2))
    assert amplitude == pytest.approx(0.1)
    assert phase == pytest.approx(0.2)
    amplitude, phase = fit.imbalance(-0.9 * np.exp(-1j * 0.3))
    assert amplitude == pytest.approx(-0.1)
    assert phase == pytest.approx(-0.3)


def test_input_admittance_turns_inductive_when_its_susceptance_is_negative():
    omega = 2 * np.pi * 3.7e9
    capacitive = fit.input_terms(0.02 + 1j * omega * 150e-15, 3.7e9)
    assert capacitive["in_c"] == pytest.approx(150e-15)
    assert capacitive["in_l"] == 0
    inductive = fit.input_terms(0.02 - 1j / (omega * 5e-9), 3.7e9)
    assert inductive["in_l"] == pytest.approx(5e-9)
    assert inductive["in_c"] == 0
    with pytest.raises(fit.FitError, match="not positive"):
        fit.input_terms(-0.01 + 0.01j, 3.7e9)


def test_output_terms_recover_a_known_network():
    omega = 2 * np.pi * fit.F_IF
    y_mix = 7e-4 + 1j * omega * 1.5e-12
    y_out = 5e-4 + 1j * omega * 0.3e-12
    y_load = 1e-3 + 1j * omega * 0.5e-12
    loaded_gain = -3.2
    z_mix = 1 / y_mix
    terms = fit.output_terms(z_mix, loaded_gain * z_mix, 1 / (y_out + y_load), 1 / y_load)
    assert terms["mix_g"] == pytest.approx(7e-4)
    assert terms["mix_c"] == pytest.approx(1.5e-12)
    assert terms["out_g"] == pytest.approx(2 * 5e-4)
    assert terms["out_c"] == pytest.approx(2 * 0.3e-12)
    assert terms["buf_gain"] == pytest.approx(-3.2)
    assert terms["buf_open"] == pytest.approx(abs((y_out + y_load) / y_out))


def test_mixer_output_with_no_capacitance_fails():
    with pytest.raises(fit.FitError, match="mixer output admittance"):
        fit.output_terms(1 / (7e-4 - 1e-5j), -3000, 500, 1000)


def test_interpolation_is_exact_for_a_quadratic_and_refuses_to_reach_far():
    values = [3 * level ** 2 - level + 0.5 for level in fit.GRID]
    assert fit.interpolate(values, -0.21) == pytest.approx(3 * 0.21 ** 2 + 0.21 + 0.5)
    with pytest.raises(fit.FitError, match="outside the grid"):
        fit.interpolate(values, 0.0)


def test_held_level_draws_twice_the_side_average():
    terms = {"lo_ispec": 1.4e-4, "lo_vp": -0.02, "lo_slope": 0.066}
    drive = {"average_p": 6e-4, "average_n": 5e-4, "peak_p": 0.33, "peak_n": 0.27}
    levels = fit.held_levels(drive, terms)
    for side, idle in (("p", 0.27), ("n", 0.33)):
        total = (fit.source_current(levels[side], 1.4e-4, -0.02, 0.066)
                 + fit.source_current(idle, 1.4e-4, -0.02, 0.066))
        assert total == pytest.approx(2 * drive[f"average_{side}"], rel=1e-6)
    assert levels["p"] < levels["n"]


# ---- noise --------------------------------------------------------------------

def noise_text(path, entries, spectrum):
    lines = ["frequency = 2.0e7", "inoise_spectrum = 1e-6"]
    lines += [f"onoise_{name} = {value:.10e}" for name, value in entries.items()]
    lines.append(f"onoise_spectrum = {spectrum:.10e}")
    path.write_text("\n".join(lines) + "\n")


def test_device_noise_keeps_the_quad_and_what_follows(tmp_path):
    entries = {"n.xdut.xs2d.xma1.nsg13_lv_nmos": 3e-8, "n.xdut.xs2d.xma1.nsg13_lv_nmos_idid": 3e-8,
               "n.xdut.xmixer.xf8.nsg13_lv_nmos": 4e-8, "r.xdut.xbuffer.xrd.r1": 1e-8,
               "r.xload.r1": 2e-9}
    total = np.sqrt(3e-8 ** 2 + 4e-8 ** 2 + 1e-8 ** 2 + 2e-9 ** 2)
    noise_text(tmp_path / "noise.txt", entries, total)
    values = fit.noise_listing(str(tmp_path / "noise.txt"))
    assert fit.device_noise(values, fit.IF_NOISE_GROUPS) == pytest.approx(np.sqrt(4e-8 ** 2 + 1e-8 ** 2))
    assert fit.device_noise(values, fit.RF_NOISE_GROUPS) == pytest.approx(
        np.sqrt(3e-8 ** 2 + 4e-8 ** 2 + 1e-8 ** 2))


def test_noise_contributions_that_miss_the_total_fail(tmp_path):
    noise_text(tmp_path / "noise.txt", {"n.xdut.xmixer.xf8.nsg13_lv_nmos": 4e-8}, 9e-8)
    values = fit.noise_listing(str(tmp_path / "noise.txt"))
    with pytest.raises(fit.FitError, match="do not add up"):
        fit.device_noise(values, fit.IF_NOISE_GROUPS)


def test_noise_listing_without_its_total_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency = 2e7\nonoise_r.xload.r1 = 1e-9\n")
    with pytest.raises(fit.FitError, match="no onoise_spectrum"):
        fit.noise_listing(str(tmp_path / "noise.txt"))


# ---- missing and garbled simulation output ------------------------------------

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read raw file"):
        fit.read_one(str(tmp_path), "held_rf_hi_p0.raw")


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "held_diff_p0.raw").write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 1\nBinary:\n")
    with pytest.raises(fit.FitError):
        fit.read_one(str(tmp_path), "held_diff_p0.raw")


def test_source_sweep_at_one_gate_voltage_fails(tmp_path):
    voltage = np.arange(-0.4, 0.401, 0.01)
    names = ["v(v-sweep)", "i(vhold_n)", "i(vhold_p)", "i(vout_n)", "i(vout_p)"]
    for side in "pn":
        write_raw(str(tmp_path / f"held_source_{side}.raw"), names,
                  [voltage] + [np.zeros(voltage.size)] * 4, plotname="DC transfer characteristic")
    with pytest.raises(fit.FitError, match="two gate voltages"):
        fit.source_sweeps(str(tmp_path), full=True)


def test_garbled_operating_point_listing_fails(tmp_path):
    (tmp_path / "operating.txt").write_text("xdut.vgq = 0.29\nxdut.mixp = not a number\n")
    with pytest.raises(fit.FitError, match="unparsed operating point line"):
        fit.nodeset(str(tmp_path))


def test_template_with_an_unfilled_placeholder_fails(tmp_path):
    with pytest.raises(fit.FitError, match="unfilled"):
        fit.render("model_lo.sp", str(tmp_path), "model_lo.sp", VDD=1.2)


def test_header_without_the_kit_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".lib /opt/nokit/models/corner.lib tt\n.param vdd=1.2\n")
    with pytest.raises(fit.FitError, match="cornerMOSlv"):
        fit.kit_init(str(tmp_path), str(tmp_path / "header.spice"))


def test_terms_file_round_trip_and_garbled_line(tmp_path):
    fit.write_terms({"quad_gm_p": 4.96e-3, "quad_gm_n": -4.4e-3}, str(tmp_path / "terms.txt"))
    assert fit.read_terms(str(tmp_path / "terms.txt"))["quad_gm_n"] == pytest.approx(-4.4e-3)
    (tmp_path / "bad.txt").write_text("quad_gm_p = 4.96e-3\nquad_gm_n -4.4e-3\n")
    with pytest.raises(fit.FitError, match="unparsed"):
        fit.read_terms(str(tmp_path / "bad.txt"))


# ---- quick set from a draw's own run ------------------------------------------

def test_lo_terms_of_a_pin_sweep():
    current = fit.source_current(VOLTAGE, 1.4e-4, -0.02, 0.066)
    gm = 0.07 * fit.switching_shape(VOLTAGE, -0.015, 0.067)
    terms, fits = fit.lo_terms_of({"voltage": VOLTAGE, "current": current, "gm": gm},
                                  9e-14, 3.7e9, 1.08)
    assert terms["lo_ispec"] == pytest.approx(1.4e-4, rel=1e-3)
    assert terms["sw_vp"] == pytest.approx(-0.015, abs=1e-4)
    assert terms["lo_c"] == 9e-14 and terms["vdd_model"] == 1.08 and terms["f_rf"] == 3.7e9
    assert fits["source_fit_rms"] < 1e-4
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.lo_terms_of({"voltage": VOLTAGE, "current": current, "gm": -gm}, 9e-14, 3.7e9, 1.08)


def quick_inputs():
    omega = 2 * np.pi * fit.F_IF
    z_mix = 1 / (7e-4 + 1j * omega * 1.5e-12)
    y_load = 1e-3 + 1j * omega * 0.5e-12
    small = {"y_in": 0.021 + 1j * 2 * np.pi * 3.7e9 * 4e-13, "gain_hi": 3.0 + 0.5j,
             "gate_ratio": -0.9 * np.exp(0.17j), "z_mix": z_mix, "diff_ohm": -3.2 * z_mix,
             "z_out_loaded": 1 / (5e-4 + 1j * omega * 0.3e-12 + y_load), "z_load": 1 / y_load,
             "gm_p": 3.9e-3, "gm_n": -3.4e-3}
    levels = {"if_p": 0.49, "if_n": 0.51, "iref_v": 0.57, "supply_a": -6.3e-3}
    return small, levels


def test_quick_set_reads_a_known_network():
    small, levels = quick_inputs()
    terms = fit.quick_set({"f_rf": 3.7e9, "lo_c": 9e-14}, {"p": -0.229, "n": -0.204}, small,
                          levels, 1.08)
    assert terms["quad_on_p"] == -0.229 and terms["quad_on_n"] == -0.204
    assert terms["in_g"] == pytest.approx(0.021) and terms["in_c"] == pytest.approx(4e-13)
    assert terms["rf_gain_hi"] == pytest.approx(abs(3.0 + 0.5j))
    assert terms["s2d_imb_amp"] == pytest.approx(-0.1)
    assert terms["s2d_imb_phase"] == pytest.approx(0.17)
    assert terms["mix_g"] == pytest.approx(7e-4) and terms["buf_gain"] == pytest.approx(-3.2)
    assert terms["out_g"] == pytest.approx(1e-3)
    assert terms["if_dc"] == pytest.approx(0.5)
    assert terms["vdd_g"] == pytest.approx(6.3e-3 / 1.08)
    assert "rf_gain_lo" not in terms


def test_quick_set_refuses_a_quad_gm_of_the_wrong_sign():
    small, levels = quick_inputs()
    small["gm_p"], small["gm_n"] = small["gm_n"], small["gm_p"]
    with pytest.raises(fit.FitError, match="wrong sign"):
        fit.quick_set({"f_rf": 3.7e9}, {"p": -0.229, "n": -0.204}, small, levels, 1.08)
