# ==============================================================================
# plot_iip2_hist.py   model IIP2 draws at the worst corner
# ==============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet_tables as tables  # noqa: E402

# the specification's IIP2 floor for one draw
FLOOR_DBM = 25.0


def draw_groups(folder, corners):
    """Per corner and band edge, each draw's iip2_ok and its iip2_dbm (None where not printed)."""
    runs = tables.read_bench("iip2", folder, "iip2", corners)
    groups = {}
    for run in runs:
        if run.sample is None:
            continue
        if run.frf is None:
            raise tables.DatasheetError(f"{run.folder} has no frf in its name")
        if "iip2_ok" not in run.figures:
            raise tables.DatasheetError(f"{run.folder} prints no iip2_ok")
        groups.setdefault((run.corner, run.frf), []).append(
            (run.figures["iip2_ok"], run.figures.get("iip2_dbm")))
    if not groups:
        raise tables.DatasheetError(f"{folder} holds no iip2 mismatch draws")
    return groups


def summary(draws):
    """Yield, 5th percentile of the printed IIP2 and the count without a figure."""
    flags = [flag for flag, _ in draws]
    levels = [level for _, level in draws if level is not None]
    if not levels:
        raise tables.DatasheetError("no draw of the group prints iip2_dbm")
    return float(np.mean(flags)), float(np.percentile(levels, 5)), len(draws) - len(levels)


def worst_point(groups):
    """The corner and band edge with the lowest yield, ties broken by the lowest 5th percentile."""
    return min(groups, key=lambda key: summary(groups[key])[:2])


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_iip2_hist.py IIP2_SPEC_FOLDER OUT.png")
    folder, output = sys.argv[1], sys.argv[2]
    config = tables.load_config(os.path.join(tables.ROOT, tables.CONFIG))
    corners = [corner["name"] for corner in config["corner"]]
    groups = draw_groups(folder, corners)
    corner, frf = worst_point(groups)
    draws = groups[(corner, frf)]
    share, fifth, unprinted = summary(draws)
    levels = np.array([level for _, level in draws if level is not None])

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.hist(levels, bins=20, color="#1f77b4", edgecolor="white")
    axes.axvline(FLOOR_DBM, color="black", linewidth=1.2, label=f"limit +{FLOOR_DBM:g} dBm")
    axes.axvline(fifth, color="#d62728", linestyle="--", linewidth=1.0,
                 label=f"5th percentile {fifth:+.1f} dBm")
    axes.set_xlabel("IIP2 at IFP/IFN (dBm)")
    axes.set_ylabel("draws")
    note = f", {unprinted} without a figure" if unprinted else ""
    axes.set_title(f"Model IIP2, high range, {corner}, {frf / 1e9:.1f} GHz (lowest yield): "
                   f"{len(draws)} draws, yield {share:.2f}{note}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}: {corner}, {frf / 1e9:.1f} GHz")


if __name__ == "__main__":
    try:
        main()
    except tables.DatasheetError as error:
        print(f"plot_iip2_hist: {error}", file=sys.stderr)
        sys.exit(1)
