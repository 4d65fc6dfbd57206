"""Large-signal hold phase: charge sharing at the flip switch, slewing, two poles and the doublet.

Every quantity is differential. Before the flip switch turns on the output holds
what the reset switch left of the previous sample; the flip switch then joins the
bottom plates to the outputs, and from there the top-plate charge fixes the
amplifier input at v_x = beta (v_o - v_in).

The amplifier is the model of settling.amplifier_gain with a limited first stage:

    r = SR tanh(-w_u v_x / SR)                  input pair, slewing at SR
    dr2/dt = w_p2 (r - r2)                      non-dominant pole
    dw/dt = w_d (r2 - w)                        booster doublet
    dv_o/dt = (1 - e) r2 + e w - w_u/A_OL v_o

which is A(s) for small signals and a ramp at SR when the input pair is steered
fully.
"""
import math
from dataclasses import dataclass, asdict

import numpy as np

from model.settling import ModelError


@dataclass
class HoldLoop:
    feedback_factor: float
    unity_gain_frequency: float
    open_loop_gain: float
    nondominant_pole: float
    doublet_frequency: float
    doublet_spacing: float
    slew_rate: float
    load_capacitance: float
    sampling_capacitance: float

    def check(self):
        values = asdict(self)
        if not all(math.isfinite(v) for v in values.values()):
            raise ModelError(f"hold loop parameter is not finite: {values}")
        if not 0 < self.feedback_factor <= 1:
            raise ModelError(f"feedback factor {self.feedback_factor} is out of range")
        if not 0 <= self.doublet_spacing < 1:
            raise ModelError(f"doublet spacing {self.doublet_spacing} is out of range")
        positive = ("unity_gain_frequency", "open_loop_gain", "nondominant_pole", "doublet_frequency",
                    "slew_rate", "load_capacitance", "sampling_capacitance")
        for name in positive:
            if values[name] <= 0:
                raise ModelError(f"{name} must be positive, not {values[name]}")


def shared_output(loop, held_input, start_output):
    """Output just after the flip switch closes.

    The bottom plate, at the sampled input, sees the output through Cs in series with
    the top-plate parasitics, Cs (1 - beta), which is part of the effective load.
    """
    bottom = loop.sampling_capacitance * (1 - loop.feedback_factor)
    share = bottom / loop.load_capacitance
    return start_output + share * (held_input - start_output)


def hold_response(loop, held_input, start_output, times, step=2e-12):
    """Differential output at times after the flip switch turns on.

    held_input and start_output may be arrays, one hold each; times must increase
    and start at zero or later. The loop is integrated with fixed-step Runge-Kutta.
    """
    loop.check()
    held_input = np.atleast_1d(np.asarray(held_input, dtype=float))
    start_output = np.broadcast_to(np.asarray(start_output, dtype=float), held_input.shape)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) == 0 or times[0] < 0 or np.any(np.diff(times) <= 0):
        raise ModelError("read times must start at zero or later and increase")

    beta = loop.feedback_factor
    wu = 2 * math.pi * loop.unity_gain_frequency
    wp = 2 * math.pi * loop.nondominant_pole
    wd = 2 * math.pi * loop.doublet_frequency
    spacing = loop.doublet_spacing
    leak = wu / loop.open_loop_gain
    slew = loop.slew_rate

    def rates(output, lagged, doublet):
        demand = slew * np.tanh(-wu * beta * (output - held_input) / slew)
        return ((1 - spacing) * lagged + spacing * doublet - leak * output,
                wp * (demand - lagged),
                wd * (lagged - doublet))

    state = [shared_output(loop, held_input, start_output).copy(),
             np.zeros_like(held_input), np.zeros_like(held_input)]
    result = np.empty((len(times),) + held_input.shape)
    now = 0.0
    for index, target in enumerate(times):
        while now < target - 1e-18:
            h = min(step, target - now)
            k1 = rates(*state)
            k2 = rates(*[s + h / 2 * k for s, k in zip(state, k1)])
            k3 = rates(*[s + h / 2 * k for s, k in zip(state, k2)])
            k4 = rates(*[s + h * k for s, k in zip(state, k3)])
            state = [s + h / 6 * (a + 2 * b + 2 * c + d) for s, a, b, c, d in zip(state, k1, k2, k3, k4)]
            now += h
        result[index] = state[0]
    return result


def reset_residue(previous_output, reset_resistance, load_capacitance, reset_time):
    """Differential output left by the output reset switch after reset_time.

    The switch joins the two outputs, each loaded by C_L,eff, so the difference decays
    with R C_L,eff/2.
    """
    if reset_resistance <= 0 or load_capacitance <= 0 or reset_time < 0:
        raise ModelError("reset resistance, load and time must be positive")
    return np.asarray(previous_output, dtype=float) * math.exp(-reset_time / (reset_resistance * load_capacitance / 2))
