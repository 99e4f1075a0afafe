#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py   PNG view of the drawn mixer core
# ==============================================================================

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, Polygon  # noqa: E402

#         layer     colour      alpha  name
STYLE = {(31, 0): ("#c8a2c8", 0.35, "NWell"),
         (14, 0): ("#f4d03f", 0.25, "pSD"),
         (1, 0):  ("#27ae60", 0.60, "Activ"),
         (5, 0):  ("#c0392b", 0.75, "GatPoly"),
         (6, 0):  ("#000000", 0.90, "Cont"),
         (8, 0):  ("#2e86c1", 0.40, "Metal1"),
         (10, 0): ("#e67e22", 0.45, "Metal2"),
         (19, 0): ("#5d6d7e", 0.90, "Via1"),
         (30, 0): ("#8e44ad", 0.45, "Metal3"),
         (29, 0): ("#17202a", 0.90, "Via2")}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py IN.gds OUT.png")
    library = gdstk.read_gds(sys.argv[1])
    (cell,) = [cell for cell in library.top_level() if cell.name == "mixer"]

    figure, axes = plt.subplots(figsize=(4.2, 7.6), dpi=110)
    for key, (colour, alpha, _) in STYLE.items():
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == key:
                axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour,
                                       edgecolor="none", alpha=alpha))
    # LO and IF pins sit on narrow Metal3 verticals, so their names stand upright
    for label in cell.labels:
        axes.text(*label.origin, label.text.upper(), fontsize=5.5, ha="center", va="center",
                  fontweight="bold", rotation=90 if label.layer == 30 else 0)

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=7)
    axes.set_ylabel("y (um)", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.set_title(f"mixer core, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=8)
    handles = [Patch(facecolor=colour, alpha=alpha, label=name) for colour, alpha, name in STYLE.values()]
    axes.legend(handles=handles, fontsize=5, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.savefig(sys.argv[2], bbox_inches="tight")


if __name__ == "__main__":
    main()
