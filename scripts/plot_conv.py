# ==============================================================================
# plot_conv.py   IF output spectrum of the conversion bench
# ==============================================================================

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas import rawfile, spectrum  # noqa: E402
from meas.runfiles import need, parameters  # noqa: E402

START, STOP = 100e-9, 300e-9


def spectrum_dbv(path):
    plot = rawfile.read_one(path)
    points = 16384
    grid, samples = spectrum.resample(plot.scale, plot["v(ifp)"] - plot["v(ifn)"], START, STOP, points)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / points
    freq = np.fft.rfftfreq(points, (STOP - START) / points)
    return freq, 20 * np.log10(np.maximum(amplitude, 1e-12))


def main():
    folder, output = sys.argv[1], sys.argv[2]
    records = sorted(glob.glob(os.path.join(folder, "tt_frf_*", "conv_hi.raw")))
    if not records:
        raise SystemExit(f"no conv_hi.raw under {folder}")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for record in records:
        values = parameters(os.path.join(os.path.dirname(record), "conv.par"))
        (f_rf,) = need(values, "frf")
        freq, level = spectrum_dbv(record)
        keep = freq <= 400e6
        axes.plot(freq[keep] / 1e6, level[keep], label=f"RF {f_rf / 1e9:.1f} GHz")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("IFP - IFN (dBV peak)")
    axes.set_title("IF output, -40 dBm RF, high range, tt (schematic)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    os.makedirs(os.path.dirname(output), exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
