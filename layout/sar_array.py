#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sar_array.py    common-centroid 256-unit array with dummy ring
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

import gdstk

from sar_unit import LI1, MCON, MET1, VIA1, MET2, MET4, WALL, build_unit, size, snap

TAP   = (65, 44)
PSDM  = (94, 20)
LICON = (66, 44)

LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET4: (71, 5)}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# One quadrant of the core, row 0 and column 0 at the centre of the array.
# It is mirrored about both centre lines, so every bit from b2 up has its
# centroid exactly at the centre. b7 takes the odd checkerboard, and the
# column beside the spine holds b7, b6 and b5 in proportion to weight
# (four, two and one), so the spine loads those bits alike. "c" is the
# centre unit, which is bt, b0 or b1 by quadrant.
QUADRANT = (
    "c 7 6 7 5 7 6 7",
    "7 6 7 4 7 6 7 5",
    "6 7 5 7 6 7 3 7",
    "7 4 7 6 7 5 7 6",
    "5 7 6 7 2 7 6 7",
    "7 6 7 5 7 6 7 4",
    "6 7 4 7 6 7 5 7",
    "7 3 7 6 7 5 7 6",
)

# bt and b0 sit on one diagonal of the centre and the two b1 units on the
# other, so b1 is centred and bt and b0 are half a pitch off.
#          (right, upper)
CENTRE = {(False, False): "bt",
          (True,  True):  "b0",
          (False, True):  "b1",
          (True,  False): "b1"}

BITS   = ("bt", "b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7")
CORE   = 16
HALF   = CORE // 2

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

# Units sit on a 4.05 um grid along x, with a 1.5 um gap for the met4 spine
# at the middle. Every unit drops a met2 stub to one met1 track in the
# channel under its row. A quadrant row holds four bits, so a half channel
# holds four tracks. The tracks are 0.26 um wide, not the minimum 0.14 um,
# because via1 needs 0.055 um of met1 on both sides, which sets the channel
# at 1.74 um.
UNIT_WIDTH, UNIT_HEIGHT = size()
COLUMN_GAP    = 0.30
SPINE_GAP     = 1.50
SPINE_WIDTH   = 0.30
NECK          = 0.30

VIA           = 0.15
TRACK         = 0.26
TRACK_SPACE   = 0.14
STUB          = 0.32
VIA_END       = 0.16
TRACKS        = 4
CHANNEL       = 2 * TRACK_SPACE + TRACKS * TRACK + (TRACKS - 1) * TRACK_SPACE

PITCH_X       = UNIT_WIDTH + COLUMN_GAP
PITCH_Y       = UNIT_HEIGHT + CHANNEL
GRID          = CORE + 2

# The two trunks of a bit are joined by a met1 bus under the array, so
# each bit is one net. Pins leave the guard ring by 1 um.
ROUTE_MARGIN  = 0.50
TIE           = 0.50
RING          = 0.60
IMPLANT       = 0.125
CUT           = 0.17
CUT_PITCH     = 0.50
PIN_RUN       = 1.00


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0],
                         texttype=LABEL[layer][1]))


