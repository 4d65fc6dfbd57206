#!/usr/bin/env python3
"""Held differential outputs of the holds after the clock starts from rest.

Reads a wrdata file (wr_singlescale, wr_vecnames) with v(clk), v(voutp) and
v(voutn). The held output is read at each rising clock edge, where the hold
ends, found where clk crosses half its largest value. The last hold of the run
is taken as the settled one, and each earlier hold is compared with it.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

# half an LSB of the 0.8 Vpp differential full scale, in mV
HALF_LSB_MV = 0.39
# fewest holds after the first that make the last one a settled reference
MIN_HOLDS = 4


class InputError(Exception):
    pass


def column(waves, name):
    if name not in waves:
        raise InputError(f"no column {name}")
    return waves[name]


def rising_edges(time, clock, start):
    """Times after start where clock rises through half its largest value."""
    level = 0.5 * max(clock)
    if level <= 0:
        raise InputError("the clock never rises above 0 V")
    edges = []
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = clock[index - 1], clock[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def value_at(time, values, t):
    """Linear interpolation of values at time t, which lies inside the run."""
    for index in range(1, len(time)):
        if time[index] >= t:
            fraction = (t - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise InputError(f"time {t:g} s is past the end of the run")


def held_outputs(waves, start=0.0):
    """Differential output at the end of each hold after start, in V."""
    time = column(waves, "time")
    edges = rising_edges(time, column(waves, "v(clk)"), start)
    if len(edges) < MIN_HOLDS + 1:
        raise InputError(f"{len(edges)} holds end in the run, fewer than {MIN_HOLDS + 1}")
    positive = column(waves, "v(voutp)")
    negative = column(waves, "v(voutn)")
    return [(t, value_at(time, positive, t) - value_at(time, negative, t)) for t in edges]


def first_valid(errors_mv, limit=HALF_LSB_MV):
    """Number, from 1, of the first hold from which every error is within limit."""
    valid = len(errors_mv) + 1
    for index in range(len(errors_mv) - 1, -1, -1):
        if errors_mv[index] > limit:
            break
        valid = index + 1
    return valid


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waves", help="wrdata file, relative to the run folder")
    parser.add_argument("--name", default="restart", help="prefix of the printed figures")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = wrdata.read(os.path.join(folder, args.waves))
        holds = held_outputs(waves)
    except (InputError, wrdata.WrdataError) as error:
        sys.exit(f"restart: {error}")
    settled = holds[-1][1]
    errors = [1000 * abs(value - settled) for _, value in holds[:-1]]
    for number, ((t, value), error) in enumerate(zip(holds, errors + [0.0]), 1):
        print(f"hold {number} ends at {t * 1e9:.2f} ns: {value:.6f} V, {error:.4f} mV from the last")
    print(f"{args.name}_error_mv = {errors[0]:.4f}")
    print(f"{args.name}_valid_hold = {first_valid(errors)}")


if __name__ == "__main__":
    main()
