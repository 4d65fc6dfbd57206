#!/usr/bin/env python3
"""Model of errors and noise against the transistors at one corner."""
import math
import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
import clkgen_gaps  # noqa: E402
import numpy as np  # noqa: E402
import loopgain  # noqa: E402
import loops  # noqa: E402
import tracking  # noqa: E402
from model import hold, noise, runs, spectrum, supply  # noqa: E402
from model.settling import (ModelError, doublet_spacing, slew_rate,  # noqa: E402
                            unity_gain_frequency)
from model.system import SampleAndHold, held_output  # noqa: E402

FULL_SCALE = 0.4
COMMON_MODE = 0.6
SOURCE_RESISTANCE = 50.0
SAMPLE_RATE = 20e6
RIPPLE_AMPLITUDE = 0.015
RIPPLE_HZ = 1e6

# The shortened hold is read this long after the flip switch turns on, in the model and in
# the transistors alike. It lies just after slewing at every corner, where the booster is still
# recovering and the error is a few millivolts.
SHORT_HOLD = 8e-9

# the flip switch counts as on once its gate is this share of avdd above its lower terminal
TURN_ON_SHARE = 0.5

# Charge sharing, and so the slew, starts before that, once the gate reaches the lower
# terminal, and the model starts there.
ONSET_SHARE = 0.0

# transconductance probe: loads large enough that the outputs are an ac short at 1 MHz
SHORT_LOAD = 1e-9
PROBE_HZ = 1e6

HOLD_COLUMNS = ["time", "v(clk)", "v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)", "v(xdut.bp)", "v(xdut.bn)",
                "v(xdut.xflipp.gate)", "v(xdut.xflipn.gate)"]
CASCODE_COLUMNS = ["time", "i(v.xdut.xota.vcasn_p)", "i(v.xdut.xota.vcasn_n)"]
BLOCK_COLUMNS = ["time", "v(p1)", "v(vin)", "v(bp)", "v(outp)", "v(avdd)", "v(p1b)", "v(p2)", "v(p2b)",
                 "v(xin.n1)", "v(xin.n2)", "v(xin.top)", "v(xin.bottom)", "v(xin.gate)", "v(xin.control)",
                 "v(xin.middle)", "v(xin.delayed)", "v(xin.pulse)", "v(xin.drive)", "v(xflip.n1)", "v(xflip.n2)",
                 "v(xflip.top)", "v(xflip.bottom)", "v(xflip.gate)", "v(xflip.control)", "v(xflip.middle)",
                 "v(xflip.delayed)", "v(xflip.pulse)", "v(xflip.drive)"]


