#!/usr/bin/env python3
"""Model against the transistors for a coherent full-scale sine near 9.7 MHz at one corner."""
import dataclasses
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
import sampling  # noqa: E402
import sine  # noqa: E402
import tracking  # noqa: E402
from model import harmonics, switch  # noqa: E402
from model.settling import ModelError  # noqa: E402
from model.system import held_record  # noqa: E402

SINE_HZ = sine.CYCLES * model_bench.SAMPLE_RATE / sine.COUNT


def main():
    folder, header, netlist_path, temperature, vdd = loops.bench_environment("model_sine", "SIGNOFF_TEMP",
                                                                            "SIGNOFF_VDD")
    vdd = float(vdd)
    kelvin = float(temperature) + 273.15
    bench = model_bench.Bench(folder, header, netlist_path)
    try:
        tracked, delay = tracking.tracking_run(bench)

        # the transistor sine runs on a quiet supply, so the model gets no ripple
        system = model_bench.sample_and_hold(model_bench.block_runs(bench, vdd), kelvin, delay,
                                             "block runs of the model_sine bench")
        system.top_plate, top_figures = sampling.sampling_run(bench, system.loop.feedback_factor)
        system.save(os.path.join(folder, "parameters.json"))
        sine_folder, _ = bench.deck("sine", "benches/sine.sp")
        measured, held = sine.read(os.path.join(sine_folder, "sine.txt"))

        # the model's record of the same sine, noise left out as in the transistors
        modelled = held_record(system, model_bench.FULL_SCALE, SINE_HZ, sine.COUNT, include_noise=False)
        plain = dataclasses.replace(system, top_plate=None)
        plain_sndr = harmonics.sndr_db(held_record(plain, model_bench.FULL_SCALE, SINE_HZ, sine.COUNT,
                                                   include_noise=False), sine.CYCLES)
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
    for name, value in top_figures.items():
        print(f"{name} = {value:.4g}")
    print(f"model_sndr_without_top_db = {plain_sndr:.2f}")
    print(f"model_hd3_dbc = {model_hd3:.2f}")
    print(f"model_sndr_db = {model_sndr:.2f}")
    print(f"sndr_gap_db = {abs(model_sndr - measured['sndr_db']):.2f}")
    print("held samples: " + " ".join(f"{value:.6f}" for value in held))
    print("model samples: " + " ".join(f"{value:.6f}" for value in modelled))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {used.ru_utime + used.ru_stime:.0f}")


if __name__ == "__main__":
    main()
