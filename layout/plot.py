"""Plot a drawn block's main layers to a small PNG; the top cell is named after the GDS file."""
import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn in this order, lowest first
LAYERS = [
    ((1, 0), "Activ", "#2e8b57"),
    ((5, 0), "GatPoly", "#cc3333"),
    ((8, 0), "Metal1", "#3366cc"),
    ((10, 0), "Metal2", "#cc9933"),
    ((30, 0), "Metal3", "#33aa99"),
    ((67, 0), "Metal5", "#996633"),
    ((36, 0), "MIM", "#999999"),
    ((126, 0), "TopMetal1", "#cc6699"),
    ((134, 0), "TopMetal2", "#ddaa00"),
]


def main(gds, png):
    library = gdstk.read_gds(gds)
    name = os.path.splitext(os.path.basename(gds))[0]
    top = next(cell for cell in library.top_level() if cell.name == name)
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(6.4, 1.7 + 5.0 * (y1 - y0) / (x1 - x0)), dpi=110)
    for (layer, datatype), name, colour in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=0.45, label=name))
    for label in top.labels:
        if label.texttype == 2:
            axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center")
    if not axes.collections:
        raise SystemExit(f"none of the plotted layers is in {gds}")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.25), ncol=5, fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
