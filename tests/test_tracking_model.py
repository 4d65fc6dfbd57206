import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from model import switch  # noqa: E402
from model.settling import ModelError  # noqa: E402
from model.system import SampleAndHold  # noqa: E402

LEVELS = [0.4, 0.5, 0.6, 0.7, 0.8]
FREQUENCY = 9.6875e6
DELAY = [1.3e-9, 30e-12, -0.11e-9, 6.6e-19]


def tracked_side(coefficients, sign, gain=0.9966, count=512, periods=2):
    """A side that follows its source exactly one fitted delay late, by fixed-point iteration."""
    time = np.arange(count) / (count / periods * FREQUENCY)
    phase = 2 * np.pi * FREQUENCY
    source = 0.6 + sign * 0.2 * np.sin(phase * time)
    slope = sign * 0.2 * phase * np.cos(phase * time)
    late = switch.lagging_delay(source - 0.6, slope, coefficients)
    across = 0.25 + gain * sign * 0.2 * np.sin(phase * (time - late))
    return time, source, across


@pytest.mark.parametrize("coefficients", [DELAY, [1.3e-9, -30e-12, 0.11e-9, -6.6e-19]])
def test_delay_fit_finds_level_and_slope_terms(coefficients):
    time, source_p, across_p = tracked_side(coefficients, 1)
    _, source_n, across_n = tracked_side(coefficients, -1)
    found = switch.fit_delay(time, [source_p, source_n], [across_p, across_n], 0.6)
    assert found[0] == pytest.approx(coefficients[0], rel=0.01)
    assert found[1] == pytest.approx(coefficients[1], rel=0.15)
    assert found[2] == pytest.approx(coefficients[2], rel=0.05)
    assert found[3] == pytest.approx(coefficients[3], rel=0.05)


def test_delay_grows_with_level_and_slope():
    assert switch.lagging_delay(0.0, 0.0, DELAY) == pytest.approx(1.3e-9)
    assert switch.lagging_delay(0.2, 0.0, DELAY) == pytest.approx(1.3e-9 + 6e-12 - 0.0044e-9)
    assert switch.lagging_delay(0.0, 1e7, DELAY) == pytest.approx(1.3e-9 + 6.6e-12)
    assert switch.lagging_delay(0.0, -1e7, DELAY) == pytest.approx(1.3e-9 - 6.6e-12)


def test_only_the_curvature_gives_a_differential_third_harmonic():
    curved = switch.tracking_hd3_dbc(0.4, FREQUENCY, DELAY)
    straight = switch.tracking_hd3_dbc(0.4, FREQUENCY, [DELAY[0], DELAY[1], 0.0, DELAY[3]])
    doubled = switch.tracking_hd3_dbc(0.4, FREQUENCY, [DELAY[0], DELAY[1], 2 * DELAY[2], DELAY[3]])
    assert curved > -100 > straight
    assert doubled - curved == pytest.approx(6.02, abs=0.1)


def test_sampled_input_without_a_fit_uses_the_static_sweep():
    times = np.linspace(0, 1e-7, 7)
    static = switch.sampled_input(times, 0.4, FREQUENCY, 0.6, LEVELS, [40] * 5, 50, 110, 2e-12)
    fitted = switch.sampled_input(times, 0.4, FREQUENCY, 0.6, LEVELS, [40] * 5, 50, 110, 2e-12,
                                  [0.4e-9, 0.0, 0.0, 0.0])
    assert fitted == pytest.approx(static, abs=1e-12)
    assert static[1] == pytest.approx(0.4 * np.sin(2 * np.pi * FREQUENCY * (times[1] - 0.4e-9)))


@pytest.mark.parametrize("coefficients", [[1e-9, 0, 0], [1e-9, 0, 0, np.nan], [-1e-9, 0, 0, 0]])
def test_bad_delay_coefficients_fail(coefficients):
    with pytest.raises(ModelError):
        switch.lagging_delay(np.array([0.0, 0.1]), np.array([0.0, 1e7]), coefficients)


def test_garbled_tracking_run_fails():
    time, source, across = tracked_side(DELAY, 1)
    with pytest.raises(ModelError):
        switch.fit_delay(time, [source], [np.full_like(source, 0.3)], 0.6)
    with pytest.raises(ModelError):
        switch.fit_delay(time, [source], [across[:-1]], 0.6)
    with pytest.raises(ModelError):
        switch.fit_delay(time[::-1], [source], [across], 0.6)
    with pytest.raises(ModelError):
        switch.fit_delay(time, [], [], 0.6)


def test_saved_model_keeps_its_tracking_delay(tmp_path):
    from model import hold
    loop = hold.HoldLoop(feedback_factor=0.9, unity_gain_frequency=100e6, open_loop_gain=1e4,
                         nondominant_pole=1e9, doublet_frequency=150e6, doublet_spacing=0.0, slew_rate=1e12,
                         load_capacitance=2.5e-12, sampling_capacitance=2e-12)
    system = SampleAndHold(loop=loop, settling_time=20e-9, reset_time=20e-9, reset_resistance=1e3,
                           source_resistance=50.0, top_resistance=110.0, switch_levels=LEVELS,
                           switch_resistances=[40] * 5, common_mode=0.6, temperature=300.0, hold_noise=1e-4,
                           supply_coupling=0.0, ripple_amplitude=0.0, ripple_frequency=1e6, sample_rate=20e6,
                           tracking_delay=DELAY)
    path = tmp_path / "parameters.json"
    system.save(str(path))
    assert SampleAndHold.load(str(path)).tracking_delay == DELAY
