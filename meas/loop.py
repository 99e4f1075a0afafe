# ==============================================================================
# loop.py   phase margin from Tian loop-gain records
# ==============================================================================

import os

import numpy as np

from meas import rawfile
from meas.runfiles import figure, main_guard, parameters, run_folder

STATES = ("off", "phase_p", "phase_n")


class LoopError(Exception):
    pass


def phase_margin(freq, gain_db, phase_deg):
    """Worst margin over every downward 0 dB crossing, phase unwrapped from DC."""
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase = np.unwrap(np.radians(np.asarray(phase_deg, dtype=float)))
    phase = np.degrees(phase)
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if gain_db[0] < 0:
        raise LoopError(f"loop gain is {gain_db[0]:.1f} dB at {freq[0]:g} Hz, below unity")
    margins = []
    for index in range(len(freq) - 1):
        if gain_db[index] >= 0 > gain_db[index + 1]:
            share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
            log_f = np.log10(freq[index]) + share * (np.log10(freq[index + 1]) - np.log10(freq[index]))
            crossing = phase[index] + share * (phase[index + 1] - phase[index])
            margins.append((180.0 + crossing, 10 ** log_f))
    if not margins:
        raise LoopError("loop gain never falls through 0 dB in the swept range")
    return min(margins)


def main():
    folder = run_folder()
    results = {}
    for state in STATES:
        plot = rawfile.read_one(os.path.join(folder, f"cmfb_{state}.raw"))
        margin, unity = phase_margin(np.real(plot.scale), np.real(plot["loop_db"]),
                                     np.real(plot["loop_deg"]))
        results[state] = margin
        figure(f"pm_{state}_deg", margin, 2)
        figure(f"unity_{state}_mhz", unity / 1e6, 2)
        figure(f"dc_gain_{state}_db", float(np.real(plot["loop_db"])[0]), 2)
    figure("pm_deg", min(results.values()), 2)
    values = parameters(os.path.join(folder, "cmfb_loop.par"))
    for name, value in values.items():
        if name.endswith("_a"):
            figure(name[:-2] + "_ma", 1e3 * value, 4)
        else:
            figure(name, value, 4)


if __name__ == "__main__":
    main_guard(main)
