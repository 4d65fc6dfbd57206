#!/usr/bin/env python3
"""Currents of the folded cascode through the first full-scale hold of the hold bench."""
import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import loops  # noqa: E402
import model_bench  # noqa: E402
from model.settling import ModelError  # noqa: E402

# (probe, model, gate net, channel net); each probe's current is the one its devices deliver into the channel net
PROBES = [
    ("tail", "sg13_lv_pmos", "vbp", "ts"),
    ("inp", "sg13_lv_pmos", "xp", "fp"),
    ("inn", "sg13_lv_pmos", "xn", "fn"),
    ("sinkp", "sg13_lv_nmos", "vbn", "fp"),
    ("sinkn", "sg13_lv_nmos", "vbn", "fn"),
    ("cmfbp", "sg13_lv_nmos", "cmc", "fp"),
    ("cmfbn", "sg13_lv_nmos", "cmc", "fn"),
    ("casp", "sg13_lv_nmos", "gnp", "fp"),
    ("casn", "sg13_lv_nmos", "gnn", "fn"),
    ("pcasp", "sg13_lv_pmos", "gpp", "outp"),
    ("pcasn", "sg13_lv_pmos", "gpn", "outn"),
]
INNER = ["ts", "fp", "fn", "gnp", "gnn", "gpp", "gpn", "bncm"]
OUTER = ["xdut.xp", "xdut.xn", "voutp", "voutn", "xdut.cmc", "xdut.p2"]

# the first hold samples at the clock fall of 175 ns
CLOCK_FALL = 175.1e-9
WINDOW = 10e-9


def probed(lines):
    """The amplifier under its own name, with a 0 V probe on each channel net of PROBES."""
    try:
        out = model_bench.probed_amplifier(lines, PROBES)
    except ModelError as error:
        sys.exit(str(error))
    out[0] = lines[0]
    return out


def amplifier(cells, args):
    lines = loops.subckt_lines(cells, "ota")
    for rule in args.sub:
        pattern, _, replacement = rule.partition("=>")
        lines = [re.sub(pattern, replacement, line) for line in lines]
    if args.double:
        twins = [line.replace(line.split()[0], line.split()[0] + "_twin", 1) for line in lines[1:-1]
                 if re.match(r"x", line, re.I) and set(line.split()[1:5]) & set(args.double.split(","))]
        lines = lines[:-1] + twins + lines[-1:]
    lines = probed(lines[:-1] + args.add + lines[-1:])

    # a resistor between cmc and the cmfb gates, placed after the probes have found those gates
    if args.cmfb_r:
        for index, words in loops.devices_on(lines, ("sg13_lv_nmos",), "cmc", ("fp_cmfbp", "fn_cmfbn")):
            words[loops.GATE] = "cmg"
            lines[index] = " ".join(words)
        lines = lines[:-1] + [f"rcmfb cmc cmg {args.cmfb_r}"] + lines[-1:]
    return lines


def summary(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    wave = {name: data[:, index] for index, name in enumerate(names)}
    time = wave["time"]

    def current(name):
        return wave[f"i(v.xdut.xota.v{name})"]

    def node(name):
        return wave[f"v(xdut.xota.{name})"]

    p2 = wave["v(xdut.p2)"]
    rise = time[np.nonzero((time > CLOCK_FALL) & (p2 > 0.5 * p2.max()))[0][0]]
    after = time >= rise
    excursion = max(np.max(np.abs(node(net)[after] - node(net)[-1])) for net in ("fp", "fn"))
    window = after & (time <= rise + WINDOW)
    shares = []
    for name in ("casp", "casn"):
        quiescent = np.interp(CLOCK_FALL, time, current(name))
        index = np.nonzero(window)[0][np.argmin(current(name)[window])]
        shares.append((current(name)[index] / quiescent, index, name))
    share, index, side = min(shares)
    print(f"fold_excursion_mv = {1e3 * excursion:.1f}")
    print(f"cascode_min_share = {share:.3f}")
    print(f"cascode_min_at_ns = {1e9 * (time[index] - rise):.2f}")
    quiescent = np.interp(CLOCK_FALL, time, current("tail"))
    print(f"tail_quiescent_ua = {1e6 * quiescent:.1f}")
    pair, sink, cmfb = ("inp", "sinkp", "cmfbp") if side == "casp" else ("inn", "sinkn", "cmfbn")
    for name in ("tail", pair, sink, cmfb, side):
        print(f"{name}_at_min_ua = {1e6 * abs(current(name)[index]):.1f} "
              f"(quiescent {1e6 * abs(np.interp(CLOCK_FALL, time, current(name))):.1f})")
    print(f"pair_peak_ua = {1e6 * np.max(current(pair)[window]):.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder of the hold bench from signoff sim")
    parser.add_argument("out")
    parser.add_argument("--stop", default="215n")
    parser.add_argument("--add", action="append", default=[], help="an element line for the amplifier")
    parser.add_argument("--sub", action="append", default=[], help="PATTERN=>REPLACEMENT on the amplifier's lines")
    parser.add_argument("--double", help="nets, with commas; every device on one of them gets a twin in parallel")
    parser.add_argument("--cmfb-r", help="a resistor between cmc and the cmfb gates, in ohms")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    with open(os.path.join(args.run, "cells.spice")) as handle:
        cells = handle.read()
    lines = cells.splitlines()
    original = loops.subckt_lines(cells, "ota")
    start = lines.index(original[0])
    lines = lines[:start] + amplifier(cells, args) + lines[start + len(original):]
    with open(os.path.join(args.out, "cells.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # the hold deck as signoff wrote it, with a shorter run that saves the probes
    with open(os.path.join(args.run, "run.sp")) as handle:
        head = handle.read().partition(".control")[0]
    vectors = [f"i(v.xdut.xota.v{name})" for name, *_ in PROBES]
    vectors += [f"v(xdut.xota.{net})" for net in INNER] + [f"v({net})" for net in OUTER]
    control = [".control", "op", "let refresh_level = v(xdut.xota.cmref)", "set cmc_level = $&refresh_level",
               "alterparam cmc_start = $cmc_level", "reset", "save " + " ".join(vectors),
               f"tran 50p {args.stop} 0 50p", "set wr_singlescale", "set wr_vecnames",
               "wrdata probe.txt " + " ".join(vectors), ".endc", ".end"]
    with open(os.path.join(args.out, "probe.sp"), "w") as handle:
        handle.write(head + "\n".join(control) + "\n")
    run_root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(args.run))))
    shutil.copy(os.path.join(run_root, "spice", ".spiceinit"), os.path.join(args.out, ".spiceinit"))

    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=args.out, capture_output=True, text=True)
    with open(os.path.join(args.out, "probe.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(os.path.join(args.out, "probe.txt")):
        sys.exit(f"ngspice failed, see {args.out}/probe.log")
    summary(os.path.join(args.out, "probe.txt"))


if __name__ == "__main__":
    main()
