# ==============================================================================
# test_model_draw.py   per-draw term cases with known answers
# ==============================================================================

import cmath
import math
import os
import sys

import numpy as np
import pytest

from model import draw

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
from make_cases import write_raw  # noqa: E402


# ---- polynomial fit ------------------------------------------------------------

def test_fit_recovers_coefficients_of_both_signs():
    x = np.linspace(-0.04, 0.04, 17)
    known = [1.2e-6, 3.2e-3, -4.5e-5, 2.0e-3]
    y = sum(value * x ** power for power, value in enumerate(known))
    found = draw.fit_polynomial(x, y, 3, 1e-9)
    assert found == pytest.approx(known, rel=1e-6, abs=1e-15)
    flipped = draw.fit_polynomial(x, -y, 3, 1e-9)
    assert flipped[2] == pytest.approx(4.5e-5, rel=1e-6)


def test_fit_fails_on_a_large_residual():
    x = np.linspace(-0.04, 0.04, 17)
    y = 3.2e-3 * x + 1e-5 * np.abs(x)
    with pytest.raises(draw.DrawError, match="residual"):
        draw.fit_polynomial(x, y, 3, 1e-5)


def test_fit_fails_on_too_few_points_or_a_missing_value():
    with pytest.raises(draw.DrawError):
        draw.fit_polynomial([-1, 0, 1], [1, 0, 1], 3, 1e-3)
    x = np.linspace(-1, 1, 9)
    y = x.copy()
    y[4] = np.nan
    with pytest.raises(draw.DrawError):
        draw.fit_polynomial(x, y, 3, 1e-3)


# ---- held levels -----------------------------------------------------------------

def test_held_levels_at_the_band_edges():
    low = draw.held_levels("slow_hot", 2.0e9)
    assert low["p"]["on"] == pytest.approx(-0.668 * 0.2931)
    assert low["p"]["idle"] == pytest.approx(0.2340)
    assert low["n"]["on"] == pytest.approx(-0.755 * 0.2340)
    assert low["n"]["idle"] == pytest.approx(0.2931)
    high = draw.held_levels("slow_hot", 3.7e9)
    assert high["p"]["on"] == pytest.approx(-0.634 * 0.3483)
    assert high["n"]["idle"] == pytest.approx(0.3483)


def test_held_levels_between_the_edges_and_per_corner():
    middle = draw.held_levels("tt", 2.85e9)
    peak_p = (0.2827 + 0.3303) / 2
    assert middle["p"]["on"] == pytest.approx(-(0.668 + 0.634) / 2 * peak_p)
    assert draw.held_levels("fast_cold", 2.0e9)["n"]["idle"] == pytest.approx(0.2690)


def test_held_levels_refuse_an_unknown_corner_or_frequency():
    with pytest.raises(draw.DrawError):
        draw.held_levels("nokit_corner", 2.0e9)
    with pytest.raises(draw.DrawError):
        draw.held_levels("tt", 5.0e9)


# ---- complex transfers ------------------------------------------------------------

def test_imbalance_of_opposite_gates():
    amplitude, phase = draw.imbalance(-1.05 * cmath.exp(0.1j), 1.0)
    assert amplitude == pytest.approx(0.05)
    assert phase == pytest.approx(0.1)
    amplitude, phase = draw.imbalance(-0.9 * cmath.exp(-0.2j), 2.0)
    assert amplitude == pytest.approx(-0.55)
    assert phase == pytest.approx(-0.2)
    assert draw.imbalance(1.0, 1.0)[1] == pytest.approx(math.pi)
    with pytest.raises(draw.DrawError):
        draw.imbalance(1.0, 0.0)


