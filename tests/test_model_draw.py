# ==============================================================================
# test_model_draw.py   per-draw term cases with known answers
# ==============================================================================

import cmath
import math
import os
import sys

import numpy as np
import pytest

from model import draw, fit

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

LO_TERMS = {"lo_ispec": 1.4e-4, "lo_vp": -0.02, "lo_slope": 0.066}


def test_held_levels_follow_the_model_rule_with_the_idle_pin_at_its_peak():
    drive = {"average_p": 6e-4, "average_n": 5e-4, "peak_p": 0.345, "peak_n": 0.271}
    levels = draw.held_levels(drive, LO_TERMS)
    rule = fit.held_levels(drive, LO_TERMS)
    assert levels["p"] == {"on": pytest.approx(rule["p"]), "idle": 0.271}
    assert levels["n"] == {"on": pytest.approx(rule["n"]), "idle": 0.345}
    swapped = draw.held_levels({"average_p": 5e-4, "average_n": 6e-4, "peak_p": 0.271,
                                "peak_n": 0.345}, LO_TERMS)
    assert swapped["p"]["on"] == pytest.approx(levels["n"]["on"])
    assert levels["p"]["on"] < levels["n"]["on"] < 0


def test_held_levels_refuse_a_current_no_level_draws():
    with pytest.raises(fit.FitError, match="no held level"):
        draw.held_levels({"average_p": 1.0, "average_n": 5e-4, "peak_p": 0.3, "peak_n": 0.3},
                         LO_TERMS)


def test_second_part_holds_each_phase_at_its_levels():
    levels = {"p": {"on": -0.2289, "idle": 0.2708}, "n": {"on": -0.2041, "idle": 0.3448}}
    text = draw.second_part(3.7e9, levels, {"p": (-0.28, 0.29), "n": (-0.25, 0.33)})
    assert "alter vlop_p dc = -0.228900" in text
    assert "alter vlon_p dc = 0.270800" in text
    assert "alter vlon_n dc = -0.204100" in text
    assert "alter vlop_n dc = 0.344800" in text
    assert text.index("sp_p.raw") < text.index("sp_n.raw") < text.index("dc vtime")


def test_second_part_sweeps_each_pair_over_its_swing():
    levels = {"p": {"on": -0.2289, "idle": 0.2708}, "n": {"on": -0.2041, "idle": 0.3448}}
    text = draw.second_part(3.7e9, levels, {"p": (-0.28, 0.29), "n": (-0.25, 0.33)})
    sweeps = [line for line in text.splitlines() if line.startswith("dc voffset")]
    assert len(sweeps) == 2
    assert " vlop_p -0.280000 " in sweeps[0] and " vlon_n -0.250000 " in sweeps[1]
    step = 0.57 / (draw.SWING_LEVELS - 1)
    assert sweeps[0].endswith(f"{step:.6f}")
    assert text.index("swing_p.raw") < text.index("swing_n.raw") < text.index("finished = 1")
    assert "alter vlop_p dc = -0.228900" in text.split("swing_p.raw")[1]


def test_deck_rests_each_phase_with_the_gates_at_vgq():
    text = draw.deck_text("header.spice", "cells.spice")
    points = {}
    for name in ("phase", "sweep"):
        line = next(line for line in text.splitlines() if line.startswith(f"B{name}"))
        values = [float(item) for item in line.split("pwl(v(time),")[1].rstrip(")").split(",")]
        points[name] = (values[0::2], values[1::2])

    def at(name, time):
        return float(np.interp(time, *points[name]))

    for phase, level in (("p", 0), ("n", 1)):
        assert at("phase", draw.REST[phase]) == level
        assert at("sweep", draw.REST[phase]) == 0
        start, stop = draw.PHASE_SPAN[phase]
        assert at("phase", start) == level and at("phase", stop) == level
        assert at("sweep", start) == -1 and at("sweep", stop) == 1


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
    at_if[port["out"], port["out"]] = 800 - 60j + series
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
    assert found["y_in"] == pytest.approx(1 / (30 - 20j))
    assert found["gain_hi"] == pytest.approx((80 - 20j) * (0.05 + 2.45j) / (30 - 20j))
    assert found["out_ohm"] == pytest.approx(800 - 60j)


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
    assert found["buf_k2_q"] == 0


