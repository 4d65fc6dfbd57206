#!/usr/bin/env python3
"""Harmonics of the tracked input and the lag of the boosted gates, from a tracking run."""
import argparse
import cmath
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import harmonics, runs, switch  # noqa: E402
from model.settling import ModelError  # noqa: E402

INPUT_HZ = 9.6875e6
START = 170e-9
PERIODS = 2
COLUMNS = ["time", "v(clk)", "v(inpsource)", "v(innsource)", "v(vinp)", "v(vinn)", "v(xdut.bp)", "v(xdut.bn)",
           "v(xdut.xp)", "v(xdut.xn)", "v(xdut.xinp.gate)", "v(xdut.xinn.gate)"]


def phasor(record, periods):
    """Complex amplitude of the fundamental of a whole-period record."""
    return 2 * np.fft.rfft(record)[periods] / len(record)


def gate_lag(gate, level, periods, frequency):
    """First-order lag of a boosted gate behind its input, from their fundamentals.

    The gate is taken to follow the input through g/(1 + s tau); the result is
    (tau, g).
    """
    follow = phasor(gate, periods) / phasor(level, periods)
    angle = cmath.phase(follow)
    if not -math.pi / 2 < angle <= 1e-3:
        raise ModelError(f"the gate leads its input by {math.degrees(angle):.2f} deg, so it has no lag")
    tau = max(0.0, -math.tan(angle)) / (2 * math.pi * frequency)
    return tau, abs(follow) * math.hypot(1.0, 2 * math.pi * frequency * tau)


def tracking(time, columns, frequency=INPUT_HZ, start=START, periods=PERIODS):
    """HD3 of the differential voltage across the sampling capacitors, and each gate's lag."""
    def record(values):
        return harmonics.whole_periods(time, values, frequency, start, periods)[0]

    if min(columns["v(clk)"][time >= start]) < 0.5 * max(columns["v(clk)"]):
        raise ModelError("the clock is not high over the whole tracking window")
    held = record((columns["v(xdut.bp)"] - columns["v(xdut.xp)"]) - (columns["v(xdut.bn)"] - columns["v(xdut.xn)"]))
    source = record(columns["v(inpsource)"] - columns["v(innsource)"])
    figures = {"tracking_hd3_dbc": harmonics.hd3_dbc(held, periods),
               "tracking_sndr_db": harmonics.sndr_db(held, periods),
               "tracking_gain": abs(phasor(held, periods) / phasor(source, periods))}
    for side in ("p", "n"):
        tau, share = gate_lag(record(columns[f"v(xdut.xin{side}.gate)"]), record(columns[f"v(vin{side})"]), periods,
                              frequency)
        figures[f"gate_lag_{side}_ps"] = 1e12 * tau
        figures[f"gate_share_{side}"] = share
    return figures


def delay_fit(time, columns, common_mode=0.6, frequency=INPUT_HZ, start=START, periods=PERIODS):
    """Tracking delay coefficients of the model, fitted to both sides over the whole periods."""
    def record(values):
        return harmonics.whole_periods(time, values, frequency, start, periods)[0]

    grid = harmonics.period_grid(frequency, start, periods)
    sources = [record(columns["v(inpsource)"]), record(columns["v(innsource)"])]
    across = [record(columns["v(xdut.bp)"] - columns["v(xdut.xp)"]),
              record(columns["v(xdut.bn)"] - columns["v(xdut.xn)"])]
    return switch.fit_delay(grid, sources, across, common_mode)


def read(path, frequency=INPUT_HZ, start=START, periods=PERIODS):
    columns = runs.columns(path, COLUMNS)
    return tracking(columns["time"], columns, frequency, start, periods)


def tracking_run(bench):
    """The tracking deck run by a command bench: its figures and the model's delay coefficients."""
    folder, _ = bench.deck("tracking", "benches/tracking.sp")
    columns = runs.columns(os.path.join(folder, "tracking.txt"), COLUMNS)
    return tracking(columns["time"], columns), delay_fit(columns["time"], columns)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waves", nargs="?", default="tracking.txt", help="wrdata file in the run folder")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = read(os.path.join(folder, args.waves))
    except ModelError as error:
        sys.exit(f"tracking: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
