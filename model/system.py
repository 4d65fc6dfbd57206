"""The sample-and-hold as a whole: what a held sample is, given the block parameters."""
import json
import math
from dataclasses import dataclass, asdict, field

import numpy as np

from model import hold, noise, sampling, supply, switch
from model.settling import ModelError, static_error


@dataclass
class SampleAndHold:
    loop: hold.HoldLoop
    settling_time: float
    reset_time: float
    reset_resistance: float
    source_resistance: float
    top_resistance: float
    switch_levels: list
    switch_resistances: list
    common_mode: float
    temperature: float
    hold_noise: float
    supply_coupling: float
    ripple_amplitude: float
    ripple_frequency: float
    sample_rate: float
    sources: dict = field(default_factory=dict)
    tracking_delay: list = None
    top_plate: sampling.TopPlateTerm = None

    def sampled_noise(self):
        return noise.sampled_noise(self.temperature, self.loop.feedback_factor, self.loop.sampling_capacitance)

    def total_noise(self):
        return noise.total_noise(self.sampled_noise(), self.hold_noise)

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1, sort_keys=True)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                values = json.load(handle)
            values["loop"] = hold.HoldLoop(**values["loop"])
            if values.get("top_plate") is not None:
                values["top_plate"] = sampling.TopPlateTerm(**values["top_plate"])
            system = cls(**values)
        except (OSError, ValueError, TypeError, KeyError) as error:
            raise ModelError(f"{path}: not a saved sample-and-hold: {error}")
        system.loop.check()
        if system.top_plate is not None:
            system.top_plate.check()
        return system


def held_output(system, held_input, previous_output, after_turn_on=None):
    """Held differential output at after_turn_on (the end of the hold when not given)."""
    start = hold.reset_residue(previous_output, system.reset_resistance, system.loop.load_capacitance,
                               system.reset_time)
    read = system.settling_time if after_turn_on is None else after_turn_on
    return hold.hold_response(system.loop, held_input, start, [read])[0]


def settled_error(system, held_input, previous_output):
    """Held output at the end of the hold minus the sampled input."""
    return held_output(system, held_input, previous_output) - np.asarray(held_input, dtype=float)


def static_share(system, held_input):
    """The part of the settled error that finite gain alone leaves, -v_in/(1 + beta A_OL)."""
    return -np.asarray(held_input, dtype=float) * static_error(system.loop.feedback_factor,
                                                               system.loop.open_loop_gain)


def held_record(system, amplitude, frequency, count, seed=1, include_noise=True):
    """count held samples of a sine of peak differential amplitude, every error term included.

    The samples are taken at the sample rate from t = 0. The tracking delay of the
    switches, its change with the top-plate level in track, the settling of each
    hold from the residue of the previous one, the supply ripple and the noise of
    both phases are added, each from its own model.
    """
    if count < 2 or amplitude <= 0 or frequency <= 0:
        raise ModelError("a record needs two or more samples of a positive sine")
    times = np.arange(count) / system.sample_rate
    extra = 0.0
    if system.top_plate is not None:
        extra = sampling.extra_delay(system.top_plate, amplitude, frequency, times)
    sampled = switch.sampled_input(times, amplitude, frequency, system.common_mode, system.switch_levels,
                                   system.switch_resistances, system.source_resistance, system.top_resistance,
                                   system.loop.sampling_capacitance, system.tracking_delay, extra)
    previous = np.concatenate(([sampled[-1]], sampled[:-1]))
    held = held_output(system, sampled, previous)
    held = held + supply.held_ripple(system.supply_coupling, system.ripple_amplitude, system.ripple_frequency, times)
    if include_noise:
        generator = np.random.default_rng(seed)
        held = held + generator.normal(0.0, system.total_noise(), count)
    return held
