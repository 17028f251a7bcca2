import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn bottom up, without implants and cuts
LAYERS = [
    ((64, 20), "nwell", "#d8d0b0", 0.5),
    ((125, 44), "lvtn", "#f0c0f0", 0.35),
    ((65, 20), "diff", "#3a9a3a", 0.7),
    ((65, 44), "tap", "#2a6a8a", 0.7),
    ((66, 20), "poly", "#c83030", 0.6),
    ((67, 20), "li1", "#8050c0", 0.35),
    ((68, 20), "met1", "#3060d0", 0.35),
    ((69, 20), "met2", "#d09020", 0.4),
    ((70, 20), "met3", "#20a0a0", 0.5),
]


def main(source, target):
    cell = gdstk.read_gds(source).top_level()[0]
    figure, axes = plt.subplots(figsize=(7, 8))
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    for text in cell.labels:
        if (text.layer, text.texttype) == (68, 5):
            axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
