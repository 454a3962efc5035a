#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lvs_array.py    netgen LVS of sar_array with sar_unit as black box
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
BLACK_BOX = ".subckt sar_unit top bot sub\n.ends sar_unit\n"


def fail(message):
    sys.exit(f"lvs_array.py: {message}")


def run(command, log, folder):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=600)
    if result.returncode:
        fail(f"{command[0]} exited with {result.returncode}, see {folder / log}")


def layout_netlist(folder):
    netlist = folder / "sar_array_layout.spice"
    extraction = folder / "sar_array.ext"
    for path in (netlist, extraction):
        if not path.is_file():
            fail(f"Magic wrote no {path}")

    # Magic's abstract unit has no substrate pin. Every unit lies on the one
    # substrate, whose node the array's extraction names (vss only when the
    # guard ring ties it), so that node is given to each unit as sub.
    match = re.search(r'^substrate "([^"]+)"', extraction.read_text(), re.M)
    if not match:
        fail(f"no substrate node in {extraction}")
    substrate = match[1]

    text = netlist.read_text()
    text, boxes = re.subn(r"^\.subckt sar_unit top bot\s*$", ".subckt sar_unit top bot sub",
                          text, flags=re.M)
    if boxes != 1:
        fail(f"{netlist} holds {boxes} sar_unit black boxes, not one")
    text, units = re.subn(r"^(X\S+ \S+ \S+) sar_unit\s*$", rf"\1 {substrate} sar_unit",
                          text, flags=re.M)
    if not units:
        fail(f"{netlist} holds no sar_unit instance")
    path = folder / "layout.spice"
    path.write_text(text)
    return path, units


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True, type=pathlib.Path)
    parser.add_argument("--schematic", required=True, type=pathlib.Path)
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args()

    for tool in ("magic", "netgen"):
        if not shutil.which(tool):
            fail(f"{tool} is not installed")
    rcfile = PDK / "magic" / "sky130A.magicrc"
    setup = PDK / "netgen" / "sky130A_setup.tcl"
    for path in (args.gds, args.schematic, rcfile, setup):
        if not path.is_file():
            fail(f"{path} is missing")

    # fresh folder
    folder = args.out.resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(args.gds, folder / "sar_array.gds")

    run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
         str(ROOT / "layout" / "sar_array_lvs.tcl")], "magic.log", folder)
    layout, units = layout_netlist(folder)

    schematic = folder / "schematic.spice"
    schematic.write_text("* sar_unit as a black box\n" + BLACK_BOX
                         + args.schematic.read_text())

    # netgen exits 0 on a mismatch, so its verdict is read from the report.
    report = folder / "lvs.out"
    run(["netgen", "-batch", "lvs", f"{layout} sar_array", f"{schematic} sar_array",
         str(setup), str(report), "-blackbox"], "netgen.log", folder)
    if not report.is_file():
        fail(f"netgen wrote no {report}")
    results = re.findall(r"^Final result: (.*)$", report.read_text(), re.M)
    if not results:
        fail(f"no final result in {report}")
    if any(result.strip() != "Circuits match uniquely." for result in results):
        fail(f"{'; '.join(results)} (see {report})")
    print(f"sar_array LVS: {units} sar_unit black boxes, circuits match uniquely")


if __name__ == "__main__":
    main()