def via(cell, x, y):
    rectangle(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def column_x(column):
    # left edge of grid column 0..17, where 0 and 17 are the dummy ring
    return column * PITCH_X + (SPINE_GAP - COLUMN_GAP if column > HALF else 0)


def row_y(row):
    return row * PITCH_Y


# ------------------------------------------------------------------------------
# Bit map
# ------------------------------------------------------------------------------

def bit_map():
    quadrant = [line.split() for line in QUADRANT]
    grid = {}
    for column in range(CORE):
        right = column >= HALF
        across = column - HALF if right else HALF - 1 - column
        for row in range(CORE):
            upper = row >= HALF
            up = row - HALF if upper else HALF - 1 - row
            symbol = quadrant[up][across]
            grid[column, row] = CENTRE[right, upper] if symbol == "c" else f"b{symbol}"
    return grid


def check_map(grid):
    counts = {bit: 0 for bit in BITS}
    for bit in grid.values():
        counts[bit] += 1
    wanted = {"bt": 1, **{f"b{k}": 2 ** k for k in range(8)}}
    if counts != wanted:
        sys.exit(f"sar_array.py: unit counts {counts} differ from {wanted}")
    for row in range(CORE):
        for columns in (range(HALF), range(HALF, CORE)):
            if len({grid[column, row] for column in columns}) > TRACKS:
                sys.exit(f"sar_array.py: row {row} holds more bits than tracks")


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def build_array(unit):
    cell = gdstk.Cell("sar_array")
    grid = bit_map()
    check_map(grid)
    neck_low = (UNIT_HEIGHT - NECK) / 2
    neck_high = (UNIT_HEIGHT + NECK) / 2

    # units, core at grid columns and rows 1..16
    dummies = []
    for column in range(GRID):
        for row in range(GRID):
            cell.add(gdstk.Reference(unit, (snap(column_x(column)), snap(row_y(row)))))
            if not (1 <= column <= CORE and 1 <= row <= CORE):
                dummies.append((column, row))

    # Dummies get a met4 sheet that shorts the cap to the rim, so all three
    # plates are on vss through the cell's own via3 to the walls.
    for column, row in dummies:
        x, y = column_x(column), row_y(row)
        rectangle(cell, MET4, x, y, x + UNIT_WIDTH, y + UNIT_HEIGHT)

    # top plate: neck bridges along each row and the spine
    spine_left = column_x(HALF) + UNIT_WIDTH + (SPINE_GAP - SPINE_WIDTH) / 2
    spine_right = spine_left + SPINE_WIDTH
    for row in range(1, CORE + 1):
        y = row_y(row)
        for column in range(1, CORE):
            rectangle(cell, MET4, column_x(column) + UNIT_WIDTH, y + neck_low,
                      column_x(column + 1), y + neck_high)

    # bottom plates: stub, track, trunk and bus
    trunk = {}
    bus = {}
    for slot, bit in enumerate(reversed(BITS)):
        trunk[bit] = (-ROUTE_MARGIN - TRACK / 2 - slot * (TRACK + TRACK_SPACE),
                      column_x(GRID - 1) + UNIT_WIDTH + ROUTE_MARGIN + TRACK / 2
                      + slot * (TRACK + TRACK_SPACE))
        bus[bit] = -ROUTE_MARGIN - TRACK / 2 - slot * (TRACK + TRACK_SPACE)

    track_top = {bit: bus[bit] for bit in BITS}
    for row in range(1, CORE + 1):
        channel_top = row_y(row) - TRACK_SPACE
        for side, columns in ((0, range(1, HALF + 1)), (1, range(HALF + 1, CORE + 1))):
            bits = sorted({grid[column - 1, row - 1] for column in columns},
                          key=BITS.index, reverse=True)
            for slot, bit in enumerate(bits):
                y = channel_top - TRACK / 2 - slot * (TRACK + TRACK_SPACE)
                track_top[bit] = max(track_top[bit], y)
                stubs = []
                for column in columns:
                    if grid[column - 1, row - 1] != bit:
                        continue
                    x = column_x(column) + UNIT_WIDTH / 2
                    stubs.append(x)
                    rectangle(cell, MET2, x - STUB / 2, row_y(row) + WALL,
                              x + STUB / 2, y - TRACK / 2)
                    via(cell, x, y)
                end = trunk[bit][side]
                inner = max(stubs) if side == 0 else min(stubs)
                rectangle(cell, MET1, end - VIA_END if side == 0 else end + VIA_END,
                          y - TRACK / 2,
                          inner + VIA_END if side == 0 else inner - VIA_END,
                          y + TRACK / 2)
                via(cell, end, y)

    ring_bottom = bus[BITS[0]] - TRACK / 2 - ROUTE_MARGIN - RING
    for bit in BITS:
        left, right = trunk[bit]
        top = track_top[bit] + VIA_END
        rectangle(cell, MET2, left - TRACK / 2, ring_bottom - PIN_RUN,
                  left + TRACK / 2, top)
        rectangle(cell, MET2, right - TRACK / 2, bus[bit] - VIA_END,
                  right + TRACK / 2, top)
        rectangle(cell, MET1, left - VIA_END, bus[bit] - TRACK / 2,
                  right + VIA_END, bus[bit] + TRACK / 2)
        via(cell, left, bus[bit])
        via(cell, right, bus[bit])
        label(cell, MET2, bit, left, ring_bottom - PIN_RUN / 2)

    # guard ring
    ring_left = trunk[BITS[0]][0] - TRACK / 2 - ROUTE_MARGIN - RING
    ring_right = trunk[BITS[0]][1] + TRACK / 2 + ROUTE_MARGIN + RING
    ring_top = row_y(GRID - 1) + UNIT_HEIGHT + ROUTE_MARGIN + RING
    sides = (
        (ring_left, ring_bottom, ring_right, ring_bottom + RING),
        (ring_left, ring_top - RING, ring_right, ring_top),
        (ring_left, ring_bottom, ring_left + RING, ring_top),
        (ring_right - RING, ring_bottom, ring_right, ring_top),
    )
    for x0, y0, x1, y1 in sides:
        for layer in (TAP, LI1, MET1):
            rectangle(cell, layer, x0, y0, x1, y1)
        rectangle(cell, PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    ring_cuts(cell, ring_left, ring_bottom, ring_right, ring_top)
    label(cell, MET1, "vss", ring_left + RING / 2, ring_bottom + RING / 2)

    # Dummies: the side columns tie across the trunks to the ring, the top
    # and bottom rows join their neighbours and reach it through the corners.
    for column, row in dummies:
        x, y = column_x(column), row_y(row) + UNIT_HEIGHT / 2
        if column == 0:
            rectangle(cell, MET1, ring_left + RING / 2, y - TIE / 2, x + WALL, y + TIE / 2)
        elif column == GRID - 1:
            rectangle(cell, MET1, x + UNIT_WIDTH - WALL, y - TIE / 2,
                      ring_right - RING / 2, y + TIE / 2)
        if column < GRID - 1 and column != HALF and (column + 1, row) in dummies:
            rectangle(cell, MET1, x + UNIT_WIDTH - WALL, y - TIE / 2,
                      column_x(column + 1) + WALL, y + TIE / 2)

    # spine, from the lowest row's necks out through the top of the ring
    rectangle(cell, MET4, spine_left, row_y(1) + neck_low, spine_right,
              ring_top + PIN_RUN)
    label(cell, MET4, "top", (spine_left + spine_right) / 2, ring_top + PIN_RUN / 2)
    return cell


def ring_cuts(cell, left, bottom, right, top):
    middle = RING / 2
    inset = (RING - CUT) / 2
    for layer in (LICON, MCON):
        for x in steps(left + RING, right - RING):
            for y in (bottom + middle, top - middle):
                rectangle(cell, layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        for y in steps(bottom + inset, top - inset):
            for x in (left + middle, right - middle):
                rectangle(cell, layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def steps(start, stop):
    count = int((stop - start - CUT) / CUT_PITCH)
    offset = (stop - start - count * CUT_PITCH) / 2
    return [start + offset + index * CUT_PITCH for index in range(count + 1)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    unit = build_unit()
    library.add(unit, build_array(unit))
    path = args.out / "sar_array.gds"
    library.write_gds(path)

    (x0, y0), (x1, y1) = library.cells[1].bounding_box()
    print(f"{path}  {x1 - x0:.3f} um x {y1 - y0:.3f} um")


if __name__ == "__main__":
    main()
