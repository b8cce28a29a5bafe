#!/usr/bin/env python3
# Integrator layout plot

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

LAYERS = [
    ((64, 20), "nwell", "#d8d0f0"),
    ((65, 20), "diff", "#6fbf73"),
    ((66, 20), "poly", "#d9534f"),
    ((68, 20), "met1", "#5b8fd9"),
    ((69, 20), "met2", "#c98bd6"),
    ((70, 20), "met3", "#e0b050"),
    ((89, 44), "capm", "#9ad0c9"),
    ((71, 20), "met4", "#8a8a8a"),
]


def main():
    source, target = sys.argv[1], sys.argv[2]
    library = gdstk.read_gds(source)
    top = next(cell for cell in library.top_level() if cell.name == "integrator")
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(9, 9 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)

    # Draw each layer flat, lowest first
    handles = []
    for (layer, datatype), name, color in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        print(f"{name}: {len(polygons)} polygons")
        collection = PolyCollection([p.points for p in polygons], facecolors=color,
                                    edgecolors="none", alpha=0.55, label=name)
        axes.add_collection(collection)
        handles.append(collection)

    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
