#!/usr/bin/env python3
# Generates doc/plots/layout.png, the drawn cells side by side, from the GDS in build/gds
import argparse
import os
import tomllib

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

CELLS = ["col_preamp", "col_comp", "col_amp", "col_adder"]

# drawing order, bottom first
STYLE = [
    ((64, 20), "nwell", "#c9e7c0", 0.6),
    ((65, 20), "diff", "#2e9b3a", 0.7),
    ((65, 44), "tap", "#1b5e20", 0.7),
    ((66, 20), "poly", "#d62728", 0.7),
    ((68, 20), "met1", "#1f77b4", 0.35),
    ((69, 20), "met2", "#9467bd", 0.35),
    ((70, 20), "met3", "#ff7f0e", 0.3),
    ((89, 44), "capm", "#8c564b", 0.45),
    ((71, 20), "met4", "#e377c2", 0.25),
]


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    result = []
    for polygon in region.each():
        points = [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.to_simple_polygon().each_point()]
        result.append(points)
    return result


# cells that the column's configuration simulates as extracted from their drawing
def taken_as_drawn(config):
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return {cell["name"] for cell in cells if cell.get("layout")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/plots/layout.png")
    parser.add_argument("--config", default="signoff/column.toml")
    args = parser.parse_args()

    cells = [name for name in CELLS if os.path.exists(os.path.join(args.gds, name + ".gds"))]
    drawn = taken_as_drawn(args.config)
    figure, axis = plt.subplots(figsize=(12, 3.2))
    tallest = 0.0
    offset = 0.0
    shown = set()
    for name in cells:
        layout = db.Layout()
        layout.read(os.path.join(args.gds, name + ".gds"))
        cell = layout.top_cell()
        box = cell.dbbox()
        shift = offset - box.left
        for layer, label, colour, alpha in STYLE:
            shapes = [[(x + shift, y - box.bottom) for x, y in points] for points in polygons(layout, cell, layer)]
            if shapes:
                axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha,
                                                   label=None if label in shown else label))
                shown.add(label)
        title = f"{name}\n{box.width():.0f} x {box.height():.0f} um"
        if name not in drawn:
            title += "\nschematic in the column"
        axis.text(offset + box.width() / 2, box.height() + 2, title, ha="center", va="bottom", fontsize=8)
        tallest = max(tallest, box.height())
        offset += box.width() + 10

    axis.set_xlim(-5, offset)
    axis.set_ylim(-3, tallest + 25)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.legend(loc="upper left", fontsize=7, ncol=9, frameon=False)
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    figure.savefig(args.out, dpi=110)


if __name__ == "__main__":
    main()
