# -----------------------------------------------------------------------------
# layout_figures.py
# Pictures of the drawn blocks for the documents
# -----------------------------------------------------------------------------
"""Reads each block's GDS in build/gds (`make layout`) and writes
doc/BLOCK_layout.png. gm_cell is turned a quarter turn so that the tall cell
lies along the page."""

from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("gm_cell", "cap_v1", "cap_v2", "bias")

# ---- layers drawn, bottom up -------------------------------------------------
LAYERS = [
    ((64, 20), "nwell", "#d8d0a0", 0.6),
    ((65, 20), "diff",  "#3a9a3a", 0.8),
    ((65, 44), "tap",   "#1f5f1f", 0.8),
    ((66, 20), "poly",  "#c03030", 0.7),
    ((68, 20), "met1",  "#3050d0", 0.35),
    ((69, 20), "met2",  "#d040d0", 0.35),
    ((70, 20), "met3",  "#20b0b0", 0.5),
    ((89, 44), "capm",  "#e08020", 0.35),
    ((71, 20), "met4",  "#808080", 0.25),
]

# ---- gm_cell's blocks, bottom to top, as layout/gm_cell.py places them -------
GM_CELL_BLOCKS = ["mode switches, tails,\nCMFB pairs", "degeneration", "input pair", "loads,\nload switches"]


def read(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run make layout")
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"{path}: expected one top cell, found {len(tops)}")
    return tops[0].flatten()


def layers(axes, cell, turn):
    """Fills each drawn layer, turned a quarter turn when asked."""
    (x0, _), (x1, _) = cell.bounding_box()
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [[(y, x1 - x) if turn else (x, y) for x, y in polygon.points]
                  for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha,
                                               label=name))


def block(name):
    cell = read(name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = x1 - x0, y1 - y0
    scale = 8.0 / max(width, height)
    plot, axes = plt.subplots(figsize=(max(3.0, width * scale), max(3.0, height * scale)), dpi=100)
    layers(axes, cell, turn=False)
    axes.set(xlim=(x0 - 1, x1 + 1), ylim=(y0 - 1, y1 + 1), aspect="equal", xlabel="um", ylabel="um")
    axes.set_title(f"{name} as drawn by its gdstk script, {width:.1f} x {height:.1f} um", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=4, fontsize=7, frameon=False)
    save(plot, name)


def save(plot, name):
    plot.tight_layout()
    plot.savefig(ROOT / "doc" / f"{name}_layout.png", bbox_inches="tight")
    plt.close(plot)


def gm_cell():
    cell = read("gm_cell")
    (x0, y0), (x1, y1) = cell.bounding_box()

    plot, axes = plt.subplots(figsize=(8.0, 3.6), dpi=100)
    layers(axes, cell, turn=True)

    # Each block's guard ring has its bottom and top sides from x = 0 to the
    # full width, where the tap strips under the straps start inside the ring.
    width = max(polygon.bounding_box()[1][0] for polygon in cell.polygons if polygon.layer == 65)
    sides = sorted({round(polygon.bounding_box()[0][1], 3) for polygon in cell.polygons
                    if (polygon.layer, polygon.datatype) == (65, 44)
                    and abs(polygon.bounding_box()[0][0]) < 1e-6 and abs(polygon.bounding_box()[1][0] - width) < 1e-6})
    bottoms = sides[0::2]
    if len(bottoms) != len(GM_CELL_BLOCKS):
        raise SystemExit(f"found {len(bottoms)} guard rings, expected {len(GM_CELL_BLOCKS)}")
    for bottom, name in zip(bottoms, GM_CELL_BLOCKS):
        axes.text(bottom + 0.5, x1 - x0 + 1.0, name, fontsize=7, va="bottom")

    axes.set(xlim=(y0 - 1, y1 + 1), ylim=(-1, x1 - x0 + 6), aspect="equal", xlabel="um along the cell", yticks=[])
    axes.set_title(f"gm_cell as drawn by its gdstk script, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.22), ncol=len(LAYERS), fontsize=7, frameon=False)
    save(plot, "gm_cell")


def main():
    gm_cell()
    for name in BLOCKS[1:]:
        block(name)


if __name__ == "__main__":
    main()
