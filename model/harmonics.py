"""Harmonics of coherent records: HD3, SFDR and SNDR of held samples and of tracked waveforms."""
import math

import numpy as np

from model.settling import ModelError


def check_record(samples, cycles):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8 or not np.all(np.isfinite(samples)):
        raise ModelError("a record needs eight or more finite samples")
    if int(cycles) != cycles or not 0 < cycles < len(samples) / 2:
        raise ModelError(f"{cycles} cycles do not fit below half of {len(samples)} samples")
    return samples, int(cycles)


def harmonic_bin(order, cycles, count):
    """Bin of a harmonic in a coherent record, folded about the sample rate."""
    index = (order * cycles) % count
    return count - index if index > count / 2 else index


def power_bins(samples):
    power = np.abs(np.fft.rfft(samples)) ** 2
    if len(samples) % 2 == 0:
        power[1:-1] *= 2
    else:
        power[1:] *= 2
    return power


def fundamental(samples, cycles):
    """Power of the signal bin, which must hold a signal."""
    samples, cycles = check_record(samples, cycles)
    power = power_bins(samples)
    if power[cycles] <= 0 or power[cycles] < 1e3 * np.median(power[1:]):
        raise ModelError("the signal bin holds no sine")
    return samples, cycles, power


def hd3_dbc(samples, cycles):
    """Third harmonic against the fundamental, in dBc."""
    samples, cycles, power = fundamental(samples, cycles)
    third = power[harmonic_bin(3, cycles, len(samples))]
    return 10 * math.log10(max(third, 1e-30 * power[cycles]) / power[cycles])


def sfdr_db(samples, cycles):
    """Fundamental against the largest other bin but dc, in dB."""
    samples, cycles, power = fundamental(samples, cycles)
    rest = np.delete(power[1:], cycles - 1)
    return 10 * math.log10(power[cycles] / max(rest.max(), 1e-30 * power[cycles]))


def sndr_db(samples, cycles):
    """Fundamental against every other bin but dc, in dB."""
    samples, cycles, power = fundamental(samples, cycles)
    rest = power[1:].sum() - power[cycles]
    return 10 * math.log10(power[cycles] / max(rest, 1e-30 * power[cycles]))


def period_grid(frequency, start, periods, points=256):
    """Times of a record of whole periods from start, points to a period."""
    return start + np.arange(int(periods) * points) / (points * frequency)


def whole_periods(time, values, frequency, start, periods, points=256):
    """A waveform resampled over whole periods from start, points to a period.

    The resampled record holds exactly periods cycles of the signal, so its
    harmonics fall in whole bins.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ModelError("time and values must be columns of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)) or np.any(np.diff(time) <= 0):
        raise ModelError("time must increase and every value must be finite")
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise ModelError("a whole number of periods of a positive frequency is needed")
    end = start + periods / frequency
    if start < time[0] or end > time[-1] + 1e-15:
        raise ModelError(f"{periods} periods from {start:g} s run past the record")
    grid = period_grid(frequency, start, periods, points)
    if np.max(np.diff(time[(time >= start) & (time <= end)]), initial=0.0) > 1 / (points * frequency):
        raise ModelError("the record's time step is too coarse for the resampled grid")
    return np.interp(grid, time, values), int(periods)
