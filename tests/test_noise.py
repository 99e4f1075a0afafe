# ==============================================================================
# test_noise.py   noise summary split by block, known answers
# ==============================================================================

import numpy as np
import pytest

from meas import noise, runfiles

REFERENCE = 4 * noise.BOLTZMANN * 290.0 * 50


def summary(devices, transfer=1.0):
    """A one-point noise summary with device totals, their parts and the spectra."""
    values = {}
    for name, density in devices.items():
        values[f"onoise_{name}"] = density
        values[f"onoise_{name}_idid"] = density * 0.8
        values[f"onoise_{name}_flicker"] = 0.0
    total = np.sqrt(sum(value ** 2 for value in devices.values()))
    values["onoise_spectrum"] = total
    values["inoise_spectrum"] = total / np.sqrt(transfer)
    return values


def test_parts_are_left_out_of_the_totals():
    values = summary({"n.xdut.xlna.xmn.nsg13_lv_nmos": 3e-9, "rrf": 4e-9})
    totals = noise.device_totals(values)
    assert set(totals) == {"onoise_n.xdut.xlna.xmn.nsg13_lv_nmos", "onoise_rrf"}


def test_totals_that_miss_the_spectrum_fail():
    values = summary({"n.xdut.xlna.xmn.nsg13_lv_nmos": 3e-9, "rrf": 4e-9})
    values["onoise_spectrum"] = 7e-9
    with pytest.raises(runfiles.RunError, match="add to"):
        noise.device_totals(values)


def test_block_of_each_path():
    assert noise.block_of("onoise_n.xdut.xmixer.x41.nsg13_lv_nmos") == "quad_load"
    assert noise.block_of("onoise_n.xdut.xpeakn.r1") == "s2d"
    assert noise.block_of("onoise_r.xload.r1") == "if_load"
    assert noise.block_of("onoise_rrf") == "source"
    assert noise.block_of("onoise_rlo") == "bench"
    with pytest.raises(runfiles.RunError, match="no known block"):
        noise.block_of("onoise_n.xdut.xnew.r1")


def test_gate_side_noise_is_left_out_of_the_if_part():
    # RF: source alone, referred to the input through a power gain of 4.
    source = np.sqrt(REFERENCE)
    rf = summary({"rrf": 2 * source}, transfer=4.0)
    # IF: the S2D and the quad load make equal noise at the output, each the
    # source's DSB share there, so only the quad's counts and F is 2.
    rf_gain, if_gain = 3.0, 4.0
    share = np.sqrt(REFERENCE / 2) * rf_gain * if_gain * 2 / np.pi
    if_values = summary({"n.xdut.xs2d.xrqp.nr1": share, "n.xdut.xmixer.x11.nsg13_lv_pmos": share})
    parts, rf_factor, every_if = noise.phase_budget(rf, if_values, rf_gain, if_gain, 290.0)
    assert rf_factor == pytest.approx(1.0)
    assert parts["source"] == pytest.approx(1.0)
    assert parts["quad_load"] == pytest.approx(1.0)
    assert parts["s2d"] == pytest.approx(0.0)
    assert sum(parts.values()) == pytest.approx(2.0)
    assert every_if == pytest.approx(2.0)


def test_missing_summary_fails(tmp_path):
    with pytest.raises(runfiles.RunError, match="cannot read"):
        noise.read_summary(str(tmp_path / "phase_p_rf_devices.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency = 2e7\nonoise_spectrum 3e-9\n")
    with pytest.raises(runfiles.RunError, match="unparsed"):
        noise.read_summary(str(garbled))
