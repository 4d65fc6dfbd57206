"""Settling of the flip-around hold loop around the gain-boosted OTA.

Symbols follow the gain-boosting analysis of Operational Transconductance
Amplifier Design for a 16-bit Pipelined ADC (section II): the open-loop gain
A_OL, the feedback factor beta and the unity-gain frequency f_u, with the
closed-loop time constant tau = 1/(2 pi beta f_u). The booster of section
III.D multiplies the output resistance only up to its own unity-gain
frequency, which leaves a pole-zero doublet there.
"""
import math

import numpy as np


class ModelError(Exception):
    pass


def static_error(feedback_factor, open_loop_gain):
    """Relative error of the settled output, 1/(1 + beta A_OL)."""
    if not 0 < feedback_factor <= 1 or open_loop_gain <= 0:
        raise ModelError("feedback factor must lie in (0, 1] and the gain must be positive")
    return 1 / (1 + feedback_factor * open_loop_gain)


def time_constant(feedback_factor, unity_gain_frequency):
    """Closed-loop time constant 1/(2 pi beta f_u) of a single-pole loop."""
    if not 0 < feedback_factor <= 1 or unity_gain_frequency <= 0:
        raise ModelError("feedback factor and unity-gain frequency must be positive")
    return 1 / (2 * math.pi * feedback_factor * unity_gain_frequency)


def single_pole_error(time, tau):
    """Remaining share of a step after time, exp(-t/tau)."""
    return np.exp(-np.asarray(time, dtype=float) / tau)


def amplifier_gain(frequency, unity_gain_frequency, open_loop_gain, nondominant_pole,
                   doublet_frequency=None, doublet_spacing=0.0):
    """Open-loop gain A(j 2 pi f) of the model amplifier.

    A(s) = A_OL / (1 + s A_OL/w_u) / (1 + s/w_p2) * (s (1 - e) + w_d)/(s + w_d), where
    the doublet's pole w_d sits at the booster's unity-gain frequency and its zero at
    w_d/(1 - e), e being the spacing.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    wu = 2 * math.pi * unity_gain_frequency
    gain = open_loop_gain / (1 + s * open_loop_gain / wu) / (1 + s / (2 * math.pi * nondominant_pole))
    if doublet_frequency:
        wd = 2 * math.pi * doublet_frequency
        gain = gain * (s * (1 - doublet_spacing) + wd) / (s + wd)
    return gain


def unity_gain_frequency(crossing, feedback_factor, open_loop_gain, nondominant_pole,
                         doublet_frequency=None, doublet_spacing=0.0):
    """The f_u whose loop gain beta A crosses one at the measured crossing frequency."""
    if crossing <= 0:
        raise ModelError("the loop crossing must be a positive frequency")
    estimate = crossing / feedback_factor
    for _ in range(50):
        loop = feedback_factor * abs(amplifier_gain(crossing, estimate, open_loop_gain, nondominant_pole,
                                                    doublet_frequency, doublet_spacing))
        if abs(loop - 1) < 1e-12:
            break
        estimate /= loop
    return estimate


SPACING_RESOLUTION = 0.01


def doublet_spacing(midband_product, crossing, nondominant_pole, doublet_frequency):
    """Spacing e of the doublet from the measured loop gain.

    midband_product is |T| f well below the doublet, where the loop is an integrator of
    unity-gain frequency beta f_u. At the crossing |T| = 1, so the doublet's magnitude
    there is crossing |1 + j f_c/f_p2| / (beta f_u); the spacing follows from
    |D|^2 = (w^2 (1 - e)^2 + w_d^2)/(w^2 + w_d^2).
    """
    if min(midband_product, crossing, nondominant_pole, doublet_frequency) <= 0:
        raise ModelError("loop figures for the doublet must be positive")
    ratio = crossing / nondominant_pole
    magnitude = crossing * math.sqrt(1 + ratio ** 2) / midband_product
    share = (magnitude ** 2 * (crossing ** 2 + doublet_frequency ** 2) - doublet_frequency ** 2) / crossing ** 2
    if share <= 0:
        raise ModelError("the loop gain at the crossing allows no doublet")
    spacing = 1 - math.sqrt(share)
    # The loop gains are good to about 1 % (the shunts of the loop bench move them by less),
    # so a slightly negative spacing is a doublet too small to resolve.
    if -SPACING_RESOLUTION < spacing < 0:
        return 0.0
    if spacing < 0:
        raise ModelError(f"doublet spacing {spacing:.4f} is below zero by more than the loop gain's accuracy")
    return spacing


def slew_rate(tail_current, load_capacitance):
    """Differential output slew rate I_t/C_L,eff, each side moving at I_t/(2 C_L,eff)."""
    if tail_current <= 0 or load_capacitance <= 0:
        raise ModelError("tail current and load must be positive")
    return tail_current / load_capacitance


def linear_step_error(time, feedback_factor, unity_gain_frequency, open_loop_gain, nondominant_pole,
                      doublet_frequency=None, doublet_spacing=0.0):
    """Remaining share of a small step in the closed loop, by the residues of its poles.

    The output of a unit step is beta A/(1 + beta A) / beta; the error returned is the
    distance from its final value, relative to that final value.
    """
    wu = 2 * math.pi * unity_gain_frequency
    wp = 2 * math.pi * nondominant_pole
    wl = wu / open_loop_gain
    numerator = np.array([open_loop_gain * wl * wp])
    denominator = np.polymul([1, wl], [1, wp])
    if doublet_frequency:
        wd = 2 * math.pi * doublet_frequency
        numerator = np.polymul(numerator, [1 - doublet_spacing, wd])
        denominator = np.polymul(denominator, [1, wd])
    closed = np.polyadd(denominator, feedback_factor * numerator)
    poles = np.roots(closed)
    if np.any(poles.real >= 0):
        raise ModelError("the closed loop is unstable")
    final = np.polyval(numerator, 0) / np.polyval(closed, 0)

    # step response y(t) = final + sum r_k exp(p_k t), r_k = N(p_k)/(p_k C'(p_k))
    derivative = np.polyder(closed)
    residues = [np.polyval(numerator, p) / (p * np.polyval(derivative, p)) for p in poles]
    t = np.asarray(time, dtype=float)
    response = np.real(sum(r * np.exp(p * t) for r, p in zip(residues, poles)))
    return -response / final