def test_buffer_k2_carries_the_common_mode_part_to_the_if():
    drive = np.linspace(-1, 1, draw.SWEEP_POINTS)
    gate = draw.BUFFER_SPAN * drive
    free = -2.0 * gate + 8e-3 * gate ** 2 + 0.5 * gate ** 3
    held = -2.0 * gate + 2e-3 * gate ** 2 + 0.5 * gate ** 3
    ratio = 0.44 - 0.43j
    found = draw.buffer_k2(drive, free, -2.0, held, ratio)
    assert found["buffer_coupling"] == pytest.approx(1.0)
    assert found["buf_k2_dc"] == pytest.approx(8e-3, rel=1e-5)
    assert found["buf_k2"] == pytest.approx(2e-3 + 6e-3 * 0.44, rel=1e-5)
    assert found["buf_k2_q"] == pytest.approx(-6e-3 * 0.43, rel=1e-5)
    swapped = draw.buffer_k2(drive, held, -2.0, free, ratio)
    assert swapped["buf_k2"] == pytest.approx(8e-3 - 6e-3 * 0.44, rel=1e-5)
    assert swapped["buf_k2_q"] == pytest.approx(6e-3 * 0.43, rel=1e-5)


def swing_file(path, levels, k2, offsets=None):
    offsets = offsets or draw.SWING_OFFSETS
    x = np.linspace(-draw.SWING_OFFSET, draw.SWING_OFFSET, offsets)
    scale, drain_p, drain_n, pin = [], [], [], []
    for level, coefficient in zip(levels, k2):
        difference = 3e-3 * x + coefficient * x ** 2 - 0.2 * x ** 3
        scale += list(x)
        drain_p += list(5e-4 + difference / 2)
        drain_n += list(5e-4 - difference / 2)
        pin += [level] * len(x)
    write_raw(path, ["v(v-sweep)", "i(drain_p)", "i(drain_n)", "v(pin)"],
              [np.array(scale), np.array(drain_p), np.array(drain_n), np.array(pin)],
              plotname="DC transfer characteristic")


def test_swing_gives_the_coefficient_at_each_pin_level(tmp_path):
    levels = np.linspace(-0.27, 0.29, draw.SWING_LEVELS)
    k2 = 1e-5 * np.sin(7 * levels)
    path = str(tmp_path / "swing_p.raw")
    swing_file(path, levels, k2)
    found_levels, found_k2 = draw.read_swing(path)
    assert found_levels == pytest.approx(levels)
    assert found_k2 == pytest.approx(k2, rel=1e-6, abs=1e-12)
    short = str(tmp_path / "short.raw")
    swing_file(short, levels[:-1], k2[:-1])
    with pytest.raises(draw.DrawError, match="points"):
        draw.read_swing(short)
    falling = str(tmp_path / "falling.raw")
    swing_file(falling, levels[::-1], k2)
    with pytest.raises(draw.DrawError, match="do not rise"):
        draw.read_swing(falling)


def test_cycle_k2_keeps_a_coefficient_that_follows_the_weight():
    vp, slope, held = -0.015, 0.07, -0.2
    levels = np.linspace(-0.3, 0.3, 61)
    wave = 0.28 * np.cos(np.linspace(0, 2 * np.pi, 400, endpoint=False))
    shaped = 4e-6 * fit.squaring_shape(levels, vp, slope) / fit.squaring_shape(held, vp, slope)
    assert draw.cycle_k2(levels, shaped, wave, held, vp, slope) == pytest.approx(4e-6, rel=2e-3)
    # A threshold offset moves the coefficient where the pair turns on, so its
    # held value says little of its mean: here the held value is zero.
    shifted = np.gradient(shaped, levels)
    shifted -= np.interp(held, levels, shifted)
    mean = np.mean(np.interp(wave, levels, shifted))
    weight = np.mean(fit.squaring_shape(wave, vp, slope)) / fit.squaring_shape(held, vp, slope)
    assert draw.cycle_k2(levels, shifted, wave, held, vp, slope) == pytest.approx(mean / weight)
    assert abs(mean) > 0
    with pytest.raises(draw.DrawError, match="outside the measured levels"):
        draw.cycle_k2(levels, shaped, 1.2 * wave + 0.1, held, vp, slope)


