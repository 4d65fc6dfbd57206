import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loops  # noqa: E402
import model_bench  # noqa: E402
from model import hold, noise, runs, spectrum, supply, switch  # noqa: E402
from model.settling import (ModelError, amplifier_gain, doublet_spacing, linear_step_error,  # noqa: E402
                            single_pole_error, slew_rate, static_error, time_constant,
                            unity_gain_frequency)
from model.system import SampleAndHold, held_record, settled_error  # noqa: E402


def loop(**changes):
    values = dict(feedback_factor=0.9, unity_gain_frequency=100e6, open_loop_gain=1e4, nondominant_pole=1e9,
                  doublet_frequency=150e6, doublet_spacing=0.0, slew_rate=1e12, load_capacitance=2.5e-12,
                  sampling_capacitance=2e-12)
    values.update(changes)
    return hold.HoldLoop(**values)


# static error and time constants

def test_static_error_is_one_over_one_plus_beta_gain():
    assert static_error(0.9, 1000) == pytest.approx(1 / 901)
    assert static_error(0.5, 1000) == pytest.approx(1 / 501)


def test_static_error_rejects_bad_input():
    with pytest.raises(ModelError):
        static_error(1.5, 1000)
    with pytest.raises(ModelError):
        static_error(0.9, -1)


def test_time_constant_has_the_feedback_factor():
    assert time_constant(0.5, 100e6) == pytest.approx(3.1831e-9, rel=1e-4)
    assert time_constant(1.0, 100e6) == pytest.approx(1.5915e-9, rel=1e-4)


def test_single_pole_loop_settles_as_exp():
    # beta 0.5, f_u 100 MHz, second pole far away: tau 3.18 ns
    tau = time_constant(0.5, 100e6)
    times = np.array([1e-9, 5e-9, 10e-9])
    error = linear_step_error(times, 0.5, 100e6, 1e7, 1e12)
    assert error == pytest.approx(single_pole_error(times, tau), rel=2e-3)
    assert error[2] == pytest.approx(math.exp(-10 / 3.1831), rel=2e-3)


def test_second_pole_slows_the_start():
    times = np.array([2e-9])
    far = linear_step_error(times, 0.9, 100e6, 1e5, 1e12)
    near = linear_step_error(times, 0.9, 100e6, 1e5, 300e6)
    assert near[0] > far[0]


def test_unstable_loop_fails():
    # second pole and doublet pole both far below a 1 GHz loop: three poles, no margin
    with pytest.raises(ModelError):
        linear_step_error([1e-9], 0.9, 1e9, 1e5, 10e6, 10e6, 0.99)


def test_unity_gain_frequency_from_crossing_round_trip():
    beta, gain, pole, doublet, spacing = 0.94, 1.4e4, 900e6, 100e6, 0.05
    frequencies = np.logspace(7, 9, 20001)
    loop_gain = beta * abs(amplifier_gain(frequencies, 110e6, gain, pole, doublet, spacing))
    crossing = frequencies[np.argmin(abs(loop_gain - 1))]
    assert unity_gain_frequency(crossing, beta, gain, pole, doublet, spacing) == pytest.approx(110e6, rel=1e-3)


def test_doublet_spacing_round_trip():
    beta, pole, doublet = 0.94, 900e6, 100e6
    for spacing in (0.02, 0.2):
        frequencies = np.logspace(7, 9, 40001)
        loop_gain = beta * abs(amplifier_gain(frequencies, 110e6, 1e7, pole, doublet, spacing))
        crossing = frequencies[np.argmin(abs(loop_gain - 1))]
        assert doublet_spacing(beta * 110e6, crossing, pole, doublet) == pytest.approx(spacing, abs=2e-3)


def test_doublet_spacing_below_resolution_is_none_and_far_below_fails():
    beta, pole, doublet, crossing = 0.94, 900e6, 100e6, 100e6
    flat = crossing * math.sqrt(1 + (crossing / pole) ** 2)
    assert doublet_spacing(flat / 1.002, crossing, pole, doublet) == 0.0
    assert doublet_spacing(flat * 1.002, crossing, pole, doublet) == pytest.approx(0.004, abs=1e-3)
    with pytest.raises(ModelError):
        doublet_spacing(flat / 1.05, crossing, pole, doublet)


