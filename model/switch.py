"""Tracking of the input through the 50 ohm source and the bootstrapped switch.

Until the top-plate switch opens, each bottom plate follows its input through the
source, the input switch and the top-plate switch into Cs. The bootstrapped
switch keeps its gate-source voltage, but its threshold moves with the input
level, so the delay of each side depends on where the signal is.
"""
import numpy as np

from model.settling import ModelError


def on_resistance(level, levels, resistances):
    """Bootstrapped switch on-resistance at the input level, interpolated from a sweep."""
    levels = np.asarray(levels, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if len(levels) < 2 or len(levels) != len(resistances) or np.any(np.diff(levels) <= 0):
        raise ModelError("the on-resistance sweep needs two or more increasing levels")
    if np.any(resistances <= 0):
        raise ModelError("on-resistance must be positive")
    level = np.asarray(level, dtype=float)
    if np.any(level < levels[0] - 1e-9) or np.any(level > levels[-1] + 1e-9):
        raise ModelError("input level outside the measured on-resistance sweep")
    return np.interp(level, levels, resistances)


def tracking_delay(level, levels, resistances, source_resistance, top_resistance, sampling_capacitance):
    """Delay of the bottom plate behind its input, (R_s + R_on(v) + R_top) Cs."""
    return (source_resistance + on_resistance(level, levels, resistances) + top_resistance) * sampling_capacitance


def sampled_input(times, amplitude, frequency, common_mode, levels, resistances,
                  source_resistance, top_resistance, sampling_capacitance):
    """Differential charge sampled at times for a sine of peak amplitude (differential).

    Each side is read one tracking delay before the sampling instant, with the delay
    taken at that side's level.
    """
    times = np.asarray(times, dtype=float)
    phase = 2 * np.pi * frequency
    positive = common_mode + 0.5 * amplitude * np.sin(phase * times)
    negative = common_mode - 0.5 * amplitude * np.sin(phase * times)
    late_positive = tracking_delay(positive, levels, resistances, source_resistance, top_resistance,
                                   sampling_capacitance)
    late_negative = tracking_delay(negative, levels, resistances, source_resistance, top_resistance,
                                   sampling_capacitance)
    return 0.5 * amplitude * (np.sin(phase * (times - late_positive)) + np.sin(phase * (times - late_negative)))