def test_held_sweep_and_common_mode_ratio_from_raw_files(tmp_path):
    drive = np.linspace(-1, 1, draw.SWEEP_POINTS)
    path = str(tmp_path / "dc_held.raw")
    write_raw(path, ["v(v-sweep)", "out"], [np.arange(draw.SWEEP_POINTS, dtype=float), -0.1 * drive],
              plotname="DC transfer characteristic")
    assert draw.read_held_sweep(path)[0] == pytest.approx(0.1)
    short = str(tmp_path / "short.raw")
    write_raw(short, ["v(v-sweep)", "out"], [np.arange(5, dtype=float), np.zeros(5)],
              plotname="DC transfer characteristic")
    with pytest.raises(draw.DrawError, match="points"):
        draw.read_held_sweep(short)

    freqs = np.array([draw.CM_LOW_FREQ, 1e7, draw.F_IF])
    zcm = str(tmp_path / "zcm.raw")
    write_raw(zcm, ["frequency", "out_cm"], [freqs.astype(complex), np.array([5900, 4100 - 2400j, 2600 - 2500j])],
              plotname="AC Analysis")
    assert draw.read_cm_ratio(zcm) == pytest.approx((2600 - 2500j) / 5900)
    shifted = str(tmp_path / "shifted.raw")
    write_raw(shifted, ["frequency", "out_cm"], [(freqs * 1.1).astype(complex), np.ones(3, dtype=complex)],
              plotname="AC Analysis")
    with pytest.raises(draw.DrawError, match="no point"):
        draw.read_cm_ratio(shifted)
    with pytest.raises(draw.DrawError):
        draw.read_cm_ratio(str(tmp_path / "no_such.raw"))


# ---- missing or broken output ------------------------------------------------------

def sweep_file(path, points=None):
    points = points or int(round(draw.SWEEP_END / draw.SWEEP_STEP)) + 1
    time = np.linspace(0, draw.SWEEP_END, points)
    (start_p, end_p), (start_n, end_n) = draw.PHASE_SPAN["p"], draw.PHASE_SPAN["n"]
    drive = np.interp(time, [start_p, end_p, start_n, end_n], [-1, 1, -1, 1])
    sign = np.where(time < (end_p + start_n) / 2, 1.0, -1.0)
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
    sweep_file(short, 20)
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
    levels = [f"{name} = 0.5" for name in ("mix_p", "mix_n", "if_p", "if_n", "iref_v", "supply_a")]
    lines = levels + [f"{name}_{phase} = 0.5" for name in ("mix_p", "mix_n", "pin") for phase in "pn"]
    path = tmp_path / "draw.par"
    path.write_text("\n".join(levels + ["first = 1"]) + "\n")
    assert draw.read_values(str(path), first_only=True)["iref_v"] == 0.5
    with pytest.raises(draw.DrawError, match="last step"):
        draw.read_values(str(path))
    path.write_text("\n".join(lines + ["finished = 1"]) + "\n")
    assert draw.read_values(str(path))["mix_p_n"] == 0.5
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(draw.DrawError, match="last step"):
        draw.read_values(str(path))
    path.write_text("\n".join(lines[1:] + ["finished = 1"]) + "\n")
    with pytest.raises(draw.DrawError, match="mix_p"):
        draw.read_values(str(path))
    path.write_text("\n".join(lines + ["finished = 1", "mix_cm = nan,0"]) + "\n")
    with pytest.raises(draw.DrawError):
        draw.read_values(str(path))


# ---- pin sweep and pin admittance ----------------------------------------------------

