#!/usr/bin/env python3
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# layer, datatype, colour, opacity, name; drawn bottom up
DRAWN = [
    ((64, 20), "#d8d0a0", 0.5, "n-well"),
    ((65, 20), "#2e9e3e", 0.8, "diffusion"),
    ((65, 44), "#7fbf3f", 0.8, "tap"),
    ((66, 20), "#d62728", 0.8, "poly"),
    ((86, 20), "#e377c2", 0.4, "high-resistance poly"),
    ((68, 20), "#1f5fbf", 0.35, "metal 1"),
    ((69, 20), "#9467bd", 0.45, "metal 2"),
    ((70, 20), "#17becf", 0.35, "metal 3"),
    ((71, 20), "#ff7f0e", 0.35, "metal 4"),
    ((89, 44), "#8c564b", 0.6, "mim capacitor"),
]


def main(gds, png, cell_name="nepdac_array"):
    library = gdstk.read_gds(gds)
    cell = next(c for c in library.cells if c.name == cell_name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = x1 - x0, y1 - y0
    figure, axes = plt.subplots(figsize=(7.5, 5.5 * height / width + 0.8), dpi=150)
    legend = []
    for (layer, datatype), colour, alpha, name in DRAWN:
        shapes = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
            legend.append(Patch(facecolor=colour, alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name}: {width:.1f} x {height:.1f} um")
    axes.legend(handles=legend, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
