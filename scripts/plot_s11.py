# ==============================================================================
# plot_s11.py   input reflection over the band, both ranges
# ==============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import datasheet_tables as tables  # noqa: E402
from meas import rawfile  # noqa: E402
from plot_gain_freq import COLOURS, legend_handles  # noqa: E402

RANGES = (("s11_high.raw", "high", "-"), ("s11_low.raw", "low", "--"))


def s11_curves(folder, corners):
    """Per corner and range, frequency (Hz) and S11 (dB) from the s11 bench's written sweeps."""
    runs = tables.read_bench("s11", folder, "s11", corners)
    curves = {}
    for run in runs:
        if run.sample is not None:
            continue
        for record, _, _ in RANGES:
            try:
                plot = rawfile.read_one(os.path.join(run.folder, record))
                freq = np.real(np.asarray(plot.scale))
                level = np.real(np.asarray(plot["s11_curve"]))
            except rawfile.RawFileError as error:
                raise tables.DatasheetError(str(error)) from error
            if freq.size < 2 or not np.all(np.isfinite(level)):
                raise tables.DatasheetError(f"{run.folder}/{record} holds no usable sweep")
            curves[(run.corner, record)] = (freq, level)
    for corner in corners:
        for record, _, _ in RANGES:
            if (corner, record) not in curves:
                raise tables.DatasheetError(f"{folder}: no s11 sweep {record} at {corner}")
    return curves, sorted({run.view for run in runs})


def s11_limit(config):
    rows = [row for row in config["spec"] if row.get("figure") == "s11.s11_db" and "max" in row]
    if len(rows) != 1:
        raise tables.DatasheetError(f"expected one s11 row with a max, found {len(rows)}")
    return float(rows[0]["max"])


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_s11.py S11_SPEC_FOLDER OUT.png")
    folder, output = sys.argv[1], sys.argv[2]
    config = tables.load_config(os.path.join(tables.ROOT, tables.CONFIG))
    corners = [corner["name"] for corner in config["corner"]]
    curves, views = s11_curves(folder, corners)
    limit = s11_limit(config)

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner in corners:
        for record, _, style in RANGES:
            freq, level = curves[(corner, record)]
            axes.plot(freq / 1e9, level, style, color=COLOURS.get(corner))
    limit_line = axes.axhline(limit, color="black", linewidth=1.2, label=f"limit {limit:g} dB")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    core = "extracted core, schematic elsewhere" if views == ["extracted"] else " and ".join(views)
    axes.set_title(f"Input reflection, LO off ({core})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(handles=legend_handles(corners, [limit_line]), fontsize=8, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    figure.savefig(output, bbox_inches="tight")
    print(f"wrote {output}")


if __name__ == "__main__":
    try:
        main()
    except tables.DatasheetError as error:
        print(f"plot_s11: {error}", file=sys.stderr)
        sys.exit(1)
