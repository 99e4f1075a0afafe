# ==============================================================================
# loop.py   phase margin from Tian loop-gain records
# ==============================================================================

import os

import numpy as np

from meas import rawfile
from meas.runfiles import figure, main_guard, parameters, run_folder

STATES = ("off", "phase_p", "phase_n")
IF_FREQUENCY = 20e6
NEGATIVE_FEEDBACK_DEG = 90.0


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
    if abs(phase[0]) > NEGATIVE_FEEDBACK_DEG:
        raise LoopError(f"loop phase is {phase[0]:.1f} degrees at {freq[0]:g} Hz, "
                        "so the loop feeds back positively")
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


def at_frequency(freq, gain_db, phase_deg, target):
    """Complex loop gain at target, interpolated on a log frequency axis."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= target <= freq[-1]:
        raise LoopError(f"{target:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    phase = np.unwrap(np.radians(np.asarray(phase_deg, dtype=float)))
    position = np.log10(target)
    gain = np.interp(position, np.log10(freq), np.asarray(gain_db, dtype=float))
    angle = np.interp(position, np.log10(freq), phase)
    return 10 ** (gain / 20) * np.exp(1j * angle)


def main():
    folder = run_folder()
    results = {}
    suppression = {}
    for state in STATES:
        plot = rawfile.read_one(os.path.join(folder, f"cmfb_{state}.raw"))
        margin, unity = phase_margin(np.real(plot.scale), np.real(plot["loop_db"]),
                                     np.real(plot["loop_deg"]))
        results[state] = margin
        figure(f"pm_{state}_deg", margin, 2)
        figure(f"unity_{state}_mhz", unity / 1e6, 2)
        figure(f"dc_gain_{state}_db", float(np.real(plot["loop_db"])[0]), 2)
        loop_if = at_frequency(np.real(plot.scale), np.real(plot["loop_db"]),
                               np.real(plot["loop_deg"]), IF_FREQUENCY)
        suppression[state] = 20 * np.log10(abs(1 + loop_if))
        figure(f"loop_20m_{state}_db", 20 * np.log10(abs(loop_if)), 2)
        figure(f"cm_suppression_{state}_db", suppression[state], 2)
    figure("pm_deg", min(results.values()), 2)
    figure("cm_suppression_db", min(suppression.values()), 2)
    values = parameters(os.path.join(folder, "cmfb_loop.par"))
    for name, value in values.items():
        if name.endswith("_a"):
            figure(name[:-2] + "_ma", 1e3 * value, 4)
        else:
            figure(name, value, 4)


if __name__ == "__main__":
    main_guard(main)
