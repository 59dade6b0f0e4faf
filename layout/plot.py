# ==============================================================================
# plot.py   layout picture of a GDS top cell
# ==============================================================================
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# ------------------------------------------------------------------------------
# Layers drawn, bottom first
# ------------------------------------------------------------------------------
LAYERS = [
    ("Activ",     (1, 0),   "#2e8b57", 0.35),
    ("GatPoly",   (5, 0),   "#d62728", 0.45),
    ("rppd",      (128, 0), "#8c564b", 0.45),
    ("Metal1",    (8, 0),   "#1f77b4", 0.35),
    ("Metal2",    (10, 0),  "#9467bd", 0.35),
    ("Metal3",    (30, 0),  "#ff7f0e", 0.35),
    ("Metal4",    (50, 0),  "#17becf", 0.40),
    ("Metal5",    (67, 0),  "#bcbd22", 0.25),
    ("MIM",       (36, 0),  "#7f7f7f", 0.25),
    ("TopMetal1", (126, 0), "#e377c2", 0.20),
]
LABEL_PURPOSE = 25


def polygons(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
            for polygon in region.each()]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    bbox = cell.dbbox()
    scale = 9.0 / max(bbox.width(), bbox.height())
    figure, axes = plt.subplots(figsize=(bbox.width() * scale + 2.2, bbox.height() * scale + 0.6))

    handles = []
    for name, (number, datatype), colour, alpha in LAYERS:
        shapes = polygons(layout, cell, number, datatype)
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour,
                                           linewidths=0.2, alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=min(1.0, alpha * 2), label=name))

    # port labels
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_PURPOSE:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                axes.annotate(text.string, (text.x, text.y), fontsize=7, ha="center", va="center",
                              bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "black", "lw": 0.4})

    axes.set_xlim(bbox.left - 2, bbox.right + 2)
    axes.set_ylim(bbox.bottom - 2, bbox.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {bbox.width():.1f} um x {bbox.height():.1f} um", fontsize=9)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=150)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python layout/plot.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
