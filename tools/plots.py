#!/usr/bin/env python3
"""Draw the datasheet's curves from the run folders of signoff sim.

make plots runs the benches first; each curve names the run folder it was read from.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = "build/plots"
CORNERS = ("typical", "slow", "fast")


def columns(path, count):
    """wrdata rows: x y [x y ...]; the first x and every second column after it, # lines skipped."""
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2 * count:
                raise ValueError(f"{path}: expected {2 * count} columns, got {len(words)}")
            values = [float(w) for w in words]
            rows.append([values[0]] + values[1::2])
    if not rows:
        raise ValueError(f"{path}: no data")
    return list(zip(*rows))


def held_output(out):
    time, vout = columns(os.path.join(RUNS, "hold", "spec", "hold", "typical", "hold_wave.txt"), 1)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot([t * 1e9 for t in time], vout, linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voutp - voutn (V)")
    axis.set_title("Held output, full-scale steps, typical (hold bench, extracted OTA)", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def open_loop(out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for corner in CORNERS:
        freq, gain, phase = columns(os.path.join(RUNS, f"ota_ac_{corner}", "spec", "ota_ac", corner, "gain.txt"), 2)
        gain_axis.semilogx(freq, gain, label=corner, linewidth=0.9)
        phase_axis.semilogx(freq, phase, label=corner, linewidth=0.9)
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title("OTA open-loop gain with 1 pF loads (ota_ac bench, extracted OTA)", fontsize=9)
    gain_axis.legend(fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def noise_density(out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        freq, density = columns(os.path.join(RUNS, f"noise_{corner}", "spec", "noise", corner, "noise_density.txt"), 1)
        axis.loglog(freq, [1e9 * value for value in density], label=corner, linewidth=0.9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Differential output noise density in hold (noise bench, extracted OTA)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def model_spectrum(out):
    path = os.path.join("build", "model", "spectrum_slow.txt")
    with open(path) as handle:
        header = handle.readline()
    found = re.search(r"(\d+) samples, (\S+) Hz input, sndr (\S+) dB", header)
    if not found:
        raise ValueError(f"{path}: no sample count, input or SNDR in its first line")
    count, frequency, sndr = found.groups()
    freq, power = columns(path, 1)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot([f / 1e6 for f in freq], power, linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"Held output, {float(frequency) / 1e6:.2f} MHz input, slow corner, {count} samples, "
                   f"SNDR {sndr} dB (model)", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def sine_records(path):
    """The transistors' and the model's held samples from the log of the model_sine bench."""
    records = {}
    with open(path) as handle:
        for line in handle:
            for name in ("held", "model"):
                if line.startswith(f"{name} samples:"):
                    records[name] = [float(word) for word in line.split(":", 1)[1].split()]
    if set(records) != {"held", "model"} or len(records["held"]) != len(records["model"]):
        raise ValueError(f"{path}: no pair of held and model records of one length")
    return records["held"], records["model"]


def sine_spectrum(out):
    import numpy as np

    path = os.path.join(RUNS, "model_sine", "spec", "model_sine", "slow", "command.log")
    held, modelled = sine_records(path)
    count = len(held)
    bins = np.arange(count // 2 + 1) * 20.0 / count
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for record, label, shift, colour in ((held, "transistors", -0.06, "tab:blue"), (modelled, "model", 0.06, "tab:orange")):
        power = np.abs(np.fft.rfft(record)) ** 2
        power[1:-1] *= 2
        level = 10 * np.log10(np.maximum(power / power.max(), 1e-14))
        axis.vlines(bins + shift, -140, level, label=label, linewidth=2, color=colour)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (MHz), 20 MS/s")
    axis.set_ylabel("power (dBc)")
    signal = bins[int(np.argmax(np.abs(np.fft.rfft(held))[1:])) + 1]
    axis.set_title(f"Held output, {signal:.3f} MHz full scale, slow, {count} samples, no noise "
                   "(model_sine bench)", fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "doc/plots"
    try:
        held_output(os.path.join(out, "held_output.png"))
        open_loop(os.path.join(out, "ota_open_loop.png"))
        noise_density(os.path.join(out, "noise_density.png"))
        model_spectrum(os.path.join(out, "model_spectrum.png"))
        sine_spectrum(os.path.join(out, "sine_spectrum.png"))
    except (OSError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
