import dataclasses
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sampling as sampling_run  # noqa: E402
from model import harmonics, hold, sampling  # noqa: E402
from model.settling import ModelError  # noqa: E402
from model.system import SampleAndHold, held_record  # noqa: E402

FREQUENCY = 8.75e6
PERIOD = 50e-9
TERM = sampling.TopPlateTerm(memory=0.65, step_gain=0.0008, held_gain=-0.007, delay_slope=4e-9,
                             track_time=25.5e-9)


def cycles(count=12, term=TERM, offset=0.13):
    """Inputs, starts and top levels of a run that follows the recursion exactly."""
    falls = 25.5e-9 + PERIOD * np.arange(count)
    inputs = 0.4 * np.sin(2 * np.pi * FREQUENCY * falls)
    starts = 0.4 * np.sin(2 * np.pi * FREQUENCY * (falls - term.track_time))
    levels = [0.37]
    for index in range(1, count):
        levels.append(offset + term.memory * levels[-1] + term.step_gain * (starts[index] - inputs[index - 1]) ** 2
                      + term.held_gain * inputs[index - 1] ** 2)
    return falls, inputs, starts, np.array(levels)


# top-plate level

def test_top_level_fit_finds_memory_and_kicks():
    _, inputs, starts, levels = cycles()
    memory, step, held = sampling.fit_top_level(levels, starts, inputs)
    assert memory == pytest.approx(0.65, rel=1e-6)
    assert step == pytest.approx(0.0008, rel=1e-4)
    assert held == pytest.approx(-0.007, rel=1e-5)


def test_top_level_fit_keeps_the_signs():
    flipped = dataclasses.replace(TERM, step_gain=-0.0008, held_gain=0.007)
    _, inputs, starts, levels = cycles(term=flipped)
    _, step, held = sampling.fit_top_level(levels, starts, inputs)
    assert step == pytest.approx(-0.0008, rel=1e-4)
    assert held == pytest.approx(0.007, rel=1e-5)


def test_periodic_levels_follow_the_recursion_across_the_wrap():
    times = np.arange(16) / 20e6
    levels = sampling.top_levels(TERM, 0.4, FREQUENCY, times)
    starts = 0.4 * np.sin(2 * np.pi * FREQUENCY * (times - TERM.track_time))
    previous = 0.4 * np.sin(2 * np.pi * FREQUENCY * (times - 50e-9))
    kicks = TERM.step_gain * (starts - previous) ** 2 + TERM.held_gain * previous ** 2
    rest = levels - TERM.memory * np.roll(levels, 1) - kicks
    assert levels.mean() == pytest.approx(0.0, abs=1e-15)
    assert np.ptp(rest) == pytest.approx(0.0, abs=1e-12)
    assert np.std(levels) > 1e-4


def test_levels_without_memory_are_the_kicks():
    times = np.arange(16) / 20e6
    plain = dataclasses.replace(TERM, memory=0.0)
    previous = 0.4 * np.sin(2 * np.pi * FREQUENCY * (times - 50e-9))
    starts = 0.4 * np.sin(2 * np.pi * FREQUENCY * (times - TERM.track_time))
    kicks = TERM.step_gain * (starts - previous) ** 2 + TERM.held_gain * previous ** 2
    assert sampling.top_levels(plain, 0.4, FREQUENCY, times) == pytest.approx(kicks - kicks.mean(), abs=1e-15)


def test_top_level_fit_rejects_garbled_runs():
    _, inputs, starts, levels = cycles()
    with pytest.raises(ModelError):
        sampling.fit_top_level(levels[:5], starts[:5], inputs[:5])
    with pytest.raises(ModelError):
        sampling.fit_top_level(np.full_like(levels, 0.37), starts, inputs)
    with pytest.raises(ModelError):
        sampling.fit_top_level(levels, starts[:-1], inputs)
    garbled = levels.copy()
    garbled[4] = np.nan
    with pytest.raises(ModelError):
        sampling.fit_top_level(garbled, starts, inputs)


@pytest.mark.parametrize("memory", [1.0, -1.2, np.nan])
def test_a_term_that_does_not_decay_fails(memory):
    with pytest.raises(ModelError):
        sampling.top_levels(dataclasses.replace(TERM, memory=memory), 0.4, FREQUENCY, np.arange(8) / 20e6)


# delay slope

def charges_of(slope_of_delay, count=12):
    falls, inputs, _, levels = cycles(count)
    slopes = 0.4 * 2 * np.pi * FREQUENCY * np.cos(2 * np.pi * FREQUENCY * falls)
    swing = levels - levels.mean()
    return 0.998 * inputs - 6.7e-10 * slopes - slope_of_delay * slopes * swing, inputs, slopes, levels


@pytest.mark.parametrize("slope_of_delay", [4e-9, -4e-9])
def test_delay_slope_fit(slope_of_delay):
    charges, inputs, slopes, levels = charges_of(slope_of_delay)
    assert sampling.fit_delay_slope(charges, inputs, slopes, levels) == pytest.approx(slope_of_delay, rel=1e-6)


def test_delay_slope_fit_rejects_a_run_without_slope_or_level():
    charges, inputs, slopes, levels = charges_of(4e-9)
    with pytest.raises(ModelError):
        sampling.fit_delay_slope(charges, inputs, np.zeros_like(slopes), levels)
    with pytest.raises(ModelError):
        sampling.fit_delay_slope(charges, inputs, slopes, np.full_like(levels, 0.37))
    with pytest.raises(ModelError):
        sampling.fit_delay_slope(charges[:7], inputs[:7], slopes[:7], levels[:7])