def synthetic_matrices():
    size = len(draw.PORTS)
    rf = np.zeros((size + 1, size + 1), dtype=complex)
    at_if = np.zeros((size + 1, size + 1), dtype=complex)
    port = draw.PORT
    rf[port["rfin"], port["rfin"]] = 30 - 20j
    rf[port["gate_p"], port["rfin"]] = (80 - 20j) * (0.1 + 1.2j)
    rf[port["gate_n"], port["rfin"]] = (80 - 20j) * (0.05 - 1.25j)
    series = 1 / (2j * math.pi * draw.F_IF * draw.PORT_FARAD)
    at_if[port["mix_p"], port["mix_p"]] = 900 - 300j + series
    at_if[port["mix_n"], port["mix_n"]] = 880 - 310j + series
    at_if[port["mix_p"], port["mix_n"]] = -850 + 290j
    at_if[port["mix_n"], port["mix_p"]] = -845 + 295j
    at_if[port["out"], port["mix_p"]] = -1500 + 600j
    at_if[port["out"], port["mix_n"]] = 1490 - 605j
    return {"rf": rf, "if": at_if}


def test_phase_transfers_read_known_answers():
    found = draw.phase_transfers(synthetic_matrices())
    assert found["gate_p"] == pytest.approx(0.1 + 1.2j)
    assert found["gate_n"] == pytest.approx(0.05 - 1.25j)
    assert found["cm_to_diff"] == pytest.approx(-10 - 5j)
    assert found["diff_ohm"] == pytest.approx(-2990 + 1205j)
    mix = (900 - 300j) + (880 - 310j) - (-850 + 290j) - (-845 + 295j)
    assert found["mix_ohm"] == pytest.approx(mix)
    assert found["buffer_if"] == pytest.approx((-2990 + 1205j) / mix)


def test_impedances_from_a_complex_raw_file(tmp_path):
    matrices = synthetic_matrices()
    freqs = np.array([draw.F_IF, 1.85e9, 3.7e9])
    names = ["frequency"] + draw.impedance_names()
    columns = [freqs.astype(complex)]
    for name in draw.impedance_names():
        row, column = (int(part) for part in name.split("_")[1:])
        columns.append(np.array([matrices["if"][row, column], 0, matrices["rf"][row, column]]))
    path = str(tmp_path / "sp_p.raw")
    write_raw(path, names, columns, plotname="SP Analysis")
    read = draw.read_impedances(path, 3.7e9)
    assert read["if"] == pytest.approx(matrices["if"])
    assert read["rf"] == pytest.approx(matrices["rf"])
    with pytest.raises(draw.DrawError, match="no point"):
        draw.read_impedances(path, 2.0e9)


# ---- quad and buffer from sweeps ---------------------------------------------------

def test_quad_terms_separate_difference_and_common_mode():
    drive = np.linspace(-1, 1, draw.SWEEP_POINTS)
    vd = draw.QUAD_SPAN * drive
    gm, k2, k2_cm = 3.2e-3, -2.0e-5, 2.0e-3
    difference = gm * vd + k2 * vd ** 2 + 1e-3 * vd ** 3
    common = 4e-4 + k2_cm * vd ** 2
    found = draw.quad_terms(drive, common + difference / 2, common - difference / 2)
    assert found["gm"] == pytest.approx(gm, rel=1e-6)
    assert found["k2"] == pytest.approx(k2, rel=1e-6)
    assert found["k2_cm"] == pytest.approx(k2_cm, rel=1e-6)
    swapped = draw.quad_terms(drive, common - difference / 2, common + difference / 2)
    assert swapped["gm"] == pytest.approx(-gm, rel=1e-6)
    assert swapped["k2"] == pytest.approx(-k2, rel=1e-6)


def test_buffer_k2_is_referred_to_the_buffer_input():
    drive = np.linspace(-1, 1, draw.SWEEP_POINTS)
    gate = draw.BUFFER_SPAN * drive
    out = -2.0 * gate + 6e-3 * gate ** 2 + 0.5 * gate ** 3
    found = draw.buffer_k2(drive, out, -1.6 + 0.1j)
    coupling = abs(-1.6 + 0.1j) / 2.0
    assert found["buffer_coupling"] == pytest.approx(coupling, rel=1e-6)
    assert found["buf_k2"] == pytest.approx(6e-3 * coupling ** 2, rel=1e-5)
    assert found["buffer_gain"] == pytest.approx(-abs(-1.6 + 0.1j))


