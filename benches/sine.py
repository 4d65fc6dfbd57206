#!/usr/bin/env python3
"""HD3, SFDR and SNDR of the held output of a coherent sine run."""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import harmonics, runs  # noqa: E402
from model.settling import ModelError  # noqa: E402

COUNT = 32
CYCLES = 15
FIRST_READ = 245e-9
COLUMNS = ["time", "v(clk)", "v(xdut.p1e)", "v(voutp)", "v(voutn)", "v(xdut.bp)", "v(xdut.bn)", "v(xdut.xp)",
           "v(xdut.xn)"]


def edges(time, values, after, rising):
    """Every crossing of half the largest value after a time, in one direction."""
    time = np.asarray(time)
    values = np.asarray(values) - 0.5 * np.max(values)
    before, now = values[:-1], values[1:]
    found = (before < 0) & (now >= 0) if rising else (before > 0) & (now <= 0)
    index = np.nonzero(found)[0]
    at = time[index] - before[index] * (time[index + 1] - time[index]) / (now[index] - before[index])
    return [float(t) for t in at if t > after]


def held_samples(columns, count=COUNT, first=FIRST_READ):
    """Held differential output at the end of each hold, and the differential charge sampled before it.

    The hold ends where the clock rises. The sampled value is the differential
    voltage across the sampling capacitors where p1e falls and the top plates float.
    """
    time = columns["time"]
    ends = edges(time, columns["v(clk)"], first, True)
    if len(ends) < count:
        raise ModelError(f"{len(ends)} holds end after {first:g} s, {count} needed")
    ends = ends[:count]
    output = columns["v(voutp)"] - columns["v(voutn)"]
    across = (columns["v(xdut.bp)"] - columns["v(xdut.xp)"]) - (columns["v(xdut.bn)"] - columns["v(xdut.xn)"])
    held = np.array([runs.interpolate(time, output, at) for at in ends])
    sampled = []
    for at in ends:
        floats = [t for t in edges(time, columns["v(xdut.p1e)"], at - 50e-9, False) if t < at]
        if not floats:
            raise ModelError(f"no fall of p1e in the cycle ending at {at:g} s")
        sampled.append(runs.interpolate(time, across, floats[0]))
    return held, np.array(sampled)


def sine_figures(held, sampled, cycles=CYCLES):
    return {"hd3_dbc": harmonics.hd3_dbc(held, cycles), "sfdr_db": harmonics.sfdr_db(held, cycles),
            "sndr_db": harmonics.sndr_db(held, cycles), "sampled_hd3_dbc": harmonics.hd3_dbc(sampled, cycles),
            "sampled_sndr_db": harmonics.sndr_db(sampled, cycles)}


def read(path):
    held, sampled = held_samples(runs.columns(path, COLUMNS))
    return sine_figures(held, sampled), held


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waves", nargs="?", default="sine.txt", help="wrdata file in the run folder")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, _ = read(os.path.join(folder, args.waves))
    except ModelError as error:
        sys.exit(f"sine: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
