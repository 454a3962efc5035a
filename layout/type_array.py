#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# type_array.py    sar_array subcircuit with estimated wire loads
# ------------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

# ------------------------------------------------------------------------------
# Expected floorplan (um)
# ------------------------------------------------------------------------------

# Units sit on a 4.05 um by 3.58 um grid. A row of units is joined by its
# met4 necks across 0.3 um gaps, and the rows meet on one met4 spine in a
# 1.5 um gap at the middle of the core. Bottom plates drop on met2 stubs to
# five met1 tracks in the 1.54 um channel under each row. The tracks are cut
# at the spine and run out through the dummy ring to met2 trunks at both
# sides, so no bottom-plate track passes under the top plate.
UNIT_WIDTH   = 3.75
UNIT_HEIGHT  = 2.04
COLUMN_GAP   = 0.30
ROW_GAP      = 1.54
SPINE_GAP    = 1.50
SPINE_WIDTH  = 0.30
PIN_RUN      = 5.0
CORE         = 16
RING         = 1

# Every track is taken over the whole half core and the ring, an upper
# bound for the bits whose units lie far from the spine.
PITCH_X      = UNIT_WIDTH + COLUMN_GAP
PITCH_Y      = UNIT_HEIGHT + ROW_GAP
HALF_TRACK   = (CORE // 2 + RING) * PITCH_X + 1.0
TRUNK        = (CORE + 2 * RING) * PITCH_Y + PIN_RUN

# ------------------------------------------------------------------------------
# Magic's sky130A coefficients (aF/um2, aF/um)
# ------------------------------------------------------------------------------

MET1_AREA       = 25.78
MET1_FRINGE     = 40.57
MET1_SIDEWALL   = (44.0, 0.25)
MET2_AREA       = 17.5
MET2_FRINGE     = 37.76
MET2_SIDEWALL   = (50.0, 0.30)
MET4_AREA       = 8.42
MET4_FRINGE     = 36.68
MET4_SIDEWALL   = (94.0, 0.57)
WIDTH           = 0.14
SPACE           = 0.14


def sidewall(layer, space):
    coefficient, offset = layer
    return coefficient / (space + offset)


# Every neighbour of a track is a driven plate or vss, so its sidewall
# coupling is lumped to vss with the substrate. Half of one free edge
# fringe is kept because the units and the other tracks shield the
# rest.
TRACK_FF_UM  = (MET1_AREA * WIDTH + MET1_FRINGE / 2
                + 2 * sidewall(MET1_SIDEWALL, SPACE)) / 1000
TRUNK_FF_UM  = (MET2_AREA * WIDTH + MET2_FRINGE / 2
                + 2 * sidewall(MET2_SIDEWALL, SPACE)) / 1000

# met2 stub across the channel and over the other four tracks
STUB_FF      = 0.10

# A unit beside the spine faces it with the two met4 rim legs of its bottom
# plate (2 x 0.57 um at 0.6 um) and takes some spine fringe on its outer
# met3 wall.
RIM_LEG      = 0.57
WALL_FRINGE  = 15.0
SPINE_SPACE  = (SPINE_GAP - SPINE_WIDTH) / 2
BESIDE_FF    = (2 * RIM_LEG * sidewall(MET4_SIDEWALL, SPINE_SPACE)
                + WALL_FRINGE) / 1000

# Where no unit flanks the spine (the row channels) both of its edges
# fringe to the substrate. Rims shield it beside the units. The bridges
# between necks get no load here, because the extraction of the lone unit
# already puts both open neck ends on sub. In the array part of that
# fringe lands on the neighbouring unit instead.
SPINE_ROW_FF = (MET4_AREA * SPINE_WIDTH * PITCH_Y
                + 2 * MET4_FRINGE * ROW_GAP) / 1000
EXIT_FF      = (SPINE_ROW_FF + 2 * BESIDE_FF
                + PIN_RUN * (MET4_AREA * SPINE_WIDTH + 2 * MET4_FRINGE) / 1000)
TOP_ROUTE_FF = CORE * SPINE_ROW_FF + EXIT_FF

# ------------------------------------------------------------------------------
# Bits
# ------------------------------------------------------------------------------

# The 32 places beside the spine are shared in proportion to weight from b7
# down to b3, so the spine coupling scales those bits alike. b2 takes the
# last place.
#          name  units  half-row tracks  trunks  beside the spine
BITS = (
    ("bt",     1,    1,   1,   0),
    ("b0",     1,    1,   1,   0),
    ("b1",     2,    2,   2,   0),
    ("b2",     4,    4,   2,   1),
    ("b3",     8,    8,   2,   1),
    ("b4",    16,   16,   2,   2),
    ("b5",    32,   32,   2,   4),
    ("b6",    64,   32,   2,   8),
    ("b7",   128,   32,   2,  16),
)

DUMMIES = (CORE + 2 * RING) ** 2 - CORE ** 2


def fail(message):
    sys.exit(f"type_array.py: {message}")


def unit_values(path):
    text = path.read_text()
    if not re.search(r"^\.subckt sar_unit top bot sub\s*$", text, re.M):
        fail(f"{path} holds no sar_unit top bot sub")
    values = {}
    for name, first, second, value in re.findall(
            r"^(C\w+)\s+(\w+)\s+(\w+)\s+([0-9.]+)f", text, re.M):
        values[frozenset((first, second))] = float(value)
    if frozenset(("top", "bot")) not in values:
        fail(f"{path} has no capacitor from top to bot")
    return values


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def route_to_vss(units, tracks, trunks):
    return (tracks * HALF_TRACK * TRACK_FF_UM + trunks * TRUNK * TRUNK_FF_UM
            + units * STUB_FF)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--unit", required=True, type=pathlib.Path)
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args()

    unit = unit_values(args.unit)
    unit_cap = unit[frozenset(("top", "bot"))]
    unit_sub = unit.get(frozenset(("top", "sub")), 0.0)
    if sum(bit[1] for bit in BITS) != CORE ** 2:
        fail("the bits do not fill the core")
    if sum(bit[4] for bit in BITS) != 2 * CORE:
        fail("the places beside the spine do not add up")

    # totals for the header
    coupling = {name: beside * BESIDE_FF for name, _, _, _, beside in BITS}
    switched = CORE ** 2 * unit_cap + sum(coupling.values())
    to_vss = CORE ** 2 * unit_sub + TOP_ROUTE_FF

    lines = [
        "* " + "-" * 78,
        "* sar_array.spice    256-unit binary DAC array with dummy ring",
        "* " + "-" * 78,
        "* Generated by layout/type_array.py from cells/sar_unit.spice and the",
        "* expected floorplan in that script. Do not edit.",
        f"* Estimated top-plate total {switched + to_vss:.1f} fF, of which "
        f"{to_vss:.2f} fF to vss.",
        "",
        ".subckt sar_array top bt b0 b1 b2 b3 b4 b5 b6 b7 vss",
    ]

    for name, units, _, _, _ in BITS:
        lines += ["", "* " + "-" * 78, f"* {name}, {counted(units, 'unit')}",
                  "* " + "-" * 78, ""]
        width = len(str(units - 1))
        lines += [f"X{name}_{index:0{width}d}  top  {name}  vss  sar_unit"
                  for index in range(units)]

    lines += ["", "* " + "-" * 78, "* Dummy ring", "* " + "-" * 78, ""]
    lines += [f"Xdummy_{index:02d}  vss  vss  vss  sar_unit"
              for index in range(DUMMIES)]

    lines += ["", "* " + "-" * 78, "* Estimated wire loads", "* " + "-" * 78,
              ""]
    for name, units, tracks, trunks, _ in BITS:
        lines.append(f"Cr{name:<4} {name:<3}  vss  {route_to_vss(units, tracks, trunks):8.3f}f"
                     f"  $ {tracks * HALF_TRACK:.0f} um of met1 track, "
                     f"{trunks * TRUNK:.0f} um of met2 trunk, {counted(units, 'stub')}")
    for name, _, _, _, beside in BITS:
        if beside:
            lines.append(f"Ct{name:<4} {name:<3}  top  {coupling[name]:8.3f}f"
                         f"  $ {counted(beside, 'unit')} beside the spine")
    lines.append(f"{'Ctop':<6} {'top':<3}  vss  {TOP_ROUTE_FF:8.3f}f"
                 f"  $ spine over the row channels and out through the ring")
    lines += [".ends sar_array", ""]

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines))
    print(f"{args.out}: top {switched + to_vss:.1f} fF, to vss {to_vss:.2f} fF "
          f"({100 * to_vss / switched:.2f}% of {switched:.1f} fF)")


if __name__ == "__main__":
    main()
