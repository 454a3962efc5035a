#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_array.py    datasheet figure of the drawn array
# ------------------------------------------------------------------------------

import argparse
import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon, Rectangle  # noqa: E402

from sar_array import (BITS, CORE, MET1, MET2, MET4, TAP, UNIT_HEIGHT,  # noqa: E402
                       UNIT_WIDTH, bit_map, column_x, row_y)

COLOURS = {bit: plt.cm.viridis(index / (len(BITS) - 1)) for index, bit in enumerate(BITS)}
DUMMY   = "0.55"

#          layer  colour      alpha
WIRES = ((MET1,  "tab:blue",    0.8),
         (MET2,  "tab:green",   0.8),
         (TAP,   "saddlebrown", 1.0),
         (MET4,  "tab:red",     1.0))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True, type=pathlib.Path)
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = next(cell for cell in library.top_level() if cell.name == "sar_array")
    grid = bit_map()
    place = {(round(column_x(column), 3), round(row_y(row), 3)): (column, row)
             for column in range(CORE + 2) for row in range(CORE + 2)}

    figure, axes = plt.subplots(figsize=(7.0, 6.6), dpi=110)

    # units by bit
    for reference in top.references:
        x, y = reference.origin
        column, row = place[round(x, 3), round(y, 3)]
        bit = grid.get((column - 1, row - 1))
        axes.add_patch(Rectangle((x, y), UNIT_WIDTH, UNIT_HEIGHT, linewidth=0,
                                 facecolor=COLOURS[bit] if bit else DUMMY))

    # Dummy sheets are left out, since the grey unit already marks them.
    for layer, colour, alpha in WIRES:
        for polygon in top.get_polygons(depth=0, layer=layer[0], datatype=layer[1]):
            (left, bottom), (right, top_edge) = polygon.bounding_box()
            if layer == MET4 and abs(right - left - UNIT_WIDTH) < 0.01 \
                    and abs(top_edge - bottom - UNIT_HEIGHT) < 0.01:
                continue
            axes.add_patch(Polygon(polygon.points, closed=True, linewidth=0,
                                   facecolor=colour, alpha=alpha))

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"sar_array, {x1 - x0:.1f} um x {y1 - y0:.1f} um\n"
                   "drawn by layout/sar_array.py, plotted by layout/plot_array.py",
                   fontsize=9)

    handles = [Rectangle((0, 0), 1, 1, facecolor=COLOURS[bit]) for bit in BITS]
    handles += [Rectangle((0, 0), 1, 1, facecolor=DUMMY)]
    handles += [Rectangle((0, 0), 1, 1, facecolor=colour, alpha=alpha)
                for _, colour, alpha in WIRES]
    names = list(BITS) + ["dummy", "met1", "met2", "p-tap ring", "met4 top plate"]
    axes.legend(handles, names, loc="center left", bbox_to_anchor=(1.01, 0.5),
                fontsize=8, frameon=False)

    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, bbox_inches="tight")
    print(f"{args.out}")


if __name__ == "__main__":
    main()
