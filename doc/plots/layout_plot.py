import sys

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn layers, bottom first: (layer, datatype), name, colour, opacity
STYLE = [
    ((64, 20), "nwell", "#c8c8c8", 0.35),
    ((65, 44), "tap", "#8c6d31", 0.8),
    ((65, 20), "diff", "#2ca02c", 0.7),
    ((66, 20), "poly", "#d62728", 0.7),
    ((67, 20), "li", "#9467bd", 0.35),
    ((68, 20), "met1", "#1f77b4", 0.35),
    ((69, 20), "met2", "#e377c2", 0.35),
    ((70, 20), "met3", "#17becf", 0.45),
]


def main(gds, png):
    top = gdstk.read_gds(gds).top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(5, 6), dpi=110)
    for key, name, colour, alpha in STYLE:
        points = [p.points for p in polygons if (p.layer, p.datatype) == key]
        axes.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in top.get_labels():
        if label.texttype == 5:
            axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center",
                          bbox=dict(boxstyle="round,pad=0.1", fc="white", ec="none", alpha=0.8))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(top.name)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