def test_slew_rate_is_tail_current_over_load():
    assert slew_rate(250e-6, 2.5e-12) == pytest.approx(100e6)
    with pytest.raises(ModelError):
        slew_rate(0, 1e-12)


# large-signal hold

def test_small_step_settles_like_the_linear_loop():
    parameters = loop(nondominant_pole=2e9, doublet_spacing=0.05)
    times = np.array([2e-9, 5e-9, 8e-9])
    output = hold.hold_response(parameters, 1e-3, 0.0, times)[:, 0]
    shared = hold.shared_output(parameters, 1e-3, 0.0)
    final = 1e-3 * (1 - static_error(0.9, 1e4))
    linear = linear_step_error(times, 0.9, 100e6, 1e4, 2e9, 150e6, 0.05)
    assert (final - output) / (final - shared) == pytest.approx(linear, rel=0.02)


def test_large_step_slews():
    # 20 V/us against a 0.4 V step: the output ramps by 0.1 V in 5 ns
    parameters = loop(slew_rate=20e6, nondominant_pole=5e9)
    output = hold.hold_response(parameters, 0.4, 0.0, [5e-9, 10e-9])[:, 0]
    shared = hold.shared_output(parameters, 0.4, 0.0)
    assert output[0] - shared == pytest.approx(0.1, rel=0.01)
    assert output[1] - output[0] == pytest.approx(0.1, rel=0.01)


def test_hold_settles_both_polarities_alike():
    parameters = loop(slew_rate=100e6)
    up, down = hold.hold_response(parameters, [0.4, -0.4], [-0.1, 0.1], [40e-9])[0]
    assert up == pytest.approx(-down)
    assert up - 0.4 == pytest.approx(-0.4 * static_error(0.9, 1e4), rel=0.01)


def test_charge_sharing_at_turn_on():
    # Cs (1 - beta) = 0.2 pF of 2.5 pF: 8 % of the way to the sampled input
    assert hold.shared_output(loop(), 0.4, 0.0) == pytest.approx(0.032)


def test_hold_rejects_bad_parameters_and_times():
    with pytest.raises(ModelError):
        hold.hold_response(loop(slew_rate=float("nan")), 0.4, 0.0, [1e-9])
    with pytest.raises(ModelError):
        hold.hold_response(loop(feedback_factor=0.0), 0.4, 0.0, [1e-9])
    with pytest.raises(ModelError):
        hold.hold_response(loop(), 0.4, 0.0, [2e-9, 1e-9])


def test_reset_residue():
    # 5 kohm joining two 2 pF outputs: tau 5 ns, 10 ns leave exp(-2)
    assert hold.reset_residue(0.4, 5e3, 2e-12, 10e-9) == pytest.approx(0.4 * math.exp(-2))


# noise

def test_kt_over_c_at_one_picofarad():
    # kT/C at 1 pF and 300 K is 64.4 uV a side, 91.0 uV differential
    assert noise.sampled_noise(300, 1.0, 1e-12, differential=False) == pytest.approx(64.36e-6, rel=1e-3)
    assert noise.sampled_noise(300, 1.0, 1e-12) == pytest.approx(91.02e-6, rel=1e-3)


def test_sampled_noise_has_the_feedback_factor():
    # 1.5 pF with 0.35 pF of parasitics at 358 K: 90.2 uV, not the 81 uV of 2kT/Cs
    beta = 1.5 / 1.85
    assert noise.sampled_noise(358, beta, 1.5e-12) == pytest.approx(90.2e-6, abs=0.3e-6)


def test_halving_cs_raises_the_sampled_term_by_root_two():
    ratio = noise.sampled_noise(300, 0.9, 1e-12) / noise.sampled_noise(300, 0.9, 2e-12)
    assert ratio == pytest.approx(math.sqrt(2))


