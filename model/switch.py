"""Tracking of the input through the 50 ohm source and the bootstrapped switch.

Until the top-plate switch opens, each bottom plate follows its input through the
source, the input switch and the top-plate switch into Cs, one delay (R_s + R_on +
R_top) Cs behind it. The switch's threshold moves with the input level. Its boosted
gate follows the input through a first-order lag, so the gate drive also drops with
the input's slope, and the on-resistance with it. The delay is therefore taken
against level and slope from a tracking run, where a static on-resistance sweep
sees the level alone.
"""
import numpy as np

from model import harmonics
from model.settling import ModelError

# points to a period in a model tracking record
PERIOD_POINTS = 256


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
    """Delay of the bottom plate behind its input from the static sweep, (R_s + R_on(v) + R_top) Cs."""
    return (source_resistance + on_resistance(level, levels, resistances) + top_resistance) * sampling_capacitance


def delay_terms(offset, slope):
    """Columns of the tracking delay: 1, level offset, its square, and slope."""
    offset = np.asarray(offset, dtype=float)
    return np.stack([np.ones_like(offset), offset, offset ** 2, np.asarray(slope, dtype=float)], axis=-1)


def lagging_delay(offset, slope, coefficients):
    """Tracking delay at a level offset from the common mode and a slope, d0 + d1 u + d2 u^2 + ds s.

    ds is the lag of the boosted gate seen through the on-resistance: a rising input
    lowers the gate drive, so the switch and the delay grow with the slope.
    """
    if len(coefficients) != 4 or not np.all(np.isfinite(coefficients)):
        raise ModelError("a tracking delay needs four finite coefficients")
    delay = delay_terms(offset, slope) @ np.asarray(coefficients, dtype=float)
    if np.any(delay <= 0):
        raise ModelError("the fitted tracking delay is not positive over the swing")
    return delay


def fit_delay(time, sources, tracked, common_mode):
    """Tracking delay coefficients from tracking-run waveforms of one or both sides.

    sources and tracked are lists of equal-length arrays: each side's input at the
    source and the voltage across its sampling capacitor, over whole periods. The
    capacitor voltage is scaled to the source's swing, and the source minus it is
    fitted as delay times the slope by least squares.
    """
    time = np.asarray(time, dtype=float)
    if len(sources) != len(tracked) or not sources or len(time) < 16 or np.any(np.diff(time) <= 0):
        raise ModelError("the tracking fit needs rising times and a source for each tracked side")
    rows, targets = [], []
    for source, across in zip(sources, tracked):
        source = np.asarray(source, dtype=float)
        across = np.asarray(across, dtype=float)
        if source.shape != time.shape or across.shape != time.shape:
            raise ModelError("every waveform of the tracking fit needs one value a time point")
        swing = source - source.mean()
        follow = across - across.mean()
        if np.std(follow) <= 0 or np.std(swing) <= 0:
            raise ModelError("a tracked side does not move")
        follow = follow * np.std(swing) / np.std(follow)
        slope = np.gradient(swing, time)
        # the slope half a delay back, so that the delay's square drops out of the fit
        rate = 0.5 * (slope + np.gradient(follow, time))
        # the last column takes up what is left of the gain, which is linear
        rows.append(np.column_stack([delay_terms(source - common_mode, slope) * rate[:, None], follow]))
        targets.append(swing - follow)
    matrix = np.concatenate(rows)
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale <= 0):
        raise ModelError("the tracking run does not separate level from slope")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix / scale, np.concatenate(targets), rcond=None)
    coefficients = coefficients / scale
    if rank < 5:
        raise ModelError("the tracking run does not separate level from slope")
    return [float(c) for c in coefficients[:4]]


def sampled_input(times, amplitude, frequency, common_mode, levels, resistances,
                  source_resistance, top_resistance, sampling_capacitance, delay=None, extra=0.0):
    """Differential charge sampled at times for a sine of peak amplitude (differential).

    Each side is read one tracking delay before the sampling instant. With delay
    coefficients from a tracking run the delay follows that side's level and slope,
    otherwise the static sweep at its level. extra is added to both sides' delay,
    one value an instant or one for all.
    """
    times = np.asarray(times, dtype=float)
    phase = 2 * np.pi * frequency
    total = 0.0
    for sign in (1, -1):
        offset = sign * 0.5 * amplitude * np.sin(phase * times)
        if delay is None:
            late = tracking_delay(common_mode + offset, levels, resistances, source_resistance, top_resistance,
                                  sampling_capacitance)
        else:
            slope = sign * 0.5 * amplitude * phase * np.cos(phase * times)
            late = lagging_delay(offset, slope, delay)
        total = total + np.sin(phase * (times - late - extra))
    return 0.5 * amplitude * total


def tracking_hd3_dbc(amplitude, frequency, delay):
    """Third harmonic of the model's tracked differential input over one period, as a tracking run reads it."""
    times = np.arange(PERIOD_POINTS) / (PERIOD_POINTS * frequency)
    tracked = sampled_input(times, amplitude, frequency, 0.0, None, None, 0.0, 0.0, 0.0, delay)
    return harmonics.hd3_dbc(tracked, 1)
