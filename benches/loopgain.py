"""Loop gain by Tian's double injection, and phase margin from it.

Tian's method (M. Tian et al., Striving for Small-Signal Stability, IEEE
Circuits and Devices Magazine, 2001) keeps the loading of the broken node: a
0 V source is placed in series with the loop and a 0 A current source at its
driving side x.  With the voltage source driven alone (run 1) and the current
source driven alone (run 2), and with v the voltage at x and i the current
through the series source, the loop gain is

    T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))
"""
import math


class LoopError(Exception):
    pass


def tian(v1, i1, v2, i2):
    """Return ratio from the two injection runs (complex values, one frequency)."""
    denominator = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if denominator == 0:
        raise LoopError("degenerate injection: no signal came back")
    return -1 / (1 - 1 / denominator)


def unwrap_degrees(phases):
    out = []
    offset = 0.0
    previous = None
    for phase in phases:
        if previous is not None:
            step = phase + offset - previous
            while step > 180:
                offset -= 360
                step -= 360
            while step < -180:
                offset += 360
                step += 360
        value = phase + offset
        out.append(value)
        previous = value
    return out


def phase_margin(frequencies, gains):
    """Phase margin in degrees at the first unity crossing of |T|.

    The loop must have |T| above one at the lowest frequency, and a crossing
    inside the sweep; otherwise the margin is undefined and this fails.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise LoopError("sweep is empty or its columns differ in length")
    magnitudes = [abs(g) for g in gains]
    if any(math.isnan(m) for m in magnitudes):
        raise LoopError("loop gain has NaN points")
    if magnitudes[0] <= 1:
        raise LoopError(f"loop gain {magnitudes[0]:.3g} at {frequencies[0]:.3g} Hz is not above one")
    phases = unwrap_degrees([math.degrees(math.atan2(g.imag, g.real)) for g in gains])
    turns = math.floor((phases[0] + 180) / 360)
    phases = [p - 360 * turns for p in phases]
    if abs(phases[0]) > 90:
        raise LoopError(f"loop gain starts at {phases[0]:.0f} degrees, so the feedback is positive")
    for k in range(1, len(magnitudes)):
        if magnitudes[k] <= 1 < magnitudes[k - 1]:
            a = math.log10(magnitudes[k - 1])
            b = math.log10(magnitudes[k])
            share = a / (a - b)
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            frequency = 10 ** (math.log10(frequencies[k - 1])
                               + share * (math.log10(frequencies[k]) - math.log10(frequencies[k - 1])))
            return 180 + phase, frequency
    raise LoopError("loop gain never falls through one inside the sweep")