def test_hold_noise_and_excess_factor_round_trip():
    value = noise.hold_noise(358, 0.94, 2.5e-12, 2.2)
    assert noise.excess_factor(value, 358, 0.94, 2.5e-12) == pytest.approx(2.2)
    assert noise.total_noise(3.0, 4.0) == pytest.approx(5.0)
    with pytest.raises(ModelError):
        noise.total_noise(-1.0)


# switch and supply

LEVELS = [0.4, 0.5, 0.6, 0.7, 0.8]


def test_on_resistance_interpolates_and_refuses_outside():
    assert switch.on_resistance(0.45, LEVELS, [30, 32, 34, 36, 38]) == pytest.approx(31)
    with pytest.raises(ModelError):
        switch.on_resistance(0.9, LEVELS, [30, 32, 34, 36, 38])
    with pytest.raises(ModelError):
        switch.on_resistance(0.5, [0.4, 0.4], [30, 32])


def test_tracking_delay():
    # (50 + 40 + 110) ohm into 2 pF
    assert switch.tracking_delay(0.6, LEVELS, [40] * 5, 50, 110, 2e-12) == pytest.approx(0.4e-9)


def test_curved_on_resistance_distorts():
    # A straight Ron(v) cancels between the sides to first order, a curved one does not
    times = np.arange(200) / 20e6
    frequency = 97 * 20e6 / 200
    straight = switch.sampled_input(times, 0.4, frequency, 0.6, LEVELS, [30, 35, 40, 45, 50], 50, 110, 2e-12)
    curved = switch.sampled_input(times, 0.4, frequency, 0.6, LEVELS, [30, 31, 34, 39, 46], 50, 110, 2e-12)
    assert spectrum.sndr_db(straight, 97) > 120
    assert 70 < spectrum.sndr_db(curved, 97) < 90


def test_held_ripple():
    assert supply.held_ripple(0.01, 0.015, 1e6, [0.25e-6])[0] == pytest.approx(1.5e-4)
    assert supply.coupling_db(0.01) == pytest.approx(-40)
    assert supply.coupling_db(0.0) == pytest.approx(-200)


# spectrum

def test_sndr_of_a_sine_with_known_noise():
    count, cycles = 4096, 1987
    generator = np.random.default_rng(3)
    samples = 0.4 * np.sin(2 * np.pi * cycles * np.arange(count) / count) + generator.normal(0, 1e-3, count)
    # 0.08 V^2 of signal against 1e-6 V^2 of noise: 49.0 dB
    assert spectrum.sndr_db(samples, cycles) == pytest.approx(49.0, abs=0.3)


def test_sndr_rejects_garbled_record():
    with pytest.raises(ModelError):
        spectrum.sndr_db([0.0, 1.0, float("nan")] * 10, 3)
    with pytest.raises(ModelError):
        spectrum.sndr_db(np.zeros(64), 40)


def test_coherent_cycles_near_the_input():
    cycles = spectrum.coherent_cycles(4096, 20e6, 9.7e6)
    assert math.gcd(cycles, 4096) == 1
    assert abs(cycles * 20e6 / 4096 - 9.7e6) < 20e3


# block-run outputs

def test_figures_parse_and_garbled_fails():
    found = runs.figures("op_error_mv = 0.18\nv(outp) = 0.6\nugf_hz              =  1.19e+08\nnoise\n")
    assert found == {"op_error_mv": 0.18, "ugf_hz": 1.19e8}
    with pytest.raises(ModelError):
        runs.figures("beta = 0.9x\n")


def test_missing_figure_fails():
    with pytest.raises(ModelError):
        runs.require({"beta": 0.9}, ["beta", "cs_pf"], "noise")
    with pytest.raises(ModelError):
        runs.require({"beta": float("nan")}, ["beta"], "noise")