class Bench:
    def __init__(self, folder, header, netlist_path):
        self.folder = folder
        self.header = header
        self.netlist_path = netlist_path

    def subfolder(self, name):
        path = os.path.join(self.folder, name)
        os.makedirs(path, exist_ok=True)
        return path

    def deck(self, name, deck_path, netlist_path=None):
        """A deck bench as signoff runs it: title, corner header, netlist, then the deck's body."""
        with open(os.path.join(ROOT, deck_path)) as handle:
            title, _, body = handle.read().partition("\n")
        body = body.replace("$ROOT", ROOT)
        text = "\n".join([title, f".include {self.header}", f".include {netlist_path or self.netlist_path}", body])
        folder = self.subfolder(name)
        return folder, loops.run_ngspice(folder, name, text)

    def command(self, name, script):
        """A command bench of the project in its own folder, with the corner's environment."""
        folder = self.subfolder(name)
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        result = subprocess.run([sys.executable, os.path.join(HERE, script)], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=1800)
        with open(os.path.join(folder, "command.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelError(f"{name} failed: {result.stderr.strip()[-300:]}")
        return folder, runs.figures(result.stdout)


def open_loop(bench):
    """Open-loop gain and the non-dominant pole from the open-loop configuration."""
    _, output = bench.deck("ota_ac", "benches/ota_ac.sp")
    gain_db, crossing, phase = runs.require(runs.figures(output), ["dc_gain_db", "ugf_hz", "phase_ugf"], "ota_ac")
    lag = 90 - phase
    if not 0 < lag < 60:
        raise ModelError(f"ota_ac: phase {phase:.2f} deg at the unity-gain frequency leaves no second pole")
    return 10 ** (gain_db / 20), crossing / math.tan(math.radians(lag))


def probed_amplifier(lines, probes):
    """The amplifier with a 0 V source between each probed channel net and its devices.

    probes holds (name, model, gate net, channel net). The current of source vNAME is
    the current that the devices deliver into the channel net.
    """
    out = list(lines)
    out[0] = re.sub(r"^(\.subckt\s+)\S+", r"\1ota_probe", out[0], flags=re.I)
    sources = []
    for name, model, gate, channel in probes:
        found = loops.devices_on(out, (model,), gate, (channel,))
        if not found:
            raise ModelError(f"no {model} with its gate on {gate} and its channel on {channel}")
        for index, words in found:
            terminal = loops.DRAIN if words[loops.DRAIN] == channel else loops.SOURCE
            words[terminal] = f"{channel}_{name}"
            out[index] = " ".join(words)
        sources.append(f"v{name} {channel}_{name} {channel} 0")
    return out[:-1] + sources + [out[-1]]


def tail_probe(lines):
    """The amplifier with a probe in series with its input-pair tail."""
    return probed_amplifier(lines, [("tail", "sg13_lv_pmos", "vbp", "ts")])


def cascode_probe(lines):
    """The amplifier under its own name, with a probe between each NMOS cascode and its folding node."""
    out = probed_amplifier(lines, [("casn_p", "sg13_lv_nmos", "gnp", "fp"), ("casn_n", "sg13_lv_nmos", "gnn", "fn")])
    out[0] = lines[0]
    return out


def with_cascode_probe(netlist):
    """The whole netlist with the probed amplifier in place of the amplifier."""
    lines = netlist.splitlines()
    amplifier = loops.subckt_lines(netlist, "ota")
    start = lines.index(amplifier[0])
    return "\n".join(lines[:start] + cascode_probe(amplifier) + lines[start + len(amplifier):]) + "\n"


def smallest_share(time, currents, quiescent_at, start, length):
    """(share, current) of the device whose current from start over length falls lowest against its own
    current at quiescent_at."""
    if not currents:
        raise ModelError("no currents to judge")
    time = np.asarray(time)
    end = start + length
    shares = []
    for current in currents:
        current = np.asarray(current)
        quiescent = runs.interpolate(time, current, quiescent_at)
        if quiescent <= 0:
            raise ModelError(f"quiescent current {quiescent:g} A is not positive")
        inside = current[(time > start) & (time < end)]
        smallest = min([runs.interpolate(time, current, start), runs.interpolate(time, current, end), *inside])
        shares.append((smallest / quiescent, smallest))
    return min(shares)


def transconductance(bench):
    """Tail current and input-pair transconductance in the open-loop configuration.

    The outputs get loads so large that they are an ac short, and gm follows from the
    current into them.
    """
    with open(bench.netlist_path) as handle:
        probe = tail_probe(loops.subckt_lines(handle.read(), "ota"))
    extra = probe + [
        f"cshort_p outp 0 {SHORT_LOAD:g}",
        f"cshort_n outn 0 {SHORT_LOAD:g}",
    ]
    control = [
        ".control",
        "op",
        "let tail_current = i(v.xota.vtail)",
        'echo "tail_current = $&tail_current"',
        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        f"let short_gm = mag((v(outp) - v(outn))/(v(xp) - v(xn)))*2*pi*{PROBE_HZ:g}*{SHORT_LOAD:g}",
        "let input_gm = real(short_gm)",
        'echo "input_gm = $&input_gm"',
        ".endc",
        ".end",
    ]
    folder = bench.subfolder("transconductance")
    with open(os.path.join(ROOT, "benches/ota_ac.sp")) as handle:
        title, _, body = handle.read().partition("\n")
    body = body[:body.index(".control")]
    body = re.sub(r"^(xota .*) ota\s*$", r"\1 ota_probe", body, flags=re.M)
    if "ota_probe" not in body:
        raise ModelError("no amplifier instance in the open-loop deck")
    text = "\n".join([title, f".include {bench.header}", f".include {bench.netlist_path}", body] + extra + control)
    output = loops.run_ngspice(folder, "transconductance", text)
    tail, gm = runs.require(runs.figures(output), ["tail_current", "input_gm"], "transconductance")
    if tail <= 0 or gm <= 0:
        raise ModelError(f"transconductance: tail {tail:g} A and gm {gm:g} S must be positive")
    return tail, gm


def loop_gains(bench):
    """Loop figures, and the mid-band |T| f of the hold loop below the doublet."""
    folder, found = bench.command("loops", "loops.py")
    names = ["hold_crossing_hz", "boost_n_crossing_hz"]
    values = dict(zip(names, runs.require(found, names, "loops")))
    first = loops.read_columns(os.path.join(folder, "hold_1.txt"))
    second = loops.read_columns(os.path.join(folder, "hold_2.txt"))
    low, high = values["boost_n_crossing_hz"] / 100, values["boost_n_crossing_hz"] / 10
    products = [a[0] * abs(loopgain.tian(a[1], a[2], b[1], b[2])) for a, b in zip(first, second) if low <= a[0] <= high]
    if len(products) < 3:
        raise ModelError("loops: too few points of the hold loop below the doublet")
    values["midband_product"] = sum(products) / len(products)
    return values


def noise_terms(bench):
    _, found = bench.command("noise", "noise.py")
    names = ["beta", "cs_pf", "sampled_noise_uv", "hold_noise_uv"]
    return dict(zip(names, runs.require(found, names, "noise")))


def pwl_level(deck_text, source, time):
    """Value of a PWL source of the deck at time, read from its definition."""
    match = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\((.*?)\)", deck_text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"no pwl source {source}")
    words = match.group(1).replace("\n+", " ").split()
    points = [(runs.spice_time(words[k]), float(words[k + 1])) for k in range(0, len(words) - 1, 2)]
    level = points[0][1]
    for at, value in points:
        if at <= time:
            level = value
    return level


def switch_sweep(bench):
    """Bootstrapped switch on-resistance against level, and the top-plate and reset switches."""
    _, output = bench.deck("sampler_switches", "benches/sampler_switches.sp")
    top, reset = runs.require(runs.figures(output), ["ron_top_ohm", "ron_reset_ohm"], "sampler_switches")
    _, output = bench.deck("switches", "benches/switches.sp")
    with open(os.path.join(ROOT, "benches/switches.sp")) as handle:
        deck_text = handle.read()
    points = []
    for at, value in re.findall(r"^bootstrap at (\S+): (\S+) ohm", output, re.M):
        points.append((pwl_level(deck_text, "Vlevel", runs.spice_time(at)), float(value)))
    if len(points) != 5:
        raise ModelError(f"switches: {len(points)} of 5 bootstrap levels measured")
    points.sort()
    return [p[0] for p in points], [p[1] for p in points], top, reset


def phase_timing(bench):
    """Delays from the falling clock to p1e and p2, and how long p1e holds the reset on."""
    folder, _ = bench.deck("clkgen", "benches/clkgen.sp")
    try:
        waves = clkgen_gaps.read_waves(os.path.join(folder, "phases.txt"))
    except clkgen_gaps.WaveError as error:
        raise ModelError(f"clkgen: {error}")
    time = waves["time"]
    half = 0.5 * sum(waves["dvdd"]) / len(waves["dvdd"])

    def edges(name, rising):
        return clkgen_gaps.crossings(time, waves[name], half, rising)

    # cycles after the last run edge of the deck, with run high
    start = 760e-9
    clock_falls = [t for t in edges("clk", False) if t > start]
    if len(clock_falls) < 2:
        raise ModelError("clkgen: fewer than two clock cycles with run high")
    fall = clock_falls[0]
    p1e_fall = clkgen_gaps.first_after(edges("p1e", False), fall)
    p2_rise = clkgen_gaps.first_after(edges("p2", True), fall)
    p1e_rise = clkgen_gaps.last_before(edges("p1e", True), fall)
    if None in (p1e_fall, p2_rise, p1e_rise):
        raise ModelError("clkgen: phases missing around the clock edge")
    return {"p1e_delay": p1e_fall - fall, "p2_delay": p2_rise - fall, "reset_time": p1e_fall - p1e_rise}


def switch_turn_on(time, gate, terminal_a, terminal_b, level, after):
    lower = [min(a, b) for a, b in zip(terminal_a, terminal_b)]
    drive = [g - x for g, x in zip(gate, lower)]
    return runs.crossing_time(time, drive, level, after)


def flip_turn_on(bench, vdd):
    """Delays from p2 to the flip switch turning on and to its onset, in the switch's block bench."""
    folder, _ = bench.deck("bootstrap_block", "benches/bootstrap_block.sp")
    waves = runs.columns(os.path.join(folder, "stress.txt"), BLOCK_COLUMNS)
    time = waves["time"]
    p2 = waves["v(p2)"]
    delays = []
    for rise in clkgen_gaps.crossings(list(time), list(p2), 0.5 * max(p2), True):
        if rise < 50e-9:
            continue
        try:
            on, onset = (switch_turn_on(time, waves["v(xflip.gate)"], waves["v(outp)"], waves["v(bp)"],
                                        share * vdd, rise) for share in (TURN_ON_SHARE, ONSET_SHARE))
        except ModelError:
            continue
        if onset <= on and on - rise < 5e-9:
            delays.append((on - rise, onset - rise))
    if len(delays) < 2:
        raise ModelError("bootstrap_block: the flip switch turned on in fewer than two cycles")
    return tuple(sum(column) / len(delays) for column in zip(*delays))


SUPPLY_CONTROL = [
    ".control",
    "op",
    "alter @vavdd[acmag] = 1",
    f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}",
    "let differential = real(mag(v(outp) - v(outn)))",
    "let common = real(mag(0.5*(v(outp) + v(outn))))",
    'echo "supply_differential = $&differential"',
    'echo "supply_common = $&common"',
    ".endc",
    ".end",
]


def supply_coupling(bench):
    """Held output against avdd at the ripple frequency, hold configuration."""
    folder = bench.subfolder("supply")
    try:
        rshunt = loops.converging_shunt(folder, bench.header, bench.netlist_path)
        deck = loops.hold_deck("supply coupling of the hold configuration", bench.header, bench.netlist_path,
                               SUPPLY_CONTROL, rshunt)
        output = loops.run_ngspice(folder, "supply", deck)
    except loops.BenchError as error:
        raise ModelError(f"supply: {error}")
    return runs.require(runs.figures(output), ["supply_differential", "supply_common"], "supply")


def transistor_hold(bench, vdd):
    """Sampled inputs, flip-switch turn-on, held outputs and NMOS-cascode currents of the whole circuit."""
    folder = bench.subfolder("hold")
    probed = os.path.join(folder, "probed_netlist.spice")
    with open(bench.netlist_path) as handle:
        netlist = with_cascode_probe(handle.read())
    with open(probed, "w") as handle:
        handle.write(netlist)
    folder, _ = bench.deck("hold", "benches/model_hold.sp", probed)
    waves = runs.columns(os.path.join(folder, "model_hold.txt"), HOLD_COLUMNS)
    cascodes = runs.columns(os.path.join(folder, "cascode.txt"), CASCODE_COLUMNS)
    time = waves["time"]
    half = 0.5 * vdd
    output = waves["v(voutp)"] - waves["v(voutn)"]
    holds = []
    for polarity, sample_at in (("rise", 175e-9), ("fall", 225e-9)):
        fall = runs.crossing_time(time, waves["v(clk)"], half, sample_at - 1e-9, rising=False)
        end = runs.crossing_time(time, waves["v(clk)"], half, fall + 1e-9, rising=True)
        # the input as it stands when the clock falls, before the edge kicks the pins
        sampled = runs.interpolate(time, waves["v(vinp)"] - waves["v(vinn)"], fall)
        on_p = switch_turn_on(time, waves["v(xdut.xflipp.gate)"], waves["v(voutp)"], waves["v(xdut.bp)"],
                              TURN_ON_SHARE * vdd, fall)
        on_n = switch_turn_on(time, waves["v(xdut.xflipn.gate)"], waves["v(voutn)"], waves["v(xdut.bn)"],
                              TURN_ON_SHARE * vdd, fall)
        on = 0.5 * (on_p + on_n)
        held = runs.interpolate(time, output, end)
        short = runs.interpolate(time, output, on + SHORT_HOLD)
        # cascode current against its level when the clock falls, before the slew
        cascode = smallest_share(cascodes["time"], [cascodes[name] for name in CASCODE_COLUMNS[1:]], fall, on,
                                 SHORT_HOLD)
        holds.append({"polarity": polarity, "sampled": sampled, "turn_on": on - fall, "window": end - fall,
                      "settled_error": held - sampled, "short_error": short - sampled,
                      "cascode_share": cascode[0], "cascode_current": cascode[1]})
    return holds


def comparison(settled, short):
    """Largest settled difference, and largest shortened-hold difference as a share of the transistors'.

    Each argument is a list of (transistors, model) pairs, one for each polarity.
    """
    if not settled or not short:
        raise ModelError("no holds to compare")
    worst_settled = max(abs(model - measured) for measured, model in settled)
    if any(measured == 0 for measured, _ in short):
        raise ModelError("the transistors' shortened-hold error is zero, so no share can be taken")
    worst_short = max(abs(model - measured) / abs(measured) for measured, model in short)
    return worst_settled, worst_short


def block_runs(bench, vdd):
    """Figures of the model's block runs at this corner, but the supply, hold and tracking runs."""
    blocks = {}
    blocks["open_loop_gain"], blocks["nondominant_pole"] = open_loop(bench)
    blocks["tail"], blocks["gm"] = transconductance(bench)
    blocks["loop"] = loop_gains(bench)
    blocks["terms"] = noise_terms(bench)
    blocks["levels"], blocks["resistances"], blocks["top_resistance"], blocks["reset_resistance"] = \
        switch_sweep(bench)
    blocks["timing"] = phase_timing(bench)
    blocks["turn_on"], blocks["onset"] = flip_turn_on(bench, vdd)
    return blocks


def sample_and_hold(blocks, kelvin, delay, figures, coupling=0.0, ripple=0.0):
    """The model from the block runs' figures and the tracking delay of the tracking run.

    The hold starts at the flip switch's conduction onset. coupling and ripple
    give the held output's supply term, none by default.
    """
    terms = blocks["terms"]
    loop = blocks["loop"]
    beta = terms["beta"]
    doublet = loop["boost_n_crossing_hz"]
    spacing = doublet_spacing(loop["midband_product"], loop["hold_crossing_hz"], blocks["nondominant_pole"],
                              doublet)
    unity = unity_gain_frequency(loop["hold_crossing_hz"], beta, blocks["open_loop_gain"],
                                 blocks["nondominant_pole"], doublet, spacing)
    load = blocks["gm"] / (2 * math.pi * unity)
    hold_loop = hold.HoldLoop(
        feedback_factor=beta, unity_gain_frequency=unity, open_loop_gain=blocks["open_loop_gain"],
        nondominant_pole=blocks["nondominant_pole"], doublet_frequency=doublet, doublet_spacing=spacing,
        slew_rate=slew_rate(blocks["tail"], load), load_capacitance=load,
        sampling_capacitance=1e-12 * terms["cs_pf"])
    start = blocks["timing"]["p2_delay"] + blocks["onset"]
    return SampleAndHold(
        loop=hold_loop, settling_time=0.5 / SAMPLE_RATE - start, reset_time=blocks["timing"]["reset_time"],
        reset_resistance=blocks["reset_resistance"], source_resistance=SOURCE_RESISTANCE,
        top_resistance=blocks["top_resistance"], switch_levels=blocks["levels"],
        switch_resistances=blocks["resistances"], common_mode=COMMON_MODE, temperature=kelvin,
        hold_noise=1e-6 * terms["hold_noise_uv"], supply_coupling=coupling, ripple_amplitude=ripple,
        ripple_frequency=RIPPLE_HZ, sample_rate=SAMPLE_RATE,
        sources={"corner": os.environ.get("SIGNOFF_CORNER", ""), "figures": figures}, tracking_delay=delay)


def main():
    folder, header, netlist_path, temperature, vdd = loops.bench_environment("model", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    vdd = float(vdd)
    kelvin = float(temperature) + 273.15
    bench = Bench(folder, header, netlist_path)
    try:
        blocks = block_runs(bench, vdd)
        coupling, common_coupling = supply_coupling(bench)
        transistors = transistor_hold(bench, vdd)
        tracked, delay = tracking.tracking_run(bench)
    except (ModelError, loops.BenchError, loopgain.LoopError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")

    try:
        system = sample_and_hold(blocks, kelvin, delay, "block runs of the model bench", coupling,
                                 RIPPLE_AMPLITUDE)
        system.save(os.path.join(folder, "parameters.json"))
        hold_loop = system.loop
        beta = hold_loop.feedback_factor
        terms = blocks["terms"]
        timing = blocks["timing"]
        turn_on, onset = blocks["turn_on"], blocks["onset"]
        load = hold_loop.load_capacitance

        # settled and shortened-hold errors, both polarities
        rows = []
        for measured in transistors:
            sign = 1 if measured["polarity"] == "rise" else -1
            model_settled = float(held_output(system, sign * FULL_SCALE, -sign * FULL_SCALE)[0]) - sign * FULL_SCALE
            model_short = float(held_output(system, sign * FULL_SCALE, -sign * FULL_SCALE,
                                            after_turn_on=SHORT_HOLD + turn_on - onset)[0]) - sign * FULL_SCALE
            rows.append((measured, model_settled, model_short))
        sndr = spectrum.write_spectrum(os.path.join(folder, "spectrum.txt"), system)
        settled, short = comparison([(r[0]["settled_error"], r[1]) for r in rows],
                                    [(r[0]["short_error"], r[2]) for r in rows])
    except (ModelError, ValueError) as error:
        sys.exit(f"model: {error}")

    # figures
    print(f"beta = {beta:.4f}")
    print(f"cs_pf = {terms['cs_pf']:.4f}")
    print(f"open_loop_gain_db = {20 * math.log10(hold_loop.open_loop_gain):.2f}")
    print(f"unity_gain_mhz = {1e-6 * hold_loop.unity_gain_frequency:.2f}")
    print(f"nondominant_pole_mhz = {1e-6 * hold_loop.nondominant_pole:.1f}")
    print(f"doublet_mhz = {1e-6 * hold_loop.doublet_frequency:.1f}")
    print(f"doublet_spacing = {hold_loop.doublet_spacing:.4f}")
    print(f"load_pf = {1e12 * load:.3f}")
    print(f"tail_ua = {1e6 * blocks['tail']:.1f}")
    print(f"slew_v_per_us = {1e-6 * hold_loop.slew_rate:.1f}")
    print(f"p2_delay_ns = {1e9 * timing['p2_delay']:.3f}")
    print(f"turn_on_ns = {1e9 * turn_on:.3f}")
    print(f"onset_ns = {1e9 * onset:.3f}")
    print(f"settling_ns = {1e9 * system.settling_time:.2f}")
    print(f"sampled_noise_uv = {1e6 * system.sampled_noise():.2f}")
    print(f"hold_noise_uv = {terms['hold_noise_uv']:.2f}")
    print(f"excess_factor = {noise.excess_factor(system.hold_noise, kelvin, beta, load):.3f}")
    print(f"total_noise_uv = {1e6 * system.total_noise():.2f}")
    print(f"supply_coupling_db = {supply.coupling_db(coupling):.1f}")
    print(f"supply_common_db = {supply.coupling_db(common_coupling):.1f}")
    for measured, model_settled, model_short in rows:
        name = measured["polarity"]
        print(f"transistor_turn_on_{name}_ns = {1e9 * measured['turn_on']:.3f}")
        print(f"transistor_settled_{name}_mv = {1e3 * measured['settled_error']:.4f}")
        print(f"model_settled_{name}_mv = {1e3 * model_settled:.4f}")
        print(f"transistor_short_{name}_mv = {1e3 * measured['short_error']:.4f}")
        print(f"model_short_{name}_mv = {1e3 * model_short:.4f}")
    cascode = min((measured["cascode_share"], measured["cascode_current"]) for measured, _, _ in rows)
    print(f"cascode_min_share = {cascode[0]:.3f}")
    print(f"cascode_min_ua = {1e6 * cascode[1]:.1f}")
    print(f"agreement_mv = {1e3 * settled:.4f}")
    print(f"short_agreement_pct = {100 * short:.1f}")
    print(f"tracking_hd3_dbc = {tracked['tracking_hd3_dbc']:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {used.ru_utime + used.ru_stime:.0f}")


if __name__ == "__main__":
    main()
