#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  plot of the drawn core from its GDS
# ----------------------------------------------------------------------------
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layers, bottom first
LAYERS = [
    ("NWell",     (31, 0),  "#c8e6c9"),
    ("Activ",     (1, 0),   "#4caf50"),
    ("GatPoly",   (5, 0),   "#d32f2f"),
    ("Metal1",    (8, 0),   "#1e88e5"),
    ("Metal2",    (10, 0),  "#8e24aa"),
    ("Metal3",    (30, 0),  "#fb8c00"),
    ("Metal4",    (50, 0),  "#00897b"),
    ("Metal5",    (67, 0),  "#6d4c41"),
    ("TopMetal1", (126, 0), "#fdd835"),
    ("TopMetal2", (134, 0), "#546e7a"),
]
PIN_TEXT = (134, 25)


def main(gds, png):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise SystemExit(f"plot_layout: can't read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"plot_layout: {gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    scale = layout.dbu

    box = top.bbox()
    aspect = box.height() / max(box.width(), 1)
    figure, axes = plt.subplots(figsize=(7.5, 1.2 + 5.6 * aspect), dpi=100)
    for name, (layer, datatype), colour in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        # trapezoids, so that rings keep their holes
        region = db.Region(top.begin_shapes_rec(index)).merged().decompose_trapezoids_to_region()
        polygons = [[(p.x * scale, p.y * scale) for p in polygon.each_point_hull()]
                    for polygon in region.each()]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))

    index = layout.find_layer(*PIN_TEXT)
    if index is not None:
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                axes.text(text.x * scale, text.y * scale, text.string, fontsize=7,
                          ha="center", va="center", weight="bold")
            shapes.next()

    axes.set_xlim(box.left * scale, box.right * scale)
    axes.set_ylim(box.bottom * scale, box.top * scale)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {box.width() * scale:.0f} um x {box.height() * scale:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