def test_columns_reject_missing_and_garbled_files(tmp_path):
    names = ["time", "v(a)"]
    with pytest.raises(ModelError):
        runs.columns(tmp_path / "absent.txt", names)
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    assert list(runs.columns(good, names)["v(a)"]) == [1, 2]
    for text in (" time v(b)\n 0 1\n 1e-9 2\n", " time v(a)\n 0 1\n 1e-9 x\n", " time v(a)\n 0 1\n",
                 " time v(a)\n 1e-9 1\n 0 2\n", " time v(a)\n 0 1\n 1e-9\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(ModelError):
            runs.columns(bad, names)


def test_crossing_time_in_both_directions():
    time = [0, 1, 2, 3]
    values = [0, 1, 0, 1]
    assert runs.crossing_time(time, values, 0.5, 0) == pytest.approx(0.5)
    assert runs.crossing_time(time, values, 0.5, 1, rising=False) == pytest.approx(1.5)
    assert runs.crossing_time(time, values, 0.5, 1.2) == pytest.approx(2.5)
    with pytest.raises(ModelError):
        runs.crossing_time(time, values, 2.0, 0)


def test_spice_time():
    assert runs.spice_time("175n") == pytest.approx(175e-9)
    assert runs.spice_time("3e-9") == pytest.approx(3e-9)
    with pytest.raises(ModelError):
        runs.spice_time("soon")


# the bench's own measurements

def test_tail_probe_finds_renumbered_and_reversed_devices():
    lines = [".subckt ota xp xn outp outn vbp ts avdd vss",
             "X3 avdd vbp ts avdd sg13_lv_pmos w=10u l=0.5u",
             "X7 ts vbp avdd avdd sg13_lv_pmos w=10u l=0.5u",
             "X9 fp xp ts avdd sg13_lv_pmos w=10u l=0.2u",
             "X12 up vbp avdd avdd sg13_lv_pmos w=10u l=0.5u",
             ".ends"]
    probe = model_bench.tail_probe(lines)
    assert probe[0].startswith(".subckt ota_probe")
    assert probe[1].split()[3] == "ts_tail" and probe[2].split()[1] == "ts_tail"
    assert probe[3] == lines[3] and probe[4] == lines[4]
    assert "vtail ts_tail ts 0" in probe
    with pytest.raises(ModelError):
        model_bench.tail_probe([lines[0], lines[3], lines[5]])


def test_cascode_probe_finds_both_sides_and_keeps_the_name():
    lines = [".subckt ota xp xn outp outn avdd vss",
             "X2 outp gnp fp vss sg13_lv_nmos w=9u l=0.3u",
             "X5 fp gnp outp vss sg13_lv_nmos w=9u l=0.3u",
             "X6 fn gnn outn vss sg13_lv_nmos w=18u l=0.3u",
             "X8 cmref gnp rs vss sg13_lv_nmos w=10u l=0.3u",
             "X9 fp vbn vss vss sg13_lv_nmos w=7u l=0.5u",
             ".ends"]
    probe = model_bench.cascode_probe(lines)
    assert probe[0] == lines[0]
    assert probe[1].split()[3] == "fp_casn_p" and probe[2].split()[1] == "fp_casn_p"
    assert probe[3].split()[1] == "fn_casn_n"
    assert probe[4] == lines[4] and probe[5] == lines[5]
    assert "vcasn_p fp_casn_p fp 0" in probe and "vcasn_n fn_casn_n fn 0" in probe
    with pytest.raises(ModelError, match="gnn"):
        model_bench.cascode_probe([line for line in lines if not line.startswith("X6")])


def test_probed_netlist_replaces_the_amplifier_alone():
    netlist = "\n".join([".subckt bias vbn avdd vss", "X1 vbn vbn vss vss sg13_lv_nmos w=1u l=1u", ".ends",
                         ".subckt ota outp fp gnp gnn fn outn vss",
                         "X1 outp gnp fp vss sg13_lv_nmos w=9u l=0.3u",
                         "X2 outn gnn fn vss sg13_lv_nmos w=9u l=0.3u", ".ends"])
    probed = model_bench.with_cascode_probe(netlist).splitlines()
    assert probed[:4] == netlist.splitlines()[:4]
    assert probed[4] == "X1 outp gnp fp_casn_p vss sg13_lv_nmos w=9u l=0.3u"
    assert probed[-1] == ".ends" and "vcasn_n fn_casn_n fn 0" in probed
    with pytest.raises(loops.BenchError):
        model_bench.with_cascode_probe(netlist.replace("subckt ota", "subckt other"))


def test_smallest_cascode_share_takes_the_worse_side_in_both_orders():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    low = np.array([180e-6, 180e-6, 90e-6, 45e-6, 120e-6, 180e-6])
    high = np.array([200e-6, 200e-6, 150e-6, 100e-6, 180e-6, 200e-6])
    first = model_bench.smallest_share(time, [low, high], 0.0, 1.5, 2.0)
    assert first == model_bench.smallest_share(time, [high, low], 0.0, 1.5, 2.0)
    assert first[0] == pytest.approx(0.25) and first[1] == pytest.approx(45e-6)
    # the window ends between samples, so its end is interpolated, and a negative current stays negative
    cut = np.array([180e-6, 180e-6, 90e-6, -18e-6, 120e-6, 180e-6])
    assert model_bench.smallest_share(time, [cut], 0.0, 1.0, 1.5)[0] == pytest.approx(36e-6 / 180e-6)
    assert model_bench.smallest_share(time, [cut], 0.0, 1.0, 3.0)[0] == pytest.approx(-0.1)


def test_smallest_cascode_share_rejects_bad_records():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ModelError):
        model_bench.smallest_share(time, [np.array([0.0, 1e-6, 1e-6])], 0.0, 1.0, 0.5)
    with pytest.raises(ModelError):
        model_bench.smallest_share(time, [np.array([1e-6, 1e-6, 1e-6])], 0.0, 1.5, 1.0)
    with pytest.raises(ModelError):
        model_bench.smallest_share(time, [], 0.0, 1.0, 0.5)


