# ----------------------------------------------------------------------
# plot_layout.py  small PNG of a drawn cell
# ----------------------------------------------------------------------
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402
from matplotlib.collections import PolyCollection    # noqa: E402

# layer: (name, colour, alpha)
SHOWN = {
    (1, 0):   ("Activ",   "#2e8b57", 0.6),
    (5, 0):   ("GatPoly", "#d62728", 0.7),
    (128, 0): ("PolyRes", "#9467bd", 0.6),
    (8, 0):   ("Metal1",  "#1f77b4", 0.35),
    (10, 0):  ("Metal2",  "#ff7f0e", 0.45),
    (30, 0):  ("Metal3",  "#17becf", 0.45),
    (50, 0):  ("Metal4",  "#8c564b", 0.45),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = library.top_level()[0]
    layers = {key: [] for key in SHOWN}
    for polygon in top.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key in layers:
            layers[key].append(polygon.points)

    (x0, y0), (x1, y1) = top.bounding_box()
    width = 10.0
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 1.2), dpi=110)
    for key, (name, colour, alpha) in SHOWN.items():
        if layers[key]:
            axes.add_collection(PolyCollection(layers[key], facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    for label in top.labels:
        if label.texttype == 25:
            axes.text(label.origin[0], label.origin[1], label.text, fontsize=5, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.25), ncol=len(SHOWN), fontsize=7, frameon=False)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
