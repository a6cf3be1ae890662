import json
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Rectangle

# LAYERS SHOWN
STYLE = [
    ((31, 0), "NWell", "#d9d0a0", 0.5),
    ((1, 0), "Activ", "#3cb043", 0.6),
    ((14, 0), "pSD", "#e0a060", 0.15),
    ((5, 0), "GatPoly", "#d02020", 0.7),
    ((8, 0), "Metal1", "#2050d0", 0.35),
    ((10, 0), "Metal2", "#b040c0", 0.35),
    ((30, 0), "Metal3", "#20a0a0", 0.35),
    ((50, 0), "Metal4", "#808000", 0.35),
    ((36, 0), "MIM", "#606060", 0.25),
]


def plot(gds, png, window=None, width=9.0):
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    if window:
        x0, y0, x1, y1 = window
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.6))
    for layer, name, colour, alpha in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    # block outlines where the drawing wrote them, else the port labels
    outlines = Path(gds).with_suffix(".blocks.json")
    if outlines.is_file():
        for name, (bx0, by0, bx1, by1) in json.loads(outlines.read_text()).items():
            axes.add_patch(Rectangle((bx0, by0), bx1 - bx0, by1 - by0, fill=False, edgecolor="black",
                                     linewidth=0.8, linestyle="--"))
            axes.text((bx0 + bx1) / 2, by1 + 0.4, name, fontsize=7, ha="center", va="bottom")
    else:
        for label in top.labels:
            if window is None or (x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1):
                axes.text(*label.origin, label.text, fontsize=6, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1 + 2.5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=150)


if __name__ == "__main__":
    window = tuple(float(v) for v in sys.argv[3:7]) if len(sys.argv) >= 7 else None
    plot(Path(sys.argv[1]), Path(sys.argv[2]), window)
