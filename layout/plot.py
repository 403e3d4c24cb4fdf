# ----------------------------------------------------------------------------
# plot.py    picture of the gyro_core layout from its GDS
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT   = Path(__file__).resolve().parents[1]
GDS    = ROOT / "build" / "gds" / "gyro_core.gds"
OUTPUT = ROOT / "doc" / "plots" / "gyro_core_layout.png"

# layer: (name, colour, opacity), drawn bottom to top
LAYERS = {
    (1, 0):   ("Activ",     "#2e8b57", 0.5),
    (8, 0):   ("Metal1",    "#1f77b4", 0.5),
    (10, 0):  ("Metal2",    "#d62728", 0.6),
    (30, 0):  ("Metal3",    "#2ca02c", 0.6),
    (50, 0):  ("Metal4",    "#9467bd", 0.6),
    (67, 0):  ("Metal5",    "#8c564b", 0.3),
    (36, 0):  ("MIM",       "#e377c2", 0.4),
    (126, 0): ("TopMetal1", "#bcbd22", 0.3),
    (134, 0): ("TopMetal2", "#ff7f0e", 0.4),
}


def main(gds=GDS, output=OUTPUT):
    gds = Path(gds)
    if not gds.exists():
        sys.exit(f"{gds}: no such file, run 'make layout' first")
    library = gdstk.read_gds(str(gds))
    tops = [cell for cell in library.top_level() if cell.name == "gyro_core"]
    if not tops:
        sys.exit(f"{gds}: no top cell gyro_core")
    polygons = tops[0].get_polygons()

    figure, axes = plt.subplots(figsize=(12, 5), dpi=150)
    for key, (name, colour, alpha) in LAYERS.items():
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour,
                                               edgecolors="none", alpha=alpha,
                                               label=name))
    for label in tops[0].labels:
        axes.annotate(label.text, label.origin, fontsize=5, rotation=90,
                      ha="center", va="bottom")

    (x0, y0), (x1, y1) = tops[0].bounding_box()
    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 5, y1 + 15)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("gyro_core layout")
    axes.legend(loc="upper left", fontsize=6, ncol=9, framealpha=0.9)
    figure.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
