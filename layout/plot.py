# This script generates doc/core_layout.png from the core's GDS (make layout-png)

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Layers shown, bottom first: (layer, datatype), colour, opacity
SHOWN = [
    ((31, 0), "#e8d8a0", 0.5),   # NWell
    ((1, 0), "#3cb043", 0.6),    # Activ
    ((5, 0), "#d03030", 0.7),    # GatPoly
    ((128, 0), "#ff9040", 0.6),  # PolyRes
    ((8, 0), "#2060d0", 0.35),   # Metal1
    ((10, 0), "#c050c0", 0.35),  # Metal2
    ((30, 0), "#20b0b0", 0.4),   # Metal3
    ((50, 0), "#b0b020", 0.4),   # Metal4
    ((36, 0), "#808080", 0.25),  # MIM
]


def main():
    source, target = sys.argv[1], sys.argv[2]
    library = gdstk.read_gds(source)
    top = next(cell for cell in library.top_level() if cell.name == "core")

    # Flatten once and sort the polygons by layer
    print(f"plot: reading {source}")
    polygons = top.get_polygons()
    groups = {}
    for polygon in polygons:
        groups.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(3.2, 3.2 * (y1 - y0) / (x1 - x0)), dpi=100)
    for layer, colour, alpha in SHOWN:
        if layer in groups:
            axes.add_collection(PolyCollection(groups[layer], facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    main()
