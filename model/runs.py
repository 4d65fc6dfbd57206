"""Figures and waveforms that the block runs leave behind."""
import re

import numpy as np

from model.settling import ModelError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def figures(text):
    """Every 'name = value' line of a run's output; a value that is no number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"unparsed value {value!r} for {name}")
    return found


def require(found, names, run):
    """The named figures, which must all be present and finite."""
    missing = [n for n in names if n not in found or not np.isfinite(found[n])]
    if missing:
        raise ModelError(f"{run}: no {', '.join(missing)} in the output")
    return [found[n] for n in names]


def columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}")
    if header != list(names):
        raise ModelError(f"{path}: header {' '.join(header)} is not {' '.join(names)}")
    if data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: too few rows, wrong width or values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: the first column does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossing_time(time, values, level, after, rising=True):
    """First time after 'after' where values cross level in the given direction."""
    time = np.asarray(time)
    values = np.asarray(values)
    for k in range(max(1, np.searchsorted(time, after)), len(time)):
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a)
    raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def interpolate(time, values, at):
    """Value at a time inside the record."""
    time = np.asarray(time)
    if not time[0] <= at <= time[-1]:
        raise ModelError(f"{at:g} s lies outside the record")
    return float(np.interp(at, time, values))


def spice_time(text):
    """A time as a deck writes it (50n, 3e-9)."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower().rstrip("s")
    try:
        if text and text[-1] in scales:
            return float(text[:-1]) * scales[text[-1]]
        return float(text)
    except ValueError:
        raise ModelError(f"not a time: {text!r}")
