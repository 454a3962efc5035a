#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sar_unit.py    mortise-tenon MOM unit capacitor, li1 to met4
# ------------------------------------------------------------------------------

import argparse
import pathlib

import gdstk

# ------------------------------------------------------------------------------
# GDS layers
# ------------------------------------------------------------------------------

LI1  = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)

LABEL = {MET3: (70, 5), MET4: (71, 5)}

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------

# Two minimum tenons give 4.2 fF. One gives 2.1 fF, below the 2.65 fF of the
# smallest cap_mim_m3_1.
TENONS_X   = 2
TENONS_Y   = 1

# A 0.33 um wall holds a via2 with exactly 0.065 um of met3 on both sides.
WALL       = 0.33
GAP_LOW    = 0.14
GAP_MET3   = 0.30
TENON_MET3 = 0.78
PITCH      = TENON_MET3 + 2 * GAP_MET3 + WALL
TENON_LOW  = PITCH - WALL - 2 * GAP_LOW

# The met4 cap stops over the tenons and a met4 rim of bot surrounds it.
# Without the rim Magic puts about 0.37 fF of cap-edge fringe on the
# substrate. The necks run along x only, because each open neck still
# leaves about 0.02 fF there.
MET4_SPACE = 0.30
NECK       = 0.30
CAP_INSET  = WALL + GAP_MET3

MCON_SIZE  = 0.17
VIA1_SIZE  = 0.15
VIA1_SPACE = 0.17
VIA2_SIZE  = 0.20
VIA2_SPACE = 0.20
VIA3_SIZE  = 0.20
VIA3_SPACE = 0.20

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rectangle(x0, y0, x1, y1, layer=(0, 0)):
    return gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                           layer=layer[0], datatype=layer[1])


def box(cell, layer, x0, y0, x1, y1):
    cell.add(rectangle(x0, y0, x1, y1, layer))


def cuts(cell, layer, cx, cy, size, space, count):
    span = count * size + (count - 1) * space
    for i in range(count):
        for j in range(count):
            x = cx - span / 2 + i * (size + space)
            y = cy - span / 2 + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def size():
    return (TENONS_X * PITCH + WALL, TENONS_Y * PITCH + WALL)


def build_unit(name="sar_unit"):
    cell = gdstk.Cell(name)
    width, height = size()

    # mortise floor
    box(cell, LI1, 0, 0, width, height)

    # mortise walls on met1 to met3
    for layer in (MET1, MET2, MET3):
        for i in range(TENONS_X + 1):
            x = i * PITCH
            box(cell, layer, x, 0, x + WALL, height)
        for j in range(TENONS_Y + 1):
            y = j * PITCH
            for i in range(TENONS_X):
                x = i * PITCH + WALL
                box(cell, layer, x, y, x + PITCH - WALL, y + WALL)

    # wall vias
    for i in range(TENONS_X + 1):
        for j in range(TENONS_Y + 1):
            cx = i * PITCH + WALL / 2
            cy = j * PITCH + WALL / 2
            cuts(cell, MCON, cx, cy, MCON_SIZE, 0, 1)
            cuts(cell, VIA1, cx, cy, VIA1_SIZE, 0, 1)

    # A via2 on a corner of the mortise lacks 0.085 um of met2 in both
    # directions, so these sit halfway along the wall segments.
    for i in range(TENONS_X):
        for j in range(TENONS_Y + 1):
            cuts(cell, VIA2, i * PITCH + WALL + (PITCH - WALL) / 2,
                 j * PITCH + WALL / 2, VIA2_SIZE, 0, 1)

    # tenons with four vias on each layer
    for i in range(TENONS_X):
        for j in range(TENONS_Y):
            cx = i * PITCH + WALL + (PITCH - WALL) / 2
            cy = j * PITCH + WALL + (PITCH - WALL) / 2
            for layer, side in ((MET1, TENON_LOW), (MET2, TENON_LOW),
                                (MET3, TENON_MET3)):
                box(cell, layer, cx - side / 2, cy - side / 2,
                    cx + side / 2, cy + side / 2)
            cuts(cell, VIA1, cx, cy, VIA1_SIZE, VIA1_SPACE, 2)
            cuts(cell, VIA2, cx, cy, VIA2_SIZE, VIA2_SPACE, 2)
            cuts(cell, VIA3, cx, cy, VIA3_SIZE, VIA3_SPACE, 2)

    # tenon cap with necks for a met4 top-plate strap along x
    cap = [
        rectangle(CAP_INSET, CAP_INSET, width - CAP_INSET, height - CAP_INSET),
        rectangle(0, (height - NECK) / 2, width, (height + NECK) / 2),
    ]
    cap = gdstk.boolean(cap, [], "or", layer=MET4[0], datatype=MET4[1])
    cell.add(*cap)

    # bot rim on met4, everything beyond spacing from the cap
    keepout = gdstk.offset(cap, MET4_SPACE, join="miter", use_union=True)
    rim = gdstk.boolean(rectangle(0, 0, width, height), keepout, "not",
                        layer=MET4[0], datatype=MET4[1])
    cell.add(*rim)

    # rim to the outer met3 wall, two via3 on each half
    for x in (WALL + (PITCH - WALL) / 4, width - WALL - (PITCH - WALL) / 4):
        for y in (WALL / 2, height - WALL / 2):
            cuts(cell, VIA3, x, y, VIA3_SIZE, 0, 1)

    # port labels
    cell.add(gdstk.Label("top", (snap(width / 2), snap(height / 2)),
                         layer=LABEL[MET4][0], texttype=LABEL[MET4][1]))
    cell.add(gdstk.Label("bot", (snap(WALL / 2), snap(WALL / 2)),
                         layer=LABEL[MET3][0], texttype=LABEL[MET3][1]))
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build_unit())
    path = args.out / "sar_unit.gds"
    library.write_gds(path)

    width, height = size()
    print(f"{path}  {width:.3f} um x {height:.3f} um")


if __name__ == "__main__":
    main()
