# ==============================================================================
# twotone_post.py   intercepts and IM2 paths from twotone records
# ==============================================================================

import os

import numpy as np

from meas import rawfile, spectrum, twotone
from meas.runfiles import RunError, figure, main_guard, need, parameters, run_folder

WINDOW = 400e-9
GRID = 5e6
HIGHEST = 200e6
POINTS = 16384
GATE_WINDOW = 200e-9
IM2 = 20e6
TONES = (15e6, 35e6)
OP_TOLERANCE = 1e-6
IM3 = (5e6, 55e6)


def lo_average(time, values, period, start, stop, points=POINTS):
    """Values averaged over one LO period, on a uniform grid over [start, stop].

    The average is taken from the trapezoidal integral on the simulator's own
    time points. It nulls the LO and its harmonics, which linear interpolation
    of a few points per LO cycle would otherwise spread into the weak IF lines.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start - period / 2 < time[0] or stop + period / 2 > time[-1] * (1 + 1e-12):
        raise spectrum.SpectrumError(f"record covers {time[0]:g} to {time[-1]:g} s, not the "
                                     f"averaged window {start:g} to {stop:g} s")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    grid = start + (stop - start) * np.arange(points + 1) / points
    upper = np.interp(grid + period / 2, time, integral)
    lower = np.interp(grid - period / 2, time, integral)
    return grid, (upper - lower) / period


def if_lines(time, values, f_lo, stop):
    """Every 5 MHz line up to 200 MHz over the last window, linear drift removed.

    The full grid keeps the strong tones and their harmonics out of the drift
    terms, which would otherwise carry them into the weak 20 MHz line. The
    window ends one LO period before the record, so the average stays inside.
    """
    period = 1.0 / f_lo
    end = stop - period
    grid, smooth = lo_average(time, values, period, end - WINDOW, end)
    freqs = list(GRID * np.arange(1, int(round(HIGHEST / GRID)) + 1))
    return spectrum.fit_tones(grid, smooth, freqs, end - WINDOW, end, drift_order=1)


def gate_imbalance(time, plus, minus, f_rf, stop):
    """Amplitude (dB) and phase away from 180 degrees of the quad gates at f_rf."""
    ratio = -spectrum.tone(time, plus, f_rf, stop - GATE_WINDOW, GATE_WINDOW) / \
        spectrum.tone(time, minus, f_rf, stop - GATE_WINDOW, GATE_WINDOW)
    return spectrum.db(ratio), float(np.degrees(np.angle(ratio)))


def record_figures(path, f_lo, stop):
    plot = rawfile.read_one(path)
    time = plot.scale
    if time[-1] < stop * (1 - 1e-9):
        raise RunError(f"{path} stops at {time[-1]:g} s, not at {stop:g} s")

    output = if_lines(time, plot["v(ifp)"] - plot["v(ifn)"], f_lo, stop)
    mixer = if_lines(time, plot["v(xdut.mixp)"] - plot["v(xdut.mixn)"], f_lo, stop)
    mixer_cm = if_lines(time, (plot["v(xdut.mixp)"] + plot["v(xdut.mixn)"]) / 2, f_lo, stop)
    output_cm = if_lines(time, (plot["v(ifp)"] + plot["v(ifn)"]) / 2, f_lo, stop)
    amplitude, phase = gate_imbalance(time, plot["v(xdut.gp)"], plot["v(xdut.gn)"],
                                      f_lo + TONES[0], stop)
    return {
        "output": output,
        "mixer": mixer,
        "mixer_cm": abs(mixer_cm[IM2]),
        "output_cm": abs(output_cm[IM2]),
        "gate_amp_db": amplitude,
        "gate_phase_deg": phase,
    }


def level(pin, lines):
    """Output levels in dBV (peak) of one record, as twotone.extrapolate takes them."""
    return {
        "pin": pin,
        "fundamentals": [(freq, spectrum.db(lines[freq])) for freq in TONES],
        "im2": spectrum.db(lines[IM2]),
        "im3": [(freq, spectrum.db(lines[freq])) for freq in IM3],
    }


def two_tone(values, records):
    """Intercepts at IFP/IFN and at the mixer output.

    The mixer-output, common-mode and gain figures are printed first, so a run
    that then fails a slope check still leaves them in its log.
    """
    pins = [values["ptone_a_dbm"], values["ptone_b_dbm"]]
    emf = {name: 2 * np.sqrt(2 * 50.0 * 1e-3 * 10 ** (pin / 10)) for name, pin in zip("ab", pins)}

    # differential IM2 at the mixer output, on its own slope
    mixer_levels = [level(pin, record["mixer"]) for pin, record in zip(pins, records)]
    low, high = sorted(mixer_levels, key=lambda item: item["pin"])
    mixer_slope = (high["im2"] - low["im2"]) / (high["pin"] - low["pin"])
    mixer_iip2 = np.mean([twotone.iip2(item["pin"], item["fundamentals"], item["im2"])
                          for item in mixer_levels])
    figure("mix_iip2_dbm", mixer_iip2, 2)
    figure("mix_im2_slope", mixer_slope, 3)

    for name, record in zip("ab", records):
        figure(f"mix_im2_{name}_uv", 1e6 * abs(record["mixer"][IM2]), 3)
        figure(f"mix_cm_{name}_mv", 1e3 * record["mixer_cm"], 4)
        figure(f"if_cm_{name}_mv", 1e3 * record["output_cm"], 4)
        figure(f"cg_{name}_db", spectrum.db(abs(record["output"][TONES[0]]) / (emf[name] / 2)), 3)
    figure("gate_amp_db", records[0]["gate_amp_db"], 3)
    figure("gate_phase_deg", records[0]["gate_phase_deg"], 3)

    output_levels = [level(pin, record["output"]) for pin, record in zip(pins, records)]
    for name, item in zip("ab", output_levels):
        figure(f"iip2_{name}_dbm", twotone.iip2(item["pin"], item["fundamentals"], item["im2"]), 2)
        figure(f"iip3_{name}_dbm", twotone.iip3(item["pin"], item["fundamentals"], item["im3"]), 2)
    output = twotone.extrapolate(output_levels)
    figure("iip2_dbm", output["iip2"], 2)
    figure("iip3_dbm", output["iip3"], 2)
    figure("im2_slope", output["im2_slope"], 3)
    figure("im3_slope", float(np.mean(output["im3_slopes"])), 3)
    figure("fundamental_slope", output["fundamental_slope"], 3)


def one_tone(values, records):
    """IM2 bin of a single-tone record, which only the numerical floor can fill."""
    pins = [values["ptone_a_dbm"], values["ptone_b_dbm"]]
    for name, pin, record in zip("ab", pins, records):
        lines = record["output"]
        floor = spectrum.db(lines[IM2] / lines[TONES[0]])
        figure(f"floor_{name}_dbc", floor, 2)
        figure(f"floor_iip2_{name}_dbm", pin - floor, 2)
        figure(f"floor_im3_{name}_dbc", spectrum.db(lines[IM3[1]] / lines[TONES[0]]), 2)


def common_mode(values, records):
    """Transfer of a 20 MHz common-mode current at the mixer output."""
    (current,) = need(values, "icm_a")
    record = records[0]
    figure("cm_to_if_diff_ohm", abs(record["output"][IM2]) / current, 4)
    figure("cm_to_mix_diff_ohm", abs(record["mixer"][IM2]) / current, 4)
    figure("cm_mix_ohm", record["mixer_cm"] / current, 3)
    figure("cm_if_ohm", record["output_cm"] / current, 3)


def same_circuit(first, second):
    """Fail unless both records started from one operating point.

    Level b runs in a second ngspice from a copy of the deck. Its LO-off
    operating point must equal that of level a, or it ran another draw.
    """
    for name in ("mix_off_p", "mix_off_n"):
        here, there = need(first, name)[0], need(second, name)[0]
        if abs(here - there) > OP_TOLERANCE:
            raise RunError(f"{name} is {here:.6g} V for level a and {there:.6g} V for level b, "
                           "so the two records are not of one circuit")


def main():
    folder = run_folder()
    values = parameters(os.path.join(folder, "twotone.par"))
    f_lo, tones, count, stop = need(values, "flo", "tones", "levels", "tstop")
    if count > 1:
        same_circuit(values, parameters(os.path.join(folder, "twotone_b.par")))
    records = [record_figures(os.path.join(folder, f"twotone_{name}.raw"), f_lo, stop)
               for name in "ab"[:int(count)]]
    if tones == 2:
        if count != 2:
            raise RunError("a two-tone run needs both tone levels")
        two_tone(values, records)
    elif tones == 1:
        one_tone(values, records)
    elif values.get("icm_a", 0.0) > 0:
        common_mode(values, records)
    else:
        raise RunError("the run holds no tone and no common-mode current")


if __name__ == "__main__":
    main_guard(main)
