#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py    block benches at the corner crossings
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG    = "benches/crossings.toml"
CROSSINGS = ["ss_cold", "ff_lowv", "ss_fastpass", "ff_slowpass"]
SPLITS    = ["ff_vdda_high", "ff_vddd_high", "ss_vdda_high", "ss_vddd_high"]
CORNERS   = CROSSINGS + SPLITS

# ------------------------------------------------------------------------------
# Benches and figures
# ------------------------------------------------------------------------------

# block, bench, extra arguments, figures with their units, corners
BENCHES = [
    ("input switch", "switch_settle", [], [
        ("err_v090_lsb", "LSB"), ("err_v100_lsb", "LSB"), ("err_v114_lsb", "LSB"),
        ("inject_mv", "mV"), ("droop_mv", "mV"), ("vin_load_pf", "pF"),
        ("vin_na", "nA"), ("pd_na", "nA"),
    ], CROSSINGS),
    ("plate drivers", "driver_settle", [], [
        ("err_b7_lsb", "LSB"), ("err_b6_lsb", "LSB"), ("err_b5_lsb", "LSB"),
        ("ref_pc", "pC"), ("gate_pj", "pJ"), ("buffer_pj", "pJ"),
        ("c_b7_ff", "fF"), ("c_top_ff", "fF"),
    ], CROSSINGS),
    # --samples 0 leaves out the offset row and its mismatch samples, so the
    # deck runs once on the kit's plain models (nominal matching).
    ("comparator", "offset", ["--samples", "0"], [
        ("offset_mv", "mV"), ("cmp_hold_mv", "mV"), ("decision_ns", "ns"),
        ("delay_ns", "ns"), ("energy_fj", "fJ"), ("clock_fj", "fJ"),
    ], CROSSINGS),
    ("power-down block", "powerdown", [], [
        ("current_na", "nA"), ("vin_na", "nA"), ("vddd_na", "nA"),
    ], CORNERS),
    ("power-down block", "wakeup", [], [
        ("start_us", "us"), ("error_lsb", "LSB"), ("first_code", ""), ("steady_code", ""),
    ], CORNERS),
    ("whole converter", "convert", [], [
        ("error_lsb", "LSB"), ("power_uw", "uW"), ("vddd_uw", "uW"), ("conservation_error_mv", "mV"),
    ], CORNERS),
    # The extracted array holds no kit capacitor, so the cap corner should not move it.
    ("array", "cts", [], [
        ("c_array_ff", "fF"), ("c_b7_ff", "fF"), ("ratio_pct", "%"),
    ], CROSSINGS),
]

# ------------------------------------------------------------------------------
# Rows of the configuration
# ------------------------------------------------------------------------------


def corners(path):
    """Each corner of the configuration and the files it includes, by name."""
    found = {}
    while path:
        config = tomllib.loads(Path(path).read_text())
        for corner in config.get("corner", []):
            found[corner["name"]] = corner
        path = config.get("include")
    return found


def rows(path):
    """Each row of the configuration and the files it includes, as figure: [(name, limits)]."""
    found = {}
    while path:
        config = tomllib.loads(Path(path).read_text())
        for row in config.get("spec", []):
            bars = [f"{word} {row[key]:g}" for word, key in (("at least", "min"), ("at most", "max")) if key in row]
            found.setdefault(row["figure"], []).append((row["name"], ", ".join(bars)))
        path = config.get("include")
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def command(bench, corner, extra, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
            "--out", str(out / f"{bench}-{corner}"), *extra]


def run(bench, corner, extra, out):
    """The command, the figures that signoff printed, its verdict on each row, and the reason for no figures."""
    words = command(bench, corner, extra, out)
    done = subprocess.run(words, capture_output=True, text=True)
    log = out / f"{bench}-{corner}.log"
    log.write_text(done.stdout + done.stderr)
    verdicts = dict(re.findall(r"(?m)^row (\S+), ([^:]+):", done.stdout))
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}: ")), None)
    if line is None:
        return words, {}, verdicts, f"signoff printed no figures (exit {done.returncode}, see {log})"
    figures = {}
    for name, value in re.findall(r"(\w+)=(\S+?)(?:,\s|$)", line.split(": ", 1)[1]):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = None
    if not figures:
        return words, {}, verdicts, line.split(": ", 1)[1]
    return words, figures, verdicts, ""


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + " with uncommitted changes" * bool(dirty)


