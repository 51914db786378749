"""Render the top cell of a GDS to a small PNG, with the main layers and the port labels."""
import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# drawn bottom to top, in the kit's KLayout colours
LAYERS = [
    ("NWell", (31, 0), "#268c6b"),
    ("Activ", (1, 0), "#00ff00"),
    ("GatPoly", (5, 0), "#bf4026"),
    ("PolyRes", (128, 0), "#ff6040"),
    ("Metal1", (8, 0), "#39bfff"),
    ("Metal2", (10, 0), "#ccccd9"),
    ("Metal3", (30, 0), "#d80000"),
    ("Metal4", (50, 0), "#93e837"),
    ("Metal5", (67, 0), "#dcd146"),
    ("MIM", (36, 0), "#268c6b"),
    ("TopMetal1", (126, 0), "#ffe6bf"),
    ("TopMetal2", (134, 0), "#ff8000"),
]
PIN_TEXT = 25


def plot(gds, png, cell_name=None):
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if cell_name:
        tops = [cell for cell in tops if cell.name == cell_name]
    if len(tops) != 1:
        raise SystemExit(f"{gds}: name one of the top cells {[cell.name for cell in library.top_level()]}")
    top = tops[0]

    (x0, y0), (x1, y1) = top.bounding_box()
    width = 6.0
    height = max(2.5, min(8.0, width * (y1 - y0) / (x1 - x0)))
    figure, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.set_facecolor("#1a1a1a")

    shown = []
    for name, (layer, datatype), colour in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons],
                                           facecolors=colour, edgecolors=colour,
                                           alpha=0.45, linewidths=0.6))
        shown.append(Patch(facecolor=colour, alpha=0.6, label=name))

    # Only the top cell's own labels are ports, so the devices' texts stay out.
    for label in top.labels:
        if label.texttype == PIN_TEXT:
            axes.annotate(label.text, label.origin, color="white", fontsize=8,
                          ha="center", va="center", weight="bold",
                          bbox=dict(boxstyle="round,pad=0.15", fc="black", ec="none", alpha=0.6))

    margin = 0.03 * max(x1 - x0, y1 - y0)
    axes.set_xlim(x0 - margin, x1 + margin)
    axes.set_ylim(y0 - margin, y1 + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=10)
    axes.legend(handles=shown, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.savefig(png, bbox_inches="tight")
    plt.close(figure)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell, when the GDS holds more than one")
    arguments = parser.parse_args()
    Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    plot(arguments.gds, arguments.png, arguments.cell)
