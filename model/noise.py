"""Noise of the held output: the charge sampled in track and the amplifier noise in hold."""
import math

from model.settling import ModelError

BOLTZMANN = 1.380649e-23


def sampled_noise(temperature, feedback_factor, sampling_capacitance, differential=True):
    """Rms output noise of the charge trapped at the top plate, kT/(beta Cs) a side.

    The two sides are independent, so the differential output carries 2kT/(beta Cs).
    """
    if temperature <= 0 or not 0 < feedback_factor <= 1 or sampling_capacitance <= 0:
        raise ModelError("temperature, feedback factor and capacitance must be positive")
    sides = 2 if differential else 1
    return math.sqrt(sides * BOLTZMANN * temperature / (feedback_factor * sampling_capacitance))


def hold_noise(temperature, feedback_factor, load_capacitance, excess_factor):
    """Rms differential noise of the amplifier in hold, 2 n_f kT/(beta C_L,eff)."""
    if min(temperature, load_capacitance, excess_factor) <= 0 or not 0 < feedback_factor <= 1:
        raise ModelError("temperature, load, excess factor and feedback factor must be positive")
    return math.sqrt(2 * excess_factor * BOLTZMANN * temperature / (feedback_factor * load_capacitance))


def excess_factor(noise, temperature, feedback_factor, load_capacitance):
    """The n_f for which hold_noise gives the rms noise found by .noise."""
    if noise <= 0:
        raise ModelError("hold noise must be positive")
    return noise ** 2 * feedback_factor * load_capacitance / (2 * BOLTZMANN * temperature)


def total_noise(*terms):
    """Root sum of squares of independent rms terms."""
    if not terms or any(t < 0 or not math.isfinite(t) for t in terms):
        raise ModelError("noise terms must be finite and not negative")
    return math.sqrt(sum(t * t for t in terms))