def corner_table(found):
    lines = ["| Corner | Process | vdda (V) | vddd (V) | Temperature (C) | Passives |", "|---|---|---|---|---|---|"]
    for name in CORNERS:
        if name not in found:
            raise SystemExit(f"{CONFIG} and its includes define no corner {name}")
        corner = found[name]
        vddd = corner.get("params", {}).get("vddd", corner["vdd"])
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {vddd:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typical')} |")
    return lines


def table(results, limits):
    lines = ["| Block | Figure | Row and limit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    misses, broken = [], []
    for block, bench, _, figures, run_at in BENCHES:
        for name, unit in figures:
            # A row that signoff left out (the offset row under --samples 0) is not shown.
            held = [(row, bars) for row, bars in limits.get(f"{bench}.{name}", [])
                    if any(row in results[bench, corner][2] for corner in run_at)]
            cells = []
            for corner in CORNERS:
                if corner not in run_at:
                    cells.append("")
                    continue
                _, values, verdicts, fault = results[bench, corner]
                value = values.get(name)
                if fault or value is None:
                    cells.append("FAILED")
                    broken.append(f"{bench} at {corner}: {fault or f'{name} has no value'}")
                    continue
                text = f"{value:.5g}"
                for row, bars in held:
                    status = verdicts.get(row)
                    if status and not status.startswith(("met", "measured")):
                        text += f" ({status})"
                        misses.append(f"row {row} at {corner}: {bench}.{name} = {value:.5g} {unit} ({bars}), {status}")
                cells.append(text)
            label = f"{bench}.{name}" + f" ({unit})" * bool(unit)
            judged = "; ".join(f"{row}, {bars}" for row, bars in held) or "none"
            lines.append(f"| {block} | {label} | {judged} | " + " | ".join(cells) + " |")
    return lines, misses, list(dict.fromkeys(broken))


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings.")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    out = Path(args.out)
    runs = out / "runs"
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)

    made = commit()
    found = corners(CONFIG)
    jobs = [(bench, corner, extra) for _, bench, extra, _, run_at in BENCHES for corner in run_at]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {(bench, corner): pool.submit(run, bench, corner, extra, runs) for bench, corner, extra in jobs}
    results = {key: future.result() for key, future in futures.items()}

    lines, misses, broken = table(results, rows(CONFIG))
    text = ["# Block benches at the corner crossings", "",
            f"Generated by tools/crossings.py (make crossings) on commit {made}, with every analog block simulated from the flat extraction of its layout.",
            "Each verdict is signoff's on the row named beside the figure, and FAILED marks a run that gave no value.", "",
            "Table 1 gives the corners. The last four split the supplies: a corner's vdd sets vdda, and its parameter vddd the kit buffers.", "",
            *corner_table(found), "",
            "Table 2 gives every figure at every corner. The powerdown, wakeup and convert benches run at all eight, "
            "and the other benches at the first four alone, so their cells at the splits are empty.", "", *lines, "",
            "Table 3 gives the command that made each column of a bench.", "",
            "| Bench | Corner | Command |", "|---|---|---|"]
    text += [f"| {bench} | {corner} | `{' '.join(results[bench, corner][0])}` |" for bench, corner, _ in jobs]
    if misses or broken:
        text += ["", "Rows missed and runs failed:", ""] + [f"- {line}" for line in misses + broken]
    (out / "table.md").write_text("\n".join(text) + "\n")

    print("\n".join(text))
    return 1 if misses or broken else 0


if __name__ == "__main__":
    sys.exit(main())