def test_source_sweep_gives_current_and_gm(tmp_path):
    voltage = np.arange(-0.4, 0.4001, 0.04)
    current = fit.source_current(voltage, 1.4e-4, -0.02, 0.066)
    gm = 0.07 * fit.switching_shape(voltage, -0.015, 0.067)
    scale = np.concatenate([voltage, voltage])
    source = np.concatenate([current - 1e-7, current + 1e-7])
    # the drain sources read the current of the held outputs, so their sign is reversed
    offset = np.concatenate([-gm, gm]) * draw.GATE_STEP
    path = str(tmp_path / "source.raw")
    write_raw(path, ["v(v-sweep)", "i(vpin_p)", "i(vmix_p)", "i(vmix_n)"],
              [scale, source, -offset / 2 - 1e-3, offset / 2 - 1e-3],
              plotname="DC transfer characteristic")
    found = draw.read_source_sweep(path)
    assert found["current"] == pytest.approx(current)
    assert found["gm"] == pytest.approx(gm)
    write_raw(path, ["v(v-sweep)", "i(vpin_p)", "i(vmix_p)", "i(vmix_n)"],
              [voltage, current, current, current], plotname="DC transfer characteristic")
    with pytest.raises(draw.DrawError, match="two gate voltages"):
        draw.read_source_sweep(path)


def test_pin_capacitance_and_load_copy(tmp_path):
    frf = 3.7e9
    omega = 2 * math.pi * (frf - draw.F_IF)
    freqs = np.array([draw.F_IF, (frf - draw.F_IF + draw.F_IF) / 2, frf - draw.F_IF])
    # a series source of +1 V into a pin of 90 fF carries -j omega C, of -1 V one of 80 fF
    pin_p = np.array([0, 0, -(1e-3 + 1j * omega * 90e-15)])
    pin_n = np.array([0, 0, 1e-4 + 1j * omega * 80e-15])
    z_load = 1 / (1e-3 + 1j * 2 * math.pi * draw.F_IF * 0.5e-12)
    copy_p = np.array([z_load / 2, 0, 0])
    copy_n = np.array([-z_load / 2, 0, 0])
    path = str(tmp_path / "pins.raw")
    write_raw(path, ["frequency", "i(vpin_p)", "i(vpin_n)", "v(copy_p)", "v(copy_n)"],
              [freqs.astype(complex), pin_p, pin_n, copy_p, copy_n], plotname="AC Analysis")
    found = draw.read_pins(path, frf)
    assert found["lo_c"] == pytest.approx(85e-15)
    assert found["z_load"] == pytest.approx(z_load)
    write_raw(path, ["frequency", "i(vpin_p)", "i(vpin_n)", "v(copy_p)", "v(copy_n)"],
              [freqs.astype(complex), -pin_p, pin_n, copy_p, copy_n], plotname="AC Analysis")
    with pytest.raises(draw.DrawError, match="not positive"):
        draw.read_pins(path, frf)


# ---- ngspice session ---------------------------------------------------------------

def test_session_runs_commands_and_fails_on_an_error(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nset num_threads=1\n"
                    ".endc\n.end\n")
    session = draw.Session("divider.sp", str(tmp_path), "divider.log")
    try:
        session.send("")
        reply = session.send("op\nprint v(b)")
        assert "7.500000e-01" in reply
        with pytest.raises(draw.DrawError, match="not available"):
            session.send("print v(nokit_node)")
        with pytest.raises(draw.DrawError, match="no such device"):
            session.send("alter rnokit = 3")
    finally:
        session.stop()


def test_log_errors_fail():
    draw.check_log("Note: Simulation executed from .control section\n", "run")
    for text in ("Error: no such vector v(xdut.mixp)", "doAnalyses: TRAN:  Timestep too small",
                 "ngspice: simulation(s) aborted",
                 "Warning from checkvalid: vector out is not available or has zero length."):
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
    with pytest.raises(draw.DrawError, match="buf_k2_q"):
        draw.read_terms(path)
