# ==============================================================================
# lo_leak.py   LO-to-RF isolation from the lo_leak record
# ==============================================================================

import os

import numpy as np

from meas import rawfile, spectrum
from meas.runfiles import figure, main_guard, need, parameters, run_folder

WINDOW = 50e-9


def isolation_db(time, rf_node, f_lo, lo_emf, source=50.0):
    """LO available power over the LO power delivered into the RF source."""
    stop = time[-1]
    leak = abs(spectrum.tone(time, rf_node, f_lo, stop - WINDOW, WINDOW))
    earlier = abs(spectrum.tone(time, rf_node, f_lo, stop - 2 * WINDOW, WINDOW))
    available = lo_emf ** 2 / (8 * source)
    delivered = leak ** 2 / (2 * source)
    if delivered <= 0:
        raise spectrum.SpectrumError("no LO tone at the RF port")
    return 10 * np.log10(available / delivered), spectrum.db(leak / earlier)


def main():
    folder = run_folder()
    values = parameters(os.path.join(folder, "lo_leak.par"))
    f_lo, lo_emf = need(values, "flo", "vlo_emf")
    plot = rawfile.read_one(os.path.join(folder, "lo_leak.raw"))
    iso, change = isolation_db(plot.scale, plot["v(rfin)"], f_lo, lo_emf)
    figure("iso_db", iso)
    figure("leak_window_change_db", change)


if __name__ == "__main__":
    main_guard(main)
