# ==============================================================================
# plot_gain_freq.py   conversion gain against RF frequency
# ==============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet_tables as tables  # noqa: E402

COLOURS = {"tt": "#1f77b4", "slow_hot": "#d62728", "slow_cold": "#2ca02c", "fast_cold": "#9467bd"}
RANGES = (("cg_hi_db", "high", "-"), ("cg_lo_db", "low", "--"))


def gain_curves(folder, corners):
    """Per corner and range, the (frf, gain) points of a conv sweep, frf ascending."""
    runs = tables.read_bench("conv", folder, "conv", corners)
    curves = {}
    for run in runs:
        if run.sample is not None:
            continue
        if run.frf is None:
            raise tables.DatasheetError(f"{run.folder} has no frf in its name")
        for figure, _, _ in RANGES:
            if figure not in run.figures:
                raise tables.DatasheetError(f"{run.folder} prints no {figure}")
            curves.setdefault((run.corner, figure), []).append((run.frf, run.figures[figure]))
    for corner in corners:
        for figure, _, _ in RANGES:
            points = curves.get((corner, figure), [])
            if len(points) < 2:
                raise tables.DatasheetError(f"{folder}: {len(points)} conv runs at {corner}, "
                                            "a curve needs two or more")
    frequencies = {corner: sorted(frf for frf, _ in curves[(corner, RANGES[0][0])]) for corner in corners}
    first = frequencies[corners[0]]
    for corner, points in frequencies.items():
        if points != first:
            raise tables.DatasheetError(f"{folder}: {corner} is swept at other frequencies than {corners[0]}")
    views = sorted({run.view for run in runs})
    return {key: sorted(points) for key, points in curves.items()}, views


def legend_handles(corners, extra):
    """One entry a corner by colour and one a range by line style."""
    handles = [Line2D([], [], color=COLOURS.get(corner), label=corner) for corner in corners]
    handles += [Line2D([], [], color="grey", linestyle=style, label=f"{label} range")
                for _, label, style in RANGES]
    return handles + extra


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_gain_freq.py CONV_SPEC_FOLDER OUT.png")
    folder, output = sys.argv[1], sys.argv[2]
    config = tables.load_config(os.path.join(tables.ROOT, tables.CONFIG))
    corners = [corner["name"] for corner in config["corner"]]
    curves, views = gain_curves(folder, corners)

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner in corners:
        for name, _, style in RANGES:
            points = curves[(corner, name)]
            axes.plot([frf / 1e9 for frf, _ in points], [gain for _, gain in points], style,
                      marker="o", markersize=3, color=COLOURS.get(corner))
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("conversion gain (dB)")
    core = "extracted core, schematic elsewhere" if views == ["extracted"] else " and ".join(views)
    axes.set_title(f"Conversion gain, -40 dBm RF ({core})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(handles=legend_handles(corners, []), fontsize=8, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    figure.savefig(output, bbox_inches="tight")
    print(f"wrote {output}")


if __name__ == "__main__":
    try:
        main()
    except tables.DatasheetError as error:
        print(f"plot_gain_freq: {error}", file=sys.stderr)
        sys.exit(1)
