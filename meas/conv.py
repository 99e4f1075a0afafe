# ==============================================================================
# conv.py   conversion gain, gain step and power from conv records
# ==============================================================================

import os

import numpy as np

from meas import rawfile, spectrum
from meas.runfiles import figure, main_guard, need, parameters, run_folder

SETTLE = 100e-9
WINDOW = 50e-9


def _difference(plot, plus, minus):
    return plot[plus] - plot[minus]


def _smoothed_ripple(time, values, start, stop, period):
    points = 8192
    grid, samples = spectrum.resample(time, values, start, stop, points)
    width = max(1, int(round(period / (grid[1] - grid[0]))))
    smooth = np.convolve(samples, np.ones(width) / width, mode="valid")
    return float(np.max(smooth) - np.min(smooth))


def range_figures(path, f_rf, f_if, f_lo, emf):
    plot = rawfile.read_one(path)
    time = plot.scale
    last = SETTLE + WINDOW
    if time[-1] < SETTLE + 2 * WINDOW * (1 - 1e-9):
        raise spectrum.SpectrumError(f"{path} stops at {time[-1]:g} s, before two windows")

    if_out = _difference(plot, "v(ifp)", "v(ifn)")
    amplitude, change = spectrum.settled_tone(time, if_out, f_if, SETTLE, WINDOW)
    gain = spectrum.db(amplitude / (emf / 2))

    lna = abs(spectrum.tone(time, plot["v(xdut.lna_out)"], f_rf, last, WINDOW))
    gates = abs(spectrum.tone(time, _difference(plot, "v(xdut.gp)", "v(xdut.gn)"), f_rf, last, WINDOW))
    mixer = abs(spectrum.tone(time, _difference(plot, "v(xdut.mixp)", "v(xdut.mixn)"), f_if, last, WINDOW))
    stages = {
        "lna": spectrum.db(lna / (emf / 2)),
        "s2d": spectrum.db(gates / lna),
        "mixer": spectrum.db(mixer / gates),
        "buffer": spectrum.db(amplitude / mixer),
    }

    end = last + WINDOW
    period = 1.0 / f_lo
    mixer_cm = (plot["v(xdut.mixp)"] + plot["v(xdut.mixn)"]) / 2
    if_cm = (plot["v(ifp)"] + plot["v(ifn)"]) / 2
    extra = {
        "window_change_db": change,
        "mix_cm_ripple_mv": 1e3 * _smoothed_ripple(time, mixer_cm, SETTLE, end, period),
        "if_cm_ripple_mv": 1e3 * _smoothed_ripple(time, if_cm, SETTLE, end, period),
        "lo_peak_p_v": abs(spectrum.tone(time, plot["v(lop)"], f_lo, last, WINDOW)),
        "lo_peak_n_v": abs(spectrum.tone(time, plot["v(lon)"], f_lo, last, WINDOW)),
    }
    grid, centre = spectrum.resample(time, plot["i(vtap)"], last, end, 8192)
    extra["quad_ma"] = 1e3 * float(np.mean(centre))
    grid, supply = spectrum.resample(time, plot["i(vsupply)"], last, end, 8192)
    return gain, stages, extra, -float(np.mean(supply))


def main():
    folder = run_folder()
    values = parameters(os.path.join(folder, "conv.par"))
    f_rf, f_lo, emf, vdd = need(values, "frf", "flo", "vrf_emf", "vdd")
    f_if = f_rf - f_lo

    high, stages, extra, supply = range_figures(os.path.join(folder, "conv_hi.raw"),
                                                f_rf, f_if, f_lo, emf)
    figure("cg_hi_db", high)
    figure("power_mw", 1e3 * supply * vdd)
    for name, value in stages.items():
        figure(f"{name}_gain_db", value)
    for name, value in extra.items():
        figure(name, value)

    low_path = os.path.join(folder, "conv_lo.raw")
    if values.get("low_range", 1.0) > 0.5:
        low, *_ = range_figures(low_path, f_rf, f_if, f_lo, emf)
        figure("cg_lo_db", low)
        figure("gain_step_db", high - low)


if __name__ == "__main__":
    main_guard(main)
