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
    ((44, 0), "ThickGateOx", "#e070e0", 0.2),
    ((1, 0), "Activ", "#3cb043", 0.6),
    ((14, 0), "pSD", "#e0a060", 0.15),
    ((5, 0), "GatPoly", "#d02020", 0.7),
    ((8, 0), "Metal1", "#2050d0", 0.35),
    ((10, 0), "Metal2", "#b040c0", 0.35),
    ((30, 0), "Metal3", "#20a0a0", 0.35),
    ((50, 0), "Metal4", "#808000", 0.35),
    ((67, 0), "Metal5", "#c08000", 0.3),
    ((126, 0), "TopMetal1", "#a0a0a0", 0.2),
    ((36, 0), "MIM", "#606060", 0.25),
]


def draw_layers(axes, polygons, legend):
    for layer, name, colour, alpha in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name if legend else None))


def plot(gds, png):
    top = gdstk.read_gds(str(gds)).top_level()[0]
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    blocks = json.loads(Path(gds).with_suffix(".blocks.json").read_text())
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(10, 4.6), height_ratios=(1.0, 1.5))

    # whole core, block outlines with staggered names
    draw_layers(whole, polygons, legend=True)
    for n, (name, (bx0, by0, bx1, by1)) in enumerate(sorted(blocks.items(), key=lambda b: b[1][0])):
        whole.add_patch(Rectangle((bx0, by0), bx1 - bx0, by1 - by0, fill=False, edgecolor="black",
                                  linewidth=0.8, linestyle="--"))
        whole.text((bx0 + bx1) / 2, y1 + 1.0 + 3.2 * (n % 3), name, fontsize=7, ha="center", va="bottom")
    whole.set_xlim(x0 - 1, x1 + 1)
    whole.set_ylim(y0 - 1, y1 + 11.0)
    whole.set_aspect("equal")
    whole.set_title(f"sense core, {x1 - x0:.1f} um by {y1 - y0:.1f} um", fontsize=9)
    whole.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)

    # clamp pair and mirror well, where matching is drawn
    left = blocks["clamp pair"][0] - 1.0
    right = blocks["mirror well"][2] + 1.0
    draw_layers(zoom, polygons, legend=False)
    zoom.set_xlim(left, right)
    zoom.set_ylim(y0 - 0.5, blocks["x load"][3] + 0.5)
    zoom.set_aspect("equal")
    zoom.set_title("clamp pair (ABBA ABBA islands) and mirror well (ABBA finger pairs)", fontsize=9)
    zoom.set_xlabel("um")
    figure.tight_layout()
    figure.savefig(png, dpi=130)


def plot_cells(gds_files, png):
    # COLUMN CELLS
    # The long cells lie along x and the bit column along y, so each gets a panel of its own shape.
    cells = [gdstk.read_gds(str(gds)).top_level()[0] for gds in gds_files]
    tall = [cell for cell in cells if cell.name == "bit_column"]
    wide = [cell for cell in cells if cell.name != "bit_column"]
    figure = plt.figure(figsize=(10, 6.2))
    grid = figure.add_gridspec(len(wide), 2, width_ratios=(6.0, 1.0))
    for row, cell in enumerate(wide):
        draw_panel(figure.add_subplot(grid[row, 0]), cell, legend=row == 0)
    for cell in tall:
        draw_panel(figure.add_subplot(grid[:, 1]), cell, legend=False)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.legend(loc="lower center", ncol=len(STYLE), fontsize=7, frameon=False)
    figure.savefig(png, dpi=110)


def draw_panel(axes, cell, legend):
    (x0, y0), (x1, y1) = cell.bounding_box()
    draw_layers(axes, cell.get_polygons(), legend)
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} um by {y1 - y0:.1f} um", fontsize=8)
    axes.tick_params(labelsize=6)


if __name__ == "__main__":
    if len(sys.argv) > 3:
        plot_cells([Path(name) for name in sys.argv[1:-1]], Path(sys.argv[-1]))
    else:
        plot(Path(sys.argv[1]), Path(sys.argv[2]))
