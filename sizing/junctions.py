#!/usr/bin/env python3
"""Junction areas and perimeters of a fingered MOSFET"""

import sys

# Source and drain lengths of the kit's layout, in um
END = 0.34
SHARED = 0.38


def junctions(width, fingers):
    """as, ad (um2) and ps, pd (um) for a total width in um, as the kit's layout gives them."""
    finger = width / fingers
    if fingers % 2:
        area = finger * (END + (fingers - 1) / 2 * SHARED)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END + (fingers - 1) / 2 * SHARED)
        return area, area, perimeter, perimeter
    source = finger * (2 * END + (fingers - 2) / 2 * SHARED)
    drain = finger * SHARED / 2 * fingers
    source_perimeter = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * END + (fingers - 2) / 2 * SHARED)
    drain_perimeter = (finger + SHARED) * fingers
    return source, drain, source_perimeter, drain_perimeter


if __name__ == "__main__":
    for text in sys.argv[1:]:
        width, fingers = text.split("/")
        source, drain, source_perimeter, drain_perimeter = junctions(float(width), int(fingers))
        print(f"w={width}u ng={fingers} as={source:.4g}p ad={drain:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u")
