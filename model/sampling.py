"""Top-plate level in track, and what it leaves in the charge sampled.

During track the top-plate switches tie both top plates to vcmi, a
diode-connected PMOS with its decoupling capacitor. Every track phase starts
with a kick to vcmi, because the top plates arrive at the amplifier's input
common mode of the previous hold and the bottom plates step from the held
sample to the input. vcmi keeps part of each kick into the next cycle, so its
level in track moves from sample to sample with the square of the held sample
and of that step:

    x[k] = c + a x[k-1] + b_step (u[k] - v[k-1])^2 + b_held v[k-1]^2

with v[k] the differential input at the k-th sampling instant and u[k] the
input where its track phase starts. The top-plate switches have little
overdrive at slow, so their resistance, and the tracking delay with it, rise
with that level by a fixed delay slope. The differential current at the
input's slope then leaves a third harmonic in the sampled charge that a
tracking run with the clock stopped never sees.
"""
from dataclasses import dataclass, asdict
import math

import numpy as np

from model.settling import ModelError

# fewest cycles a sampling run must give after the two it starts with
MIN_CYCLES = 6


@dataclass
class TopPlateTerm:
    memory: float
    step_gain: float
    held_gain: float
    delay_slope: float
    track_time: float

    def check(self):
        values = asdict(self)
        if not all(math.isfinite(v) for v in values.values()):
            raise ModelError(f"top-plate term is not finite: {values}")
        if not -1 < self.memory < 1:
            raise ModelError(f"top-plate memory {self.memory:.3f} does not decay from cycle to cycle")
        if self.track_time <= 0:
            raise ModelError("the track phase must be positive")


def kick_terms(present_start, previous):
    """Columns of the kick: the step at the start of track and the held sample, both squared."""
    present_start = np.asarray(present_start, dtype=float)
    previous = np.asarray(previous, dtype=float)
    return np.stack([(present_start - previous) ** 2, previous ** 2], axis=-1)


def check_cycles(*columns):
    columns = [np.asarray(c, dtype=float) for c in columns]
    length = len(columns[0])
    if any(c.ndim != 1 or len(c) != length for c in columns):
        raise ModelError("every column of a sampling run needs one value a cycle")
    if length < MIN_CYCLES + 2:
        raise ModelError(f"{length} sampled cycles, at least {MIN_CYCLES + 2} needed")
    if not all(np.all(np.isfinite(c)) for c in columns):
        raise ModelError("a sampling run holds values that are not finite")
    return columns


def fit_top_level(levels, starts, inputs):
    """(memory, step gain, held gain) of the top-plate level from a sampling run.

    levels, starts and inputs hold one value a cycle: the top-plate common mode
    just before the top-plate switches open, the differential input where the
    track phase started and the differential input at the sampling instant. The
    first cycle only gives the level before the second, so the fit starts there.
    """
    levels, starts, inputs = check_cycles(levels, starts, inputs)
    if np.std(levels[1:]) <= 0:
        raise ModelError("the top-plate level does not move in the sampling run")
    matrix = np.column_stack([np.ones(len(levels) - 1), levels[:-1], kick_terms(starts[1:], inputs[:-1])])
    scale = np.linalg.norm(matrix, axis=0)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix / scale, levels[1:], rcond=None)
    if rank < matrix.shape[1]:
        raise ModelError("the sampling run does not separate the kick from the level it decays from")
    coefficients = coefficients / scale
    return float(coefficients[1]), float(coefficients[2]), float(coefficients[3])


def fit_delay_slope(charges, inputs, slopes, levels):
    """Rise of the tracking delay with the top-plate level, in s/V.

    The charge left on Cs, as a voltage, is fitted as g v - d s - k s (x - mean x)
    over the cycles, v being the input at the instant, s its slope and x the
    top-plate level, and k is returned.
    """
    charges, inputs, slopes, levels = check_cycles(charges, inputs, slopes, levels)
    swing = levels - levels.mean()
    if np.std(swing) <= 0 or np.std(slopes) <= 0:
        raise ModelError("the sampling run does not move the top-plate level and the slope")
    matrix = np.column_stack([inputs, slopes, slopes * swing])
    scale = np.linalg.norm(matrix, axis=0)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix / scale, charges, rcond=None)
    if rank < 3:
        raise ModelError("the sampling run does not separate the top-plate level from the slope")
    return -float(coefficients[2] / scale[2])


def top_levels(term, amplitude, frequency, times):
    """Top-plate level at each sampling instant, less its mean, for a sine of peak differential amplitude.

    The record is taken as periodic, as a coherent record is, so the level of
    the first sample already carries the kicks of the last ones.
    """
    term.check()
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 2 or not np.allclose(np.diff(times), times[1] - times[0]) \
            or times[1] <= times[0]:
        raise ModelError("top-plate levels need two or more evenly spaced sampling instants")
    phase = 2 * np.pi * frequency
    starts = amplitude * np.sin(phase * (times - term.track_time))
    previous = amplitude * np.sin(phase * (times - (times[1] - times[0])))
    kicks = kick_terms(starts, previous) @ np.array([term.step_gain, term.held_gain])
    count = len(times)
    powers = term.memory ** np.arange(count)
    level = np.dot(powers, kicks[::-1]) / (1 - term.memory ** count)
    levels = np.empty(count)
    for index in range(count):
        level = term.memory * level + kicks[index]
        levels[index] = level
    return levels - levels.mean()


def extra_delay(term, amplitude, frequency, times):
    """Change of the tracking delay at each sampling instant from the top-plate level."""
    return term.delay_slope * top_levels(term, amplitude, frequency, times)