# ---- missing or broken output ------------------------------------------------------

def sweep_file(path, points=None):
    points = points or int(round(draw.SWEEP_END / draw.SWEEP_STEP)) + 1
    time = np.linspace(0, draw.SWEEP_END, points)
    drive = np.interp(time, [0, 1, 2, 3], [-1, 1, -1, 1])
    sign = np.where(time < 1.5, 1.0, -1.0)
    write_raw(path, ["v(v-sweep)", "i(drain_p)", "i(drain_n)", "out"],
              [time, 1e-4 + sign * 1e-3 * drive, 1e-4 - sign * 1e-3 * drive, -0.1 * drive],
              plotname="DC transfer characteristic")


def test_sweep_splits_into_the_two_phases(tmp_path):
    path = str(tmp_path / "dc.raw")
    sweep_file(path)
    phases = draw.read_sweeps(path)
    for phase, sign in (("p", 1), ("n", -1)):
        drive, (drain_p, drain_n, out) = phases[phase]
        assert len(drive) == draw.SWEEP_POINTS
        assert drive[0] == pytest.approx(-1) and drive[-1] == pytest.approx(1)
        assert drain_p[-1] - drain_n[-1] == pytest.approx(sign * 2e-3)
        assert out[0] == pytest.approx(0.1)
    short = str(tmp_path / "short.raw")
    sweep_file(short, 40)
    with pytest.raises(draw.DrawError, match="points"):
        draw.read_sweeps(short)
    with pytest.raises(draw.DrawError, match="drain_x"):
        draw.read_sweeps(path, ["i(drain_x)"])


def test_missing_and_truncated_raw_files_fail(tmp_path):
    path = str(tmp_path / "dc.raw")
    sweep_file(path)
    with open(path, "rb") as handle:
        blob = handle.read()
    cut = str(tmp_path / "cut.raw")
    with open(cut, "wb") as handle:
        handle.write(blob[:-40])
    with pytest.raises(draw.DrawError, match="truncated"):
        draw.read_sweeps(cut)
    with pytest.raises(draw.DrawError):
        draw.read_sweeps(str(tmp_path / "no_such.raw"))
    with pytest.raises(draw.DrawError):
        draw.read_impedances(str(tmp_path / "no_such.raw"), 3.7e9)


def test_values_need_the_last_step_and_every_level(tmp_path):
    lines = [f"{name}_{phase} = 0.5" for name in ("mix_p", "mix_n", "pin") for phase in "pn"]
    path = tmp_path / "draw.par"
    path.write_text("\n".join(lines + ["finished = 1"]) + "\n")
    assert draw.read_values(str(path))["mix_p_n"] == 0.5
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(draw.DrawError, match="last step"):
        draw.read_values(str(path))
    path.write_text("\n".join(lines[1:] + ["finished = 1"]) + "\n")
    with pytest.raises(draw.DrawError, match="mix_p_p"):
        draw.read_values(str(path))
    path.write_text("\n".join(lines + ["finished = 1", "mix_cm = nan,0"]) + "\n")
    with pytest.raises(draw.DrawError):
        draw.read_values(str(path))


def test_log_errors_fail():
    draw.check_log("Note: Simulation executed from .control section\n", "run")
    for text in ("Error: no such vector v(xdut.mixp)", "doAnalyses: TRAN:  Timestep too small",
                 "ngspice: simulation(s) aborted"):
        with pytest.raises(draw.DrawError):
            draw.check_log("Circuit: docmixfe\n" + text + "\n", "run")


def test_terms_file_round_trip(tmp_path):
    terms = {name: (index + 1) * (-1) ** index * 1.5e-5 for index, name in enumerate(draw.TERMS)}
    path = str(tmp_path / "terms.txt")
    draw.write_terms(path, terms)
    assert draw.read_terms(path) == pytest.approx(terms, rel=1e-9)
    with open(path) as handle:
        lines = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:-1]) + "\n")
    with pytest.raises(draw.DrawError, match="buf_k2"):
        draw.read_terms(path)
