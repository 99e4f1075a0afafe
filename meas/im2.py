# ==============================================================================
# im2.py   differential IM2 of the buffer from a two-tone record
# ==============================================================================

import os

import numpy as np

from meas import rawfile, spectrum, twotone
from meas.runfiles import figure, main_guard, need, parameters, run_folder

WINDOW = 200e-9
GRID = 5e6
HIGHEST = 500e6
RF_TONE_DBM = -30.0


def im2_dbc(time, output, stop):
    """IM2 at 20 MHz against the mean of the 15 and 35 MHz tones.

    Every 5 MHz line up to 500 MHz is fitted with a linear drift term,
    because the tones' harmonics and the AC-coupled bias drift would leak into
    the 20 MHz line of a plain window. Higher drift orders are nearly spanned
    by a full harmonic grid and make the fit ill-conditioned.
    """
    freqs = list(GRID * np.arange(1, int(HIGHEST / GRID) + 1))
    lines = spectrum.fit_tones(time, output, freqs, stop - WINDOW, stop, drift_order=1)
    fundamental = (abs(lines[15e6]) + abs(lines[35e6])) / 2
    return spectrum.db(lines[20e6] / fundamental), fundamental


def main():
    folder = run_folder()
    values = parameters(os.path.join(folder, "buffer_im2.par"))
    (stop,) = need(values, "tstop")
    plot = rawfile.read_one(os.path.join(folder, "buffer_im2.raw"))
    ratio, fundamental = im2_dbc(plot.scale, plot["v(ifp)"] - plot["v(ifn)"], stop)
    figure("im2_dbc", ratio, 2)
    figure("fundamental_mv", 1e3 * fundamental, 3)
    figure("iip2_rfin_dbm", twotone.iip2(RF_TONE_DBM, [(15e6, 0.0), (35e6, 0.0)], ratio), 2)


if __name__ == "__main__":
    main_guard(main)