def test_switch_turn_on_reads_the_lower_terminal():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    gate = np.array([0.0, 0.6, 1.2, 1.8])
    # terminal b is lower, so the drive is 0.2 V at 1 and 0.8 V at 2 and crosses 0.6 V at 1.67
    on = model_bench.switch_turn_on(time, gate, np.full(4, 0.8), np.full(4, 0.4), 0.6, 0.0)
    assert on == pytest.approx(1 + 0.4 / 0.6)
    swapped = model_bench.switch_turn_on(time, gate, np.full(4, 0.4), np.full(4, 0.8), 0.6, 0.0)
    assert swapped == pytest.approx(on)


def test_pwl_level_of_a_deck():
    deck = "Vlevel level 0 pwl(0 0.4 180n 0.4 181n 0.5\n+ 230n 0.5 231n 0.6)\n"
    assert model_bench.pwl_level(deck, "Vlevel", 175e-9) == 0.4
    assert model_bench.pwl_level(deck, "Vlevel", 225e-9) == 0.5
    assert model_bench.pwl_level(deck, "Vlevel", 275e-9) == 0.6
    with pytest.raises(ModelError):
        model_bench.pwl_level(deck, "Vother", 0)


def test_comparison_takes_the_worst_in_both_orders():
    settled = [(-0.05e-3, -0.03e-3), (0.05e-3, 0.02e-3)]
    short = [(2.0e-3, 2.2e-3), (-2.0e-3, -1.0e-3)]
    first = model_bench.comparison(settled, short)
    second = model_bench.comparison(settled[::-1], short[::-1])
    assert first == second
    assert first[0] == pytest.approx(0.03e-3)
    assert first[1] == pytest.approx(0.5)
    with pytest.raises(ModelError):
        model_bench.comparison(settled, [(0.0, 1e-3)])
    with pytest.raises(ModelError):
        model_bench.comparison([], short)


# the model from block figures