# the term in the model

def system(top_plate):
    loop = hold.HoldLoop(feedback_factor=0.9, unity_gain_frequency=100e6, open_loop_gain=1e4,
                         nondominant_pole=1e9, doublet_frequency=150e6, doublet_spacing=0.0, slew_rate=1e12,
                         load_capacitance=2.5e-12, sampling_capacitance=2e-12)
    return SampleAndHold(loop=loop, settling_time=22e-9, reset_time=70e-9, reset_resistance=5e3,
                         source_resistance=50.0, top_resistance=70.0, switch_levels=[0.4, 0.6, 0.8],
                         switch_resistances=[50.0, 50.0, 50.0], common_mode=0.6, temperature=233.0,
                         hold_noise=1e-4, supply_coupling=0.0, ripple_amplitude=0.0, ripple_frequency=1e6,
                         sample_rate=20e6, tracking_delay=[6e-10, 0.0, 0.0, 0.0], top_plate=top_plate)


def test_extra_delay_reads_each_sample_later():
    times = np.arange(32) / 20e6
    extra = sampling.extra_delay(TERM, 0.4, 9.375e6, times)
    assert extra == pytest.approx(4e-9 * sampling.top_levels(TERM, 0.4, 9.375e6, times))
    record = held_record(system(TERM), 0.4, 9.375e6, 32, include_noise=False)
    plain = held_record(system(None), 0.4, 9.375e6, 32, include_noise=False)
    slopes = 0.4 * 2 * np.pi * 9.375e6 * np.cos(2 * np.pi * 9.375e6 * (times - 6e-10))
    assert record - plain == pytest.approx(-slopes * extra, rel=0.01, abs=2e-8)


def test_top_plate_third_harmonic_doubles_with_the_delay_slope():
    single = harmonics.hd3_dbc(held_record(system(TERM), 0.4, 9.375e6, 32, include_noise=False), 15)
    double = dataclasses.replace(TERM, delay_slope=8e-9)
    doubled = harmonics.hd3_dbc(held_record(system(double), 0.4, 9.375e6, 32, include_noise=False), 15)
    assert doubled - single == pytest.approx(6.02, abs=0.1)
    assert single > -90


def test_saved_model_keeps_its_top_plate_term(tmp_path):
    path = tmp_path / "parameters.json"
    system(TERM).save(str(path))
    assert SampleAndHold.load(str(path)).top_plate == TERM
    system(None).save(str(path))
    assert SampleAndHold.load(str(path)).top_plate is None


# sampling run

def waveforms(top_difference=0.01, step=50e-12, end=580e-9):
    time = np.arange(0, end + step / 2, step)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < 25e-9, 1.08, 0.0)
    track = np.where((phase < 25.5e-9) & (time > 0.4e-9), 1.08, 0.0)
    track[time <= 25.5e-9] = 1.08
    source = 0.2 * np.sin(2 * np.pi * FREQUENCY * time)
    level = 0.37 + 1e-3 * np.sin(2 * np.pi * 1e6 * time)
    return {"time": time, "v(clk)": clock, "v(xdut.p1e)": track, "v(inpsource)": 0.6 + source,
            "v(innsource)": 0.6 - source, "v(xdut.bp)": 0.6 + source, "v(xdut.bn)": 0.6 - source,
            "v(xdut.xp)": level + top_difference / 2, "v(xdut.xn)": level - top_difference / 2}


def test_sampling_run_reads_each_cycle():
    rows = sampling_run.sampled_cycles(waveforms(), 0.9)
    assert len(rows) == 11
    track, inputs, slopes, starts, levels, charges = rows.T
    falls = 75.5e-9 + PERIOD * np.arange(11)
    assert track == pytest.approx(25.5e-9, abs=30e-12)
    assert inputs == pytest.approx(0.4 * np.sin(2 * np.pi * FREQUENCY * falls), abs=2e-3)
    assert slopes == pytest.approx(0.4 * 2 * np.pi * FREQUENCY * np.cos(2 * np.pi * FREQUENCY * falls), rel=0.01,
                                   abs=2e5)
    assert starts == pytest.approx(0.4 * np.sin(2 * np.pi * FREQUENCY * (falls - 25.5e-9)), abs=2e-3)
    assert levels == pytest.approx(0.37 + 1e-3 * np.sin(2 * np.pi * 1e6 * (falls - 0.5e-9)), abs=1e-5)
    # the top plates' 10 mV leaves 10/0.9 mV off the charge
    assert charges == pytest.approx(0.4 * np.sin(2 * np.pi * FREQUENCY * (falls + 0.5e-9)) - 0.01 / 0.9, abs=2e-3)


def test_garbled_sampling_run_fails():
    columns = waveforms()
    with pytest.raises(ModelError):
        sampling_run.sampled_cycles(columns, 1.2)
    short = {name: values[:len(values) // 3] for name, values in columns.items()}
    with pytest.raises(ModelError):
        sampling_run.sampled_cycles(short, 0.9)
    stopped = dict(columns, **{"v(xdut.p1e)": np.full_like(columns["time"], 1.08)})
    with pytest.raises(ModelError):
        sampling_run.sampled_cycles(stopped, 0.9)
    flat = dict(columns, **{"v(xdut.xp)": np.full_like(columns["time"], 0.375),
                            "v(xdut.xn)": np.full_like(columns["time"], 0.365)})
    with pytest.raises(ModelError):
        sampling_run.top_plate_term(flat, 0.9)
