#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_blocks.py    datasheet figure of the drawn transistor blocks
# ------------------------------------------------------------------------------

import argparse
import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon, Rectangle  # noqa: E402

BLOCKS = ("sar_comparator", "sar_top_switch", "sar_powerdown", "sar_drivers", "sar_input_switch")

# Drawn from the bottom of the stack up, so the upper metals stay visible
#          name      layer      colour          alpha
LAYERS = (("n-well", (64, 20), "khaki",         0.45),
          ("diff",   (65, 20), "tab:green",     0.9),
          ("tap",    (65, 44), "saddlebrown",   0.9),
          ("poly",   (66, 20), "tab:red",       0.8),
          ("li1",    (67, 20), "tab:cyan",      0.45),
          ("met1",   (68, 20), "tab:blue",      0.45),
          ("met2",   (69, 20), "tab:purple",    0.45),
          ("met3",   (70, 20), "tab:orange",    0.45),
          ("met4",   (71, 20), "tab:pink",      0.55))


def block_cell(path, name):
    library = gdstk.read_gds(path)
    tops = [cell for cell in library.top_level() if cell.name == name]
    if len(tops) != 1:
        raise SystemExit(f"{path}: no single top cell named {name}")
    return tops[0]


def draw(axes, cell, name):
    for _, (layer, datatype), colour, alpha in LAYERS:
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            axes.add_patch(Polygon(polygon.points, closed=True, linewidth=0,
                                   facecolor=colour, alpha=alpha))

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.tick_params(labelsize=7)
    axes.set_title(f"{name}\n{x1 - x0:.1f} um x {y1 - y0:.1f} um", fontsize=8)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True, type=pathlib.Path, help="folder of BLOCK.gds")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--run", required=True, help="the run or commit that drew the layouts")
    args = parser.parse_args()

    cells = {name: block_cell(args.gds / f"{name}.gds", name) for name in BLOCKS}

    # upper row above the array, lower row below it, as in the core's floorplan
    figure = plt.figure(figsize=(9.0, 7.6), dpi=100)
    grid = figure.add_gridspec(2, 3, height_ratios=(1.0, 1.0))
    places = {"sar_comparator": grid[0, 0], "sar_top_switch": grid[0, 1], "sar_powerdown": grid[0, 2],
              "sar_drivers": grid[1, :2], "sar_input_switch": grid[1, 2]}
    for name in BLOCKS:
        draw(figure.add_subplot(places[name]), cells[name], name)

    handles = [Rectangle((0, 0), 1, 1, facecolor=colour, alpha=alpha) for _, _, colour, alpha in LAYERS]
    figure.legend(handles, [name for name, _, _, _ in LAYERS], loc="lower center",
                  ncol=len(LAYERS), fontsize=8, frameon=False)
    figure.suptitle("Drawn transistor blocks (um), drawn by layout/BLOCK.tcl, "
                    f"plotted by layout/plot_blocks.py from {args.run}", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 0.97))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"{args.out}")


if __name__ == "__main__":
    main()
