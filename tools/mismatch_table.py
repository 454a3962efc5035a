#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch_table.py    convert figures of each mismatch sample
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

FIGURES = ("error_lsb", "offset_error_lsb", "gain_error_lsb", "power_uw")


def fail(message):
    sys.exit(f"mismatch_table.py: {message}")


def figures(folder):
    text = ""
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            fail(f"{path} is missing")
        text += path.read_text()
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[name] = float(value)
    codes = [found.get(f"code{index}") for index in range(1, 9)]
    ideals = [found.get(f"ideal{index}") for index in range(1, 9)]
    missing = [name for name in FIGURES if name not in found]
    if missing or None in codes or None in ideals:
        fail(f"{folder} lacks {', '.join(missing) or 'a code'}")
    return found, [int(code - ideal) for code, ideal in zip(codes, ideals)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the --out folder of signoff sim")
    args = parser.parse_args()

    samples = sorted(args.run.glob("spec/convert/*_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        fail(f"no sample folders under {args.run}/spec/convert")

    print("| Sample | Code errors (LSB) | Worst | Offset error (LSB) | Gain error (LSB) | Power (uW) |")
    print("|---|---|---|---|---|---|")
    for folder in samples:
        found, errors = figures(folder)
        print(f"| {folder.name} | {' '.join(f'{error:+d}' for error in errors)} "
              f"| {found['error_lsb']:g} | {found['offset_error_lsb']:+.2f} "
              f"| {found['gain_error_lsb']:+.2f} | {found['power_uw']:.3f} |")


if __name__ == "__main__":
    main()