def block_figures(**changes):
    blocks = {"open_loop_gain": 1.1e4, "nondominant_pole": 1.14e9, "tail": 2e-4, "gm": 1.9e-3,
              "loop": {"hold_crossing_hz": 8.04e7, "boost_n_crossing_hz": 8.43e7, "midband_product": 8.15e7},
              "terms": {"beta": 0.92, "cs_pf": 2.2, "sampled_noise_uv": 56.0, "hold_noise_uv": 126.0},
              "levels": LEVELS, "resistances": [47, 50, 53, 56, 59], "top_resistance": 68.0,
              "reset_resistance": 5.5e3, "timing": {"p1e_delay": 0.5e-9, "p2_delay": 1.8e-9, "reset_time": 74e-9},
              "turn_on": 1.3e-9, "onset": 0.56e-9}
    blocks.update(changes)
    return blocks


def test_model_from_block_figures():
    delay = [6.2e-10, 1.3e-11, 3.3e-11, -6e-19]
    model = model_bench.sample_and_hold(block_figures(), 233.15, delay, "block runs")
    assert model.settling_time == pytest.approx(25e-9 - 1.8e-9 - 0.56e-9)
    assert model.loop.sampling_capacitance == pytest.approx(2.2e-12)
    assert model.loop.load_capacitance == pytest.approx(1.9e-3 / (2 * math.pi * model.loop.unity_gain_frequency))
    assert model.loop.slew_rate == pytest.approx(2e-4 / model.loop.load_capacitance)
    assert model.hold_noise == pytest.approx(126e-6)
    assert (model.supply_coupling, model.ripple_amplitude) == (0.0, 0.0)
    assert model.tracking_delay == delay and model.top_plate is None
    rippled = model_bench.sample_and_hold(block_figures(), 233.15, delay, "block runs", 1e-3, 0.015)
    assert (rippled.supply_coupling, rippled.ripple_amplitude) == (1e-3, 0.015)


def test_model_from_garbled_block_figures_fails():
    with pytest.raises(ModelError):
        model_bench.sample_and_hold(block_figures(loop={"hold_crossing_hz": 8.04e7, "boost_n_crossing_hz": 8.43e7,
                                                        "midband_product": 6e7}), 233.15, None, "block runs")
    with pytest.raises(KeyError):
        model_bench.sample_and_hold(block_figures(terms={"beta": 0.92}), 233.15, None, "block runs")


# the whole model

def system(**changes):
    values = dict(loop=loop(slew_rate=100e6), settling_time=23e-9, reset_time=24e-9, reset_resistance=2e3,
                  source_resistance=50.0, top_resistance=110.0, switch_levels=LEVELS,
                  switch_resistances=[35, 36, 37, 38, 40], common_mode=0.6, temperature=300.0,
                  hold_noise=130e-6, supply_coupling=1e-4, ripple_amplitude=0.015, ripple_frequency=1e6,
                  sample_rate=20e6)
    values.update(changes)
    return SampleAndHold(**values)


def test_settled_error_is_the_static_error_after_a_long_hold():
    error = settled_error(system(settling_time=200e-9), np.array([0.4, -0.4]), np.array([-0.4, 0.4]))
    assert error == pytest.approx([-0.4 / 9001, 0.4 / 9001], rel=0.01)


def test_save_and_load(tmp_path):
    path = tmp_path / "parameters.json"
    original = system()
    original.save(path)
    assert SampleAndHold.load(path) == original
    path.write_text("{\"loop\": {}}")
    with pytest.raises(ModelError):
        SampleAndHold.load(path)


def test_record_is_repeatable_and_noise_limited():
    model = system()
    first = held_record(model, 0.4, 9.70215e6, 1024, seed=5)
    second = held_record(model, 0.4, 9.70215e6, 1024, seed=5)
    assert np.array_equal(first, second)
    samples, cycles, _ = spectrum.record(model, 4096)
    # noise alone: 0.08 V^2 against (67.8^2 + 130^2) uV^2 is 65.7 dB, distortion takes a little more
    assert 63 < spectrum.sndr_db(samples, cycles) < 65.8
