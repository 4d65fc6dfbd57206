"""Supply ripple on the held differential output."""
import numpy as np

from model.settling import ModelError


def held_ripple(coupling, amplitude, frequency, times):
    """Differential output moved by a sine of peak amplitude on avdd, read at times."""
    if coupling < 0 or amplitude < 0 or frequency <= 0:
        raise ModelError("coupling, ripple amplitude and frequency must be positive")
    return coupling * amplitude * np.sin(2 * np.pi * frequency * np.asarray(times, dtype=float))


def coupling_db(coupling):
    """Coupling in dB, with a floor at -200 dB for a perfectly balanced circuit."""
    return 20 * np.log10(max(coupling, 1e-10))
