"""How far a drawn cell's NMOS diffusion lies from a substrate tie (make latchup).

The kit's latch-up rule LU.b allows no part of N+ diffusion outside the n-wells more than 20 um from a pSD tie in
the substrate. The kit's KLayout deck flags only a diffusion shape of which no part is within that reach, so a long
row with one end near a tie passes it. This measures the farthest part of the diffusion:

    N+ diffusion  = Activ - pSD - nSD block - NWell - PWell block
    substrate tie = Activ and pSD - NWell - PWell block
    farthest      = the least d for which the ties grown by d (round corners) cover all N+ diffusion

found by halving the range from 0 to the cell's diagonal a fixed number of times.
"""

import argparse
import math
import sys

LIMIT = 20.0          # um, LU.b
STEPS = 20            # halvings of the range, about 0.2 nm on a 200 um cell
CIRCLE_POINTS = 512   # points of each grown corner; the polygon lies inside the circle, so reach is never overstated

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


class LatchupError(Exception):
    pass


def regions(path, cell_name=None):
    """(N+ diffusion, substrate ties) of a cell, flattened, as lists of gdstk polygons."""
    import gdstk
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise LatchupError(f"cannot read {path}: {error}")
    tops = library.top_level()
    if cell_name is not None:
        tops = [cell for cell in library.cells if cell.name == cell_name]
    if len(tops) != 1:
        raise LatchupError(f"{path}: {len(tops)} cells match, name one with --cell")
    cell = tops[0]

    def layer(key):
        return cell.get_polygons(layer=key[0], datatype=key[1])

    wells = layer(NWELL) + layer(PWELL_BLOCK)
    n_diffusion = gdstk.boolean(layer(ACTIV), layer(PSD) + layer(NSD_BLOCK) + wells, "not")
    ties = gdstk.boolean(gdstk.boolean(layer(ACTIV), layer(PSD), "and"), wells, "not")
    if not n_diffusion:
        raise LatchupError(f"{path}: cell {cell.name} has no N+ diffusion outside the n-wells to measure")
    if not ties:
        raise LatchupError(f"{path}: cell {cell.name} has no substrate tie")
    return n_diffusion, ties


def beyond(n_diffusion, ties, reach):
    """The parts of the diffusion farther than reach from every tie."""
    import gdstk
    grown = gdstk.offset(ties, reach, join="round", tolerance=CIRCLE_POINTS, use_union=True)
    return gdstk.boolean(n_diffusion, grown, "not")


def farthest(path, cell_name=None):
    """(distance in um, (x, y) of the largest of the farthest parts) of the cell's N+ diffusion from its nearest substrate tie."""
    import gdstk
    n_diffusion, ties = regions(path, cell_name)
    (x0, y0), (x1, y1) = gdstk.Cell("all").add(*n_diffusion, *ties).bounding_box()
    low, high = 0.0, math.hypot(x1 - x0, y1 - y0) + 1.0
    if beyond(n_diffusion, ties, high):
        raise LatchupError(f"{path}: the ties grown by the cell's diagonal still leave diffusion out")
    left = beyond(n_diffusion, ties, low)
    for _ in range(STEPS):
        middle = (low + high) / 2
        parts = beyond(n_diffusion, ties, middle)
        if parts:
            low, left = middle, parts
        else:
            high = middle
    (a, b), (c, d) = max(left, key=lambda polygon: polygon.area()).bounding_box()
    return high, ((a + c) / 2, (b + d) / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure how far a cell's N+ diffusion lies from a substrate tie.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to measure (default: the only top cell)")
    arguments = parser.parse_args(argv)
    try:
        distance, (x, y) = farthest(arguments.gds, arguments.cell)
    except LatchupError as error:
        print(f"latchup: FAIL: {error}")
        return 1
    verdict = "PASS" if distance <= LIMIT else "FAIL"
    print(f"latchup: {verdict}: the farthest N+ diffusion outside the n-wells lies {distance:.2f} um from a "
          f"substrate tie, near ({x:.2f}, {y:.2f}); LU.b allows {LIMIT:.1f} um")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
