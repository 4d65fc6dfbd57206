#!/usr/bin/env python3
"""Run the model_sine bench at the typical and fast corners and tabulate its figures in doc/sines.rst."""
import argparse
import datetime
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model import runs  # noqa: E402
from model.settling import ModelError  # noqa: E402

OUT = "build/sines"
CONFIG = "signoff/furlock.toml"
CORNERS = ("typical", "fast")
FIGURES = [
    ("hd3_dbc", "HD3 of the held output", "dBc"),
    ("sfdr_db", "SFDR of the held output", "dB"),
    ("sndr_db", "SNDR of the held output, no noise", "dB"),
    ("sampled_hd3_dbc", "HD3 across the sampling capacitors where the top plates float", "dBc"),
    ("tracking_hd3_dbc", "HD3 of the tracking run", "dBc"),
    ("model_tracking_hd3_dbc", "HD3 of the model's tracking", "dBc"),
    ("model_sndr_db", "SNDR of the model, no noise", "dB"),
    ("sndr_gap_db", "Difference of the model's SNDR from the transistors'", "dB"),
]


class SineError(Exception):
    pass


def run_corner(corner):
    out = f"{OUT}/{corner}"
    command = ["signoff", "sim", CONFIG, "model_sine", "--corner", corner, "--samples", "0", "-j", "1", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, OUT, f"{corner}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return corner


def read_figures(path):
    """The figures that one model_sine run printed; each of FIGURES must be there."""
    try:
        with open(path) as handle:
            found = runs.figures(handle.read())
        return dict(zip([f[0] for f in FIGURES], runs.require(found, [f[0] for f in FIGURES], path)))
    except (OSError, ModelError) as error:
        raise SineError(str(error))


def document(values, corners, command, day):
    lines = ["Sine runs", "=========", "",
             "A coherent full-scale sine of 9.375 MHz (15 cycles in 32 samples at 20 MS/s) runs through the",
             "whole circuit after four settling cycles, and a 9.6875 MHz sine is tracked with the clock",
             "stopped in track. The transient is noiseless. The model is built from the block runs at the same",
             "corner, its tracking delay is fitted to the tracking run and its top-plate term to the sampling run.",
             "CI runs the bench at the slow corner, and these corners are recorded here. The drawn amplifier is",
             "simulated from its extracted netlist and every other block from its schematic.", "",
             f"Run of {day}, by ``{command}``.", ""]
    header = ("Figure",) + tuple(corners) + ("Unit",)
    rows = [(about,) + tuple(f"{values[corner][name]:.2f}" for corner in corners) + (unit,)
            for name, about, unit in FIGURES]
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--doc", default="doc/sines.rst")
    args = parser.parse_args()

    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(run_corner, CORNERS))
    try:
        values = {}
        for corner in CORNERS:
            values[corner] = read_figures(os.path.join(ROOT, OUT, corner, "spec", "model_sine", corner, "command.log"))
    except SineError as error:
        sys.exit(f"sines: {error} (see {OUT}/*.log)")
    command = f"python3 tools/sines.py --jobs {args.jobs}"
    with open(os.path.join(ROOT, args.doc), "w") as handle:
        handle.write(document(values, CORNERS, command, datetime.date.today().isoformat()))
    print(f"sines: {', '.join(CORNERS)} written to {args.doc}")


if __name__ == "__main__":
    main()
