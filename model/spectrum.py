"""Spectrum and SNDR of the held output for a sine input, from a saved model.

    python3 -m model.spectrum PARAMETERS OUTPUT [--count N]

PARAMETERS is the parameters.json that the model bench leaves in its run folder;
OUTPUT gets two columns, frequency in Hz and power in dB of full scale, and the
SNDR is printed.
"""
import argparse
import math
import sys

import numpy as np

from model.settling import ModelError
from model.system import SampleAndHold, held_record

FULL_SCALE = 0.8
INPUT_HZ = 9.7e6


def coherent_cycles(count, sample_rate, frequency):
    """The odd cycle count nearest to frequency that is coprime with count."""
    cycles = int(round(frequency / sample_rate * count))
    candidates = sorted(range(max(1, cycles - 8), cycles + 9), key=lambda c: abs(c - frequency / sample_rate * count))
    for candidate in candidates:
        if math.gcd(candidate, count) == 1 and candidate < count / 2:
            return candidate
    raise ModelError(f"no coherent cycle count near {frequency:g} Hz for {count} samples")


def sndr_db(samples, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but dc."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 8 or not 0 < cycles < len(samples) / 2 or not np.all(np.isfinite(samples)):
        raise ModelError("record too short, signal bin out of range or samples not finite")
    power = np.abs(np.fft.rfft(samples)) ** 2
    signal = power[cycles]
    rest = power[1:cycles].sum() + power[cycles + 1:].sum()
    if signal <= 0 or rest <= 0:
        raise ModelError("record has no signal or no error")
    return 10 * math.log10(signal / rest)


def spectrum_dbfs(samples, sample_rate):
    """Frequency and power of each bin in dB of a full-scale sine (rectangular window)."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / count
    amplitude[0] /= 2
    frequency = np.arange(len(amplitude)) * sample_rate / count
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-15) / (FULL_SCALE / 2))


def record(system, count, seed=1):
    cycles = coherent_cycles(count, system.sample_rate, INPUT_HZ)
    frequency = cycles * system.sample_rate / count
    return held_record(system, FULL_SCALE / 2, frequency, count, seed), cycles, frequency


def write_spectrum(path, system, count=4096, seed=1):
    """Write the spectrum of a full-scale sine near 9.7 MHz and return its SNDR."""
    samples, cycles, frequency = record(system, count, seed)
    value = sndr_db(samples, cycles)
    bins, power = spectrum_dbfs(samples, system.sample_rate)
    with open(path, "w") as handle:
        handle.write(f"# model spectrum, {count} samples, {frequency:.6g} Hz input, sndr {value:.2f} dB\n")
        for f, p in zip(bins, power):
            handle.write(f"{f:.6e} {p:.3f}\n")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="spectrum of the model's held output")
    parser.add_argument("parameters")
    parser.add_argument("output")
    parser.add_argument("--count", type=int, default=16384)
    args = parser.parse_args(argv)
    try:
        value = write_spectrum(args.output, SampleAndHold.load(args.parameters), args.count)
    except (ModelError, OSError) as error:
        sys.exit(f"spectrum: {error}")
    print(f"sndr_db = {value:.2f}")


if __name__ == "__main__":
    main()
