# ------------------------------------------------------------------------------
# arrays.py    small extracted-array netlists with known capacitances
# ------------------------------------------------------------------------------

UNIT_FF = 4.0


def unit_netlist(path, unit_ff=UNIT_FF):
    path.write_text(
        ".subckt sar_unit top bot sub\n"
        f"Ctb  top  bot  {unit_ff}f\n"
        "Cts  top  sub  0.05f\n"
        "Cbs  bot  sub  2.4f\n"
        ".ends sar_unit\n")
    return path


def array_netlist(path, unit_ff=UNIT_FF, routing_ff=None, top_vss_ff=4.0, missing=(), extra=""):
    """A flat array whose plate p holds its units plus routing_ff[p], split over two capacitors."""
    routing_ff = routing_ff or {}
    plates = ["bt"] + [f"b{bit}" for bit in range(8)]
    units = {"bt": 1, **{f"b{bit}": 2**bit for bit in range(8)}}
    lines = ["* sar_array, extracted by Magic",
             ".subckt sar_array top bt b0 b1 b2 b3 b4 b5 b6 b7 vss"]
    index = 0
    for plate in plates:
        if plate in missing:
            continue
        total = units[plate] * unit_ff + routing_ff.get(plate, 0.0)
        for part in (0.75, 0.25):
            lines.append(f"Cw{index} {plate} top {total * part:.6g}f" if index % 2 else f"Cw{index} top {plate} {total * part:.6g}f")
            index += 1
        lines.append(f"Cw{index} {plate} vss 3f")
        index += 1
    lines.append(f"Cw{index} b6 b7 300f")
    lines.append(f"Cw{index + 1} top vss {top_vss_ff}f")
    lines.extend(extra.splitlines())
    lines.append(".ends sar_array")
    path.write_text("\n".join(lines) + "\n")
    return path
