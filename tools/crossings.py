#!/usr/bin/env python3
"""Run the shortest bench of each block at every crossing of the specification's ranges.

Each crossing is a corner of its own in build/crossings/crossings.toml, which
includes signoff/furlock.toml, and is run by one `signoff sim`, so every row is
judged by signoff at that crossing alone.  The rows and their status go into
doc/crossings.rst.
"""
import argparse
import datetime
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
OUT = "build/crossings"
CONFIG = f"{OUT}/crossings.toml"

# shortest bench of each block; hold is the shortest whole-circuit run
BENCHES = {
    "ota_ac": "ota, bias",
    "loops": "ota with its boosters and CMFB, in the hold configuration",
    "noise": "hold configuration",
    "switches": "bootstrap",
    "sampler_switches": "sampler",
    "cmfb_switches": "ota switches",
    "clkgen": "clkgen",
    "hold": "whole circuit",
}

# the tracking run goes where the input switch's on-resistance is highest
TRACKING_POINT = "ss_wcs_1v08_85"
TRACKING = """\
[[bench]]
name = "tracking"
deck = "benches/tracking.sp"
post = "python3 benches/tracking.py tracking.txt"

[[spec]]
name = "tracking_hd3_crossing"
figure = "tracking.tracking_hd3_dbc"
max = -76
unit = "dBc"
corners = ["{point}"]
reason = "the input switch's on-resistance is highest on the slow process, hot, at the low supply"
about = "Third harmonic of the tracked input, full-scale 9.6875 MHz sine, clock stopped in track"
"""

# switch stress is judged on the fast process at the high supply, at both temperatures and with both
# passive corners, because the boost ratio rises with the capacitors
STRESS = {
    "bootstrap": "bootstrapped switches, whole circuit, full-scale steps in hold and in track",
    "clock_start": "bootstrapped switches, whole circuit, clock started from rest and a 20 ns supply ramp",
    "clock_late": "bootstrapped switches, whole circuit, every node from 0 V, clock started 3 us after the supplies",
}
STRESS_POINTS = ("ff_bcs_1v32_85", "ff_bcs_1v32_m40", "ff_wcs_1v32_85", "ff_wcs_1v32_m40")

PROCESSES = {"ss": "wcs", "ff": "bcs"}
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40, 85)


class CrossingError(Exception):
    pass


def crossings():
    """(name, process, passives, vdd, temp): each process with its own and the other passives."""
    out = []
    for process, own in PROCESSES.items():
        other = "bcs" if own == "wcs" else "wcs"
        for passives in (own, other):
            for vdd in SUPPLIES:
                for temp in TEMPERATURES:
                    name = f"{process}_{passives}_{vdd:.2f}_{temp}".replace(".", "v").replace("-", "m")
                    out.append((name, process, passives, vdd, temp))
    return out


def config_text(points):
    lines = ['include = "signoff/furlock.toml"', ""]
    if any(point[0] == TRACKING_POINT for point in points):
        lines.append(TRACKING.format(point=TRACKING_POINT))
    for name, process, passives, vdd, temp in points:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"',
                  f"params = {{dvdd = {vdd}}}", ""]
    return "\n".join(lines)


def benches_at(name):
    return (list(BENCHES) + (["tracking"] if name == TRACKING_POINT else [])
            + (list(STRESS) if name in STRESS_POINTS else []))


def run_point(name, benches):
    out = f"{OUT}/{name}"
    command = ["signoff", "sim", CONFIG, *benches, "--corner", name, "--samples", "0", "-j", "1",
               "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, OUT, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return name, result.returncode


def read_table(path):
    """Rows of a signoff table.md: (about, limit, worst, unit, status)."""
    rows = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CrossingError(f"{path}: {error}")
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise CrossingError(f"{path}: no table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise CrossingError(f"{path}: unparsed row {line!r}")
        about, limit, worst, unit, _where, _least, _greatest, status = cells
        rows.append((about, limit, worst, unit, status))
    if not rows:
        raise CrossingError(f"{path}: no rows")
    return rows


def rst_table(header, rows):
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        out.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    out.append(rule)
    return out


def document(points, tables, command, day):
    lines = ["Crossings", "=========", "",
             "The shortest bench of each block was run once at every crossing of the specification's",
             "ranges: ss and ff, each at 1.08 V and 1.32 V, each at -40 C and 85 C, with the corner's own",
             "passives and with the opposite ones, dvdd equal to avdd. Every row of the configuration that",
             "these benches feed is judged by signoff at each crossing alone, without mismatch samples.",
             "The drawn blocks (ota, bootstrap, sampler and cmkeep) ran as extracted wherever a bench's",
             "circuit holds them, which signoff's status still labels \"on the schematic\"; bias and",
             "clkgen are simulated from their schematics.", "",
             f"Run of {day}, by ``{command}``.", ""]
    lines += ["Benches", "-------", ""]
    lines += rst_table(("Bench", "Block"), sorted(BENCHES.items()) + [
        ("tracking", f"whole circuit, clock stopped in track, at {TRACKING_POINT} alone")] + [
        (bench, f"{block}, at ff and 1.32 V alone") for bench, block in sorted(STRESS.items())]) + [""]
    misses = []
    for name, process, passives, vdd, temp in points:
        title = f"{process}, {passives} passives, {vdd:.2f} V, {temp} C"
        lines += [title, "-" * len(title), ""]
        rows = []
        for about, limit, worst, unit, status in tables[name]:
            rows.append((about, limit, f"{worst} {unit}".strip(), status))
            if not status.startswith("met"):
                misses.append((title, about, f"{worst} {unit}".strip(), status))
        lines += rst_table(("Row", "Limit", "Value", "Status"), rows) + [""]
    lines += ["Misses", "------", ""]
    if misses:
        lines += rst_table(("Crossing", "Row", "Value", "Status"), misses)
    else:
        lines.append("Every row was met at every crossing.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--doc", default="doc/crossings.rst")
    args = parser.parse_args()

    points = crossings()
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with open(os.path.join(ROOT, CONFIG), "w") as handle:
        handle.write(config_text(points))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda point: run_point(point[0], benches_at(point[0])), points))

    tables = {}
    failed = []
    for name, code in results:
        try:
            tables[name] = read_table(os.path.join(ROOT, OUT, name, "spec", "table.md"))
        except CrossingError as error:
            failed.append(f"{name}: {error} (signoff sim exited with {code}, see {OUT}/{name}.log)")
    if failed:
        sys.exit("crossings: " + "; ".join(failed))
    command = f"make crossings (python3 tools/crossings.py --jobs {args.jobs})"
    with open(os.path.join(ROOT, args.doc), "w") as handle:
        handle.write(document(points, tables, command, datetime.date.today().isoformat()))
    print(f"crossings: {len(points)} crossings written to {args.doc}")


if __name__ == "__main__":
    main()
