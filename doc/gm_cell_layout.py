# -----------------------------------------------------------------------------
# gm_cell_layout.py
# Picture of the drawn gm_cell for the documents
# -----------------------------------------------------------------------------
"""Reads build/gds/gm_cell.gds (`make layout`) and writes doc/gm_cell_layout.png,
turned a quarter turn so that the tall cell lies along the page."""

from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "gm_cell.gds"
OUT = ROOT / "doc" / "gm_cell_layout.png"

# ---- layers drawn, bottom up -------------------------------------------------
LAYERS = [
    ((64, 20), "nwell", "#d8d0a0", 0.6),
    ((65, 20), "diff",  "#3a9a3a", 0.8),
    ((65, 44), "tap",   "#1f5f1f", 0.8),
    ((66, 20), "poly",  "#c03030", 0.7),
    ((68, 20), "met1",  "#3050d0", 0.35),
    ((69, 20), "met2",  "#d040d0", 0.35),
    ((70, 20), "met3",  "#20b0b0", 0.5),
]

# ---- blocks, bottom to top, as layout/gm_cell.py places them -----------------
BLOCKS = ["mode switches, tails,\nCMFB pairs", "degeneration", "input pair", "loads,\nload switches"]


def main():
    if not GDS.is_file():
        raise SystemExit(f"{GDS} is missing: run make layout")
    cell = gdstk.read_gds(str(GDS)).cells[0]
    (x0, y0), (x1, y1) = cell.bounding_box()

    plot, axes = plt.subplots(figsize=(8.0, 3.6), dpi=100)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [[(y, x1 - x) for x, y in polygon.points]
                  for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))

    # Each block's guard ring has its bottom and top sides from x = 0 to the
    # full width, where the tap strips under the straps start inside the ring.
    width = max(polygon.bounding_box()[1][0] for polygon in cell.polygons if polygon.layer == 65)
    sides = sorted({round(polygon.bounding_box()[0][1], 3) for polygon in cell.polygons
                    if (polygon.layer, polygon.datatype) == (65, 44)
                    and abs(polygon.bounding_box()[0][0]) < 1e-6 and abs(polygon.bounding_box()[1][0] - width) < 1e-6})
    bottoms = sides[0::2]
    if len(bottoms) != len(BLOCKS):
        raise SystemExit(f"found {len(bottoms)} guard rings, expected {len(BLOCKS)}")
    for bottom, name in zip(bottoms, BLOCKS):
        axes.text(bottom + 0.5, x1 - x0 + 1.0, name, fontsize=7, va="bottom")

    axes.set(xlim=(y0 - 1, y1 + 1), ylim=(-1, x1 - x0 + 6), aspect="equal", xlabel="um along the cell", yticks=[])
    axes.set_title(f"gm_cell as drawn by its gdstk script, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.22), ncol=len(LAYERS), fontsize=7, frameon=False)
    plot.tight_layout()
    plot.savefig(OUT, bbox_inches="tight")
    plt.close(plot)


if __name__ == "__main__":
    main()
