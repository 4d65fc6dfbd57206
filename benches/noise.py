#!/usr/bin/env python3
"""Output noise of the held sample: the charge sampled in track plus the hold noise.

The hold term is integrated from .noise of the hold configuration.  ngspice has
no periodic noise analysis, so the sampled term is the kT/C estimate 2kT/(beta Cs)
with beta and Cs measured in the same configuration; the total is an estimate.
"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loops  # noqa: E402

BOLTZMANN = 1.380649e-23
PROBE_CURRENT = 1e-6
PROBE_HZ = 1e6


class NoiseError(Exception):
    pass


def sampled_noise_uv(capacitance, parasitic, temperature):
    """Differential charge noise trapped on the two top plates, referred to the output."""
    if capacitance <= 0 or parasitic < 0 or temperature <= 0:
        raise NoiseError("capacitance and temperature must be positive")
    beta = capacitance / (capacitance + parasitic)
    return 1e6 * math.sqrt(2 * BOLTZMANN * temperature / (beta * capacitance))


def top_plate_capacitance(current, frequency, beta, top, bottom):
    """Sampling capacitance per side from an ac current into both top plates in hold.

    current goes into the positive top plate and out of the negative one; top and bottom
    are the complex differential voltages of the top plates and of the bottom plates. At
    each top plate the current splits into Cs and the parasitics Cs (1/beta - 1), so
    2 i = j w Cs (top/beta - bottom).
    """
    if not 0 < beta <= 1 or current == 0 or frequency <= 0:
        raise NoiseError("probe current, frequency and beta must be valid")
    across = top / beta - bottom
    if across == 0:
        raise NoiseError("no voltage across the sampling capacitors")
    capacitance = 2 * current / (2j * math.pi * frequency * across)
    if capacitance.real <= 0 or abs(capacitance.imag) > 0.05 * capacitance.real:
        raise NoiseError(f"sampling capacitance {capacitance} is not a capacitance")
    return capacitance.real


def complex_value(text, name):
    """A complex value that ngspice prints as 'name = re,im'."""
    match = re.search(rf"^\s*{name}\s*=\s*(\S+?),\s*(\S+)\s*$", text, re.M)
    if not match:
        raise NoiseError(f"{name} missing from the ngspice output")
    try:
        return complex(float(match.group(1)), float(match.group(2)))
    except ValueError:
        raise NoiseError(f"unparsed value for {name}")


def parse_values(text, prefix):
    values = {}
    for match in re.finditer(rf"^\s*({prefix}\S*)\s*=\s*(\S+)", text, re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise NoiseError(f"unparsed value for {match.group(1)}")
    return values


def shares(contributions, count=8):
    """The largest per-device contributions, in percent of their sum."""
    total = sum(contributions.values())
    if not contributions or total <= 0 or any(v < 0 for v in contributions.values()):
        raise NoiseError("per-device noise is missing or not positive")
    ranked = sorted(contributions.items(), key=lambda item: item[1], reverse=True)
    return [(name, 100 * value / total) for name, value in ranked[:count]]


def device_powers(text):
    """Integrated output noise power of each device, from its generators' lines.

    ngspice prints each generator (onoise_total_n.xota.xm1.nsg13_lv_pmos_idid) as
    an rms voltage; the line without a generator suffix is left out, because for
    the kit's compiled models it does not hold the device's total.
    """
    powers = {}
    for name, value in re.findall(r"^onoise_total_n\.(.+?) = (\S+)$", text, re.M):
        head, _, rest = name.partition(" ")
        parts = head.split(".")
        element = parts[-1]
        base = element[:13] if element.startswith("nsg13_lv_") else element.split("_")[0]
        if element == base and not rest:
            continue
        try:
            power = float(value) ** 2
        except ValueError:
            raise NoiseError(f"unparsed noise value for {name}")
        device = ".".join(parts[:-1])
        powers[device] = powers.get(device, 0.0) + power
    return powers


CONTROL = """\
ibeta_p 0 outp dc 0 ac 0
ibeta_n 0 outn dc 0 ac 0
.control
op
{operating_point}
alter @ibeta_p[acmag] = {current}
alter @ibeta_n[acmag] = {minus_current}
ac lin 1 {frequency} {frequency}
let beta = real((v(xp)-v(xn))/(v(outp)-v(outn)))
print beta
alter @ibeta_p[acmag] = 0
alter @ibeta_n[acmag] = 0
alter @iprobe_hold_p[acmag] = {current}
alter @iprobe_hold_n[acmag] = {minus_current}
ac lin 1 {frequency} {frequency}
let top = v(topp) - v(topn)
let bottom = v(bp) - v(bn)
print top bottom
alter @iprobe_hold_p[acmag] = 0
alter @iprobe_hold_n[acmag] = 0
alter @vinp[acmag] = 1
noise v(outp,outn) vinp dec 20 1k 100g 1
setplot previous
wrdata noise_density.txt onoise_spectrum
setplot next
print onoise_total
print all
.endc
.end
"""


def main():
    folder, header, netlist_path, temperature = loops.bench_environment("noise", "SIGNOFF_TEMP")
    try:
        control = CONTROL.replace("{operating_point}", "\n".join(loops.OPERATING_POINT))
        control = control.replace("{current}", f"{PROBE_CURRENT:g}")
        control = control.replace("{minus_current}", f"{-PROBE_CURRENT:g}")
        control = control.replace("{frequency}", f"{PROBE_HZ:g}")
        rshunt = loops.converging_shunt(folder, header, netlist_path)
        deck = loops.hold_deck("noise of the hold configuration", header, netlist_path, [control], rshunt)
        output = loops.run_ngspice(folder, "noise", deck)
        print(loops.operating_point(output))
        beta = parse_values(output, "beta").get("beta")
        total = parse_values(output, "onoise_total").get("onoise_total")
        if beta is None or total is None:
            raise NoiseError("beta or onoise_total missing from the ngspice output")
        if not 0.3 < beta < 1.0:
            raise NoiseError(f"feedback factor {beta:.3f} is out of range")
        sampling = top_plate_capacitance(PROBE_CURRENT, PROBE_HZ, beta, complex_value(output, "top"),
                                         complex_value(output, "bottom"))
        devices = device_powers(output)
        if abs(math.sqrt(sum(devices.values())) / total - 1) > 0.05:
            raise NoiseError("the device shares do not add up to the total noise")
    except (NoiseError, loops.BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"noise: {error}")

    kelvin = float(temperature) + 273.15
    sampled = sampled_noise_uv(sampling, sampling * (1 / beta - 1), kelvin)
    hold = 1e6 * total
    print(f"beta = {beta:.4f}")
    print(f"cs_pf = {1e12 * sampling:.4f}")
    print(f"sampled_noise_uv = {sampled:.2f}")
    print(f"hold_noise_uv = {hold:.2f}")
    print(f"output_noise_uv = {math.hypot(sampled, hold):.2f}")
    try:
        ranked = shares(devices)
    except NoiseError as error:
        sys.exit(f"noise: {error}")
    for name, share in ranked:
        print(f"share_{name.replace('.', '_')}_pct = {share:.2f}")


if __name__ == "__main__":
    main()
