#!/usr/bin/env python3
"""Charge left on the sampling capacitors as the top-plate switches open, from a clocked sampling run."""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
import sine  # noqa: E402
from model import runs, sampling  # noqa: E402
from model.settling import ModelError  # noqa: E402

INPUT_HZ = 8.75e6
COLUMNS = ["time", "v(clk)", "v(xdut.p1e)", "v(inpsource)", "v(innsource)", "v(xdut.bp)", "v(xdut.bn)",
           "v(xdut.xp)", "v(xdut.xn)"]

# The top-plate level is read this long before p1e falls and the charge this long
# after, clear of the edge, which the run resolves to 50 ps.
READ_OFFSET = 0.5e-9


def sampled_cycles(columns, feedback_factor):
    """One row a sampling instant: track time, input, its slope, input at the start of track, top level, charge.

    The charge is read as a voltage, (Q_p - Q_n)/Cs. Once p1e has fallen the
    top-plate parasitics keep their share of it, so the charge is the voltage
    across Cs less (1/beta - 1) times the top plates' differential voltage.
    """
    if not 0 < feedback_factor <= 1:
        raise ModelError(f"feedback factor {feedback_factor} is out of range")
    time = columns["time"]
    source = columns["v(inpsource)"] - columns["v(innsource)"]
    top = columns["v(xdut.xp)"] - columns["v(xdut.xn)"]
    charge = (columns["v(xdut.bp)"] - columns["v(xdut.bn)"]) - top / feedback_factor
    level = 0.5 * (columns["v(xdut.xp)"] + columns["v(xdut.xn)"])
    rises = sine.edges(time, columns["v(clk)"], time[0], True)
    rows = []
    for fall in sine.edges(time, columns["v(xdut.p1e)"], time[0], False):
        before = [rise for rise in rises if rise < fall]
        if not before or fall + READ_OFFSET > time[-1]:
            continue
        slope = (runs.interpolate(time, source, fall + 0.1e-9) - runs.interpolate(time, source, fall - 0.1e-9)) / 0.2e-9
        rows.append([fall - before[-1], runs.interpolate(time, source, fall), slope,
                     runs.interpolate(time, source, before[-1]), runs.interpolate(time, level, fall - READ_OFFSET),
                     runs.interpolate(time, charge, fall + READ_OFFSET)])
    if len(rows) < sampling.MIN_CYCLES + 2:
        raise ModelError(f"the sampling run gives {len(rows)} sampled cycles, {sampling.MIN_CYCLES + 2} needed")
    return np.array(rows)


def top_plate_term(columns, feedback_factor):
    """The model's top-plate term and its figures from a sampling run's waveforms."""
    rows = sampled_cycles(columns, feedback_factor)
    track, inputs, slopes, starts, levels, charges = rows.T
    memory, step_gain, held_gain = sampling.fit_top_level(levels, starts, inputs)
    term = sampling.TopPlateTerm(memory=memory, step_gain=step_gain, held_gain=held_gain,
                                 delay_slope=sampling.fit_delay_slope(charges, inputs, slopes, levels),
                                 track_time=float(np.mean(track)))
    term.check()
    figures = {"top_memory": memory, "top_step_gain": step_gain, "top_held_gain": held_gain,
               "top_delay_slope_ps_per_mv": 1e9 * term.delay_slope, "top_level_spread_mv": 1e3 * np.std(levels[2:]),
               "track_ns": 1e9 * term.track_time}
    return term, figures


def sampling_run(bench, feedback_factor):
    """The sampling deck run by a command bench: the top-plate term and its figures."""
    folder, _ = bench.deck("sampling", "benches/sampling.sp")
    return top_plate_term(runs.columns(os.path.join(folder, "sampling.txt"), COLUMNS), feedback_factor)
