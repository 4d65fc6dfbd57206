#!/usr/bin/env python3
"""Model against the transistors for a coherent full-scale sine near 9.7 MHz at one corner."""
import math
import os
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
import loopgain  # noqa: E402
import loops  # noqa: E402
import model_bench  # noqa: E402
import sine  # noqa: E402
import tracking  # noqa: E402
from model import harmonics, hold, runs, switch  # noqa: E402
from model.settling import ModelError, doublet_spacing, slew_rate, unity_gain_frequency  # noqa: E402
from model.system import SampleAndHold, held_record  # noqa: E402

SINE_HZ = sine.CYCLES * model_bench.SAMPLE_RATE / sine.COUNT


def model_system(bench, kelvin, vdd, delay):
    """The model from the block runs at this corner, with the tracking delay of the tracking run.

    The transistor sine runs on a quiet supply, so the model gets no ripple.
    """
    open_loop_gain, nondominant_pole = model_bench.open_loop(bench)
    tail, gm = model_bench.transconductance(bench)
    loop = model_bench.loop_gains(bench)
    terms = model_bench.noise_terms(bench)
    levels, resistances, top_resistance, reset_resistance = model_bench.switch_sweep(bench)
    timing = model_bench.phase_timing(bench)
    _, onset = model_bench.flip_turn_on(bench, vdd)

    beta = terms["beta"]
    doublet = loop["boost_n_crossing_hz"]
    spacing = doublet_spacing(loop["midband_product"], loop["hold_crossing_hz"], nondominant_pole, doublet)
    unity = unity_gain_frequency(loop["hold_crossing_hz"], beta, open_loop_gain, nondominant_pole, doublet, spacing)
    load = gm / (2 * math.pi * unity)
    hold_loop = hold.HoldLoop(
        feedback_factor=beta, unity_gain_frequency=unity, open_loop_gain=open_loop_gain,
        nondominant_pole=nondominant_pole, doublet_frequency=doublet, doublet_spacing=spacing,
        slew_rate=slew_rate(tail, load), load_capacitance=load, sampling_capacitance=1e-12 * terms["cs_pf"])
    return SampleAndHold(
        loop=hold_loop, settling_time=0.5 / model_bench.SAMPLE_RATE - timing["p2_delay"] - onset,
        reset_time=timing["reset_time"], reset_resistance=reset_resistance,
        source_resistance=model_bench.SOURCE_RESISTANCE, top_resistance=top_resistance, switch_levels=levels,
        switch_resistances=resistances, common_mode=model_bench.COMMON_MODE, temperature=kelvin,
        hold_noise=1e-6 * terms["hold_noise_uv"], supply_coupling=0.0, ripple_amplitude=0.0,
        ripple_frequency=model_bench.RIPPLE_HZ, sample_rate=model_bench.SAMPLE_RATE,
        sources={"corner": os.environ.get("SIGNOFF_CORNER", ""), "figures": "block runs of the model_sine bench"},
        tracking_delay=delay)


def main():
    folder, header, netlist_path, temperature, vdd = loops.bench_environment("model_sine", "SIGNOFF_TEMP",
                                                                            "SIGNOFF_VDD")
    vdd = float(vdd)
    kelvin = float(temperature) + 273.15
    bench = model_bench.Bench(folder, header, netlist_path)
    try:
        tracked, delay = tracking.tracking_run(bench)
        system = model_system(bench, kelvin, vdd, delay)
        system.save(os.path.join(folder, "parameters.json"))
        sine_folder, _ = bench.deck("sine", "benches/sine.sp")
        measured, held = sine.read(os.path.join(sine_folder, "sine.txt"))

        # the model's record of the same sine, noise left out as in the transistors
        modelled = held_record(system, model_bench.FULL_SCALE, SINE_HZ, sine.COUNT, include_noise=False)
        model_sndr = harmonics.sndr_db(modelled, sine.CYCLES)
        model_hd3 = harmonics.hd3_dbc(modelled, sine.CYCLES)
        model_tracking = switch.tracking_hd3_dbc(model_bench.FULL_SCALE, tracking.INPUT_HZ, delay)
    except (ModelError, loops.BenchError, loopgain.LoopError, OSError, ValueError,
            subprocess.TimeoutExpired) as error:
        sys.exit(f"model_sine: {error}")

    for name in ("hd3_dbc", "sfdr_db", "sndr_db", "sampled_hd3_dbc", "sampled_sndr_db"):
        print(f"{name} = {measured[name]:.2f}")
    for name, value in tracked.items():
        print(f"{name} = {value:.4f}")
    print(f"model_tracking_hd3_dbc = {model_tracking:.2f}")
    print("tracking delay coefficients: " + " ".join(f"{value:.4g}" for value in delay))
    print(f"model_hd3_dbc = {model_hd3:.2f}")
    print(f"model_sndr_db = {model_sndr:.2f}")
    print(f"sndr_gap_db = {abs(model_sndr - measured['sndr_db']):.2f}")
    print("held samples: " + " ".join(f"{value:.6f}" for value in held))
    print("model samples: " + " ".join(f"{value:.6f}" for value in modelled))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {used.ru_utime + used.ru_stime:.0f}")


if __name__ == "__main__":
    main()
