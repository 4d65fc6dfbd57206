#!/usr/bin/env python3
"""Phase margins of the hold, common-mode and booster loops, by Tian's method."""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopgain  # noqa: E402

# loop name: (probe elements, differential), the p side first
LOOPS = {
    "hold": (["hold_p", "hold_n"], True),
    "cm": (["cm"], False),
    "boost_n": (["boost_n_p", "boost_n_n"], True),
    "boost_p": (["boost_p_p", "boost_p_n"], True),
    "boost_n_cm": (["boost_n_cm"], False),
    "boost_p_cm": (["boost_p_cm"], False),
}

# breaks inside the amplifier: (probe, gate net, channel nets) where a channel net at
# either end singles out the driven devices, because an extraction may give source and
# drain of each finger in either order; their gate moves to a new net
INNER_BREAKS = [
    ("cm", "cmc", ("vss",)),
    ("boost_n_p", "gnp", ("fp",)),
    ("boost_n_n", "gnn", ("fn",)),
    ("boost_p_p", "gpp", ("up",)),
    ("boost_p_n", "gpn", ("un",)),
    ("boost_n_cm", "bncm", ("bnlp", "bnln")),
    ("boost_p_cm", "bpcm", ("gpp", "gpn")),
]

# the hold-loop probes sit in the bench between the sampling capacitors and the amplifier
OUTER_PROBES = {"hold_p": "topp", "hold_n": "topn"}

AMPLIFIER_PORTS = "xp xn outp outn p1 p1b p2 p2b vcm cmc vbp vbn vcp vcn avdd vss".split()

DRAIN, GATE, SOURCE = 1, 2, 3

# devices are found by model and terminal nets, because an extracted netlist renumbers them
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

BENCH = """\
* hold configuration
* the bootstrap plates leak only femtoamperes at -40 C, so rshunt gives them a dc level
.options rshunt={rshunt}
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
iref avdd iref 20u
rref avdd iref 10meg
vvcm vcmsource 0 0.6
rvcm vcmsource vcm 1k
vp1 p1 0 0
vp1b p1b 0 {{dvdd}}
vp2 p2 0 {{dvdd}}
vp2b p2b 0 0
vp1e p1e 0 0
vp1eb p1eb 0 {{dvdd}}
vinp inpsource 0 0.6
vinn innsource 0 0.6
rinp inpsource vinp 50
rinn innsource vinn 50

xbias iref vcmi vbp vbn vcp vcn avdd 0 bias
xinp vinp bp p1 p1b avdd 0 bootstrap
xinn vinn bn p1 p1b avdd 0 bootstrap
xsampler bp bn topp topn outp outn vcmi vcm p1e p1eb avdd 0 sampler
xota xp xn outp outn p1 p1b p2 p2b vcm cmc vbp vbn vcp vcn avdd 0 ota_probe
xflipp outp bp p2 p2b avdd 0 bootstrap
xflipn outn bn p2 p2b avdd 0 bootstrap
xkeep outp outn vcm cmc vbn avdd 0 cmkeep
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

* hold-loop break between the sampling capacitors and the amplifier inputs
vprobe_hold_p topp xp dc 0 ac 0
iprobe_hold_p 0 topp dc 0 ac 0
vprobe_hold_n topn xn dc 0 ac 0
iprobe_hold_n 0 topn dc 0 ac 0

* dc servos: inputs at vcmi with the output differential at zero, output cm at vcm,
* boosted flip gates at their hold level
bservo_dm dmservo 0 v = 10*(v(outp) - v(outn))
bservo_xp xpservo 0 v = v(vcmi) + 0.5*v(dmservo)
bservo_xn xnservo 0 v = v(vcmi) - 0.5*v(dmservo)
lservo_xp xpservo xp 1e12
lservo_xn xnservo xn 1e12
bservo servo 0 v = v(vbn) + 0.4*tanh(300*(0.5*(v(outp)+v(outn)) - v(vcm)))
lservo_cmc servo cmc 1e12

* the boost and doubler capacitors hold no dc level, so their plates are servoed to
* the levels each switch holds in this phase; the inductors leave the ac path free
vfliptop fliptop 0 {{0.6 + {boost}*vdd}}
vflipn1 flipn1 0 {{2*{boost}*vdd}}
vflipn2 flipn2 0 {{vdd}}
vflipcontrol flipcontrol 0 0.6
lservo_flipcontrol_p flipcontrol xflipp.control 1e12
lservo_flipcontrol_n flipcontrol xflipn.control 1e12
vinputtop inputtop 0 {{vdd}}
vinputn1 inputn1 0 {{vdd}}
vinputn2 inputn2 0 {{2*{boost}*vdd}}
lservo_fliptop_p fliptop xflipp.top 1e12
lservo_fliptop_n fliptop xflipn.top 1e12
lservo_flipn1_p flipn1 xflipp.n1 1e12
lservo_flipn1_n flipn1 xflipn.n1 1e12
lservo_flipn2_p flipn2 xflipp.n2 1e12
lservo_flipn2_n flipn2 xflipn.n2 1e12
lservo_inputtop_p inputtop xinp.top 1e12
lservo_inputtop_n inputtop xinn.top 1e12
lservo_inputn1_p inputn1 xinp.n1 1e12
lservo_inputn1_n inputn1 xinn.n1 1e12
lservo_inputn2_p inputn2 xinp.n2 1e12
lservo_inputn2_n inputn2 xinn.n2 1e12
"""


# Newton's method lands on the operating point of some mismatch samples at -40 C only
# with one of these shunts from every node to ground. Each is over 100 times the
# amplifier's output resistance, so the loop gains move by less than 1 %.
SHUNTS = ("1e10", "1e9", "1e11", "3e9", "3e10")

# input and output common mode against their levels, in mV
OPERATING_POINT = [
    "let input_error = 1000*abs(0.5*(v(xp)+v(xn)) - v(vcmi))",
    "let output_error = 1000*abs(0.5*(v(outp)+v(outn)) - v(vcm))",
    "let balance_error = 1000*abs(v(outp) - v(outn))",
    "let op_error_mv = max(max(input_error, output_error), balance_error)",
    'echo "op_error_mv = $&op_error_mv"',
]


class BenchError(Exception):
    pass


def subckt_lines(netlist, name):
    lines = netlist.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise BenchError(f"no subcircuit {name} in the netlist")


def devices_on(lines, models, gate, channels):
    """(index, words) of each device line of a subcircuit with its gate on gate and a channel
    terminal on one of channels.

    Devices are found by model and nets, because an extraction renumbers them and orders
    source and drain freely.
    """
    found = []
    for index, line in enumerate(lines[1:-1], 1):
        words = line.split()
        if len(words) < 6 or words[5] not in models or words[GATE] != gate:
            continue
        if words[DRAIN] in channels or words[SOURCE] in channels:
            found.append((index, words))
    return found


def probe_copy(lines):
    """The amplifier with every inner break opened and its probe sources placed."""
    out = list(lines)
    out[0] = re.sub(r"^(\.subckt\s+)\S+", r"\1ota_probe", out[0], flags=re.I)
    probes = []
    for probe, net, channel in INNER_BREAKS:
        found = devices_on(out, MOS_MODELS, net, channel)
        if not found:
            raise BenchError(f"no device driven by {net} to break for {probe}")
        for index, words in found:
            words[GATE] = f"{net}_gate"
            out[index] = " ".join(words)
        probes.append(f"vprobe_{probe} {net} {net}_gate dc 0 ac 0")
        probes.append(f"iprobe_{probe} 0 {net} dc 0 ac 0")
    return out[:-1] + probes + [out[-1]]


def element(probe, kind):
    return f"@{kind}probe_{probe}" if probe in OUTER_PROBES else f"@{kind}.xota.{kind}probe_{probe}"


def control(loops):
    out = [".control", "op"] + OPERATING_POINT
    for name, (probes, differential) in loops.items():
        for run, kind in enumerate(("v", "i"), 1):
            for side, probe in enumerate(probes):
                sign = -1 if (differential and side == 1) else 1
                out.append(f"alter {element(probe, kind)}[acmag] = {sign}")
            out.append("ac dec 40 1k 100g")
            # a differential loop is read from half the difference of both sides, because
            # under mismatch one side alone carries some common mode, and at a loop gain of
            # several hundred that is enough to flip the sign that Tian's formula reads
            if differential:
                out.append(f"let {name}_v{run} = (v({node(probes[0])}) - v({node(probes[1])}))/2")
                out.append(f"let {name}_i{run} = (i({source(probes[0])}) - i({source(probes[1])}))/2")
            else:
                out.append(f"let {name}_v{run} = v({node(probes[0])})")
                out.append(f"let {name}_i{run} = i({source(probes[0])})")
            out.append(f"wrdata {name}_{run}.txt {name}_v{run} {name}_i{run}")
            for probe in probes:
                out.append(f"alter {element(probe, kind)}[acmag] = 0")
    out += [".endc", ".end"]
    return out


def node(probe):
    if probe in OUTER_PROBES:
        return OUTER_PROBES[probe]
    inner = dict((p, n) for p, n, _ in INNER_BREAKS)[probe]
    # the bench wires every amplifier port to a net of the same name
    return inner if inner in AMPLIFIER_PORTS else f"xota.{inner}"


def source(probe):
    return f"vprobe_{probe}" if probe in OUTER_PROBES else f"v.xota.vprobe_{probe}"


def read_columns(path):
    """wrdata of two complex vectors: freq re im freq re im."""
    rows = []
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                if len(words) != 6:
                    raise BenchError(f"{path}: unexpected line {line.strip()!r}")
                values = [float(w) for w in words]
                rows.append((values[0], complex(values[1], values[2]), complex(values[4], values[5])))
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}")
    if not rows:
        raise BenchError(f"{path}: no data")
    return rows


def margin(folder, name):
    first = read_columns(os.path.join(folder, f"{name}_1.txt"))
    second = read_columns(os.path.join(folder, f"{name}_2.txt"))
    if len(first) != len(second):
        raise BenchError(f"{name}: the two runs differ in length")
    freqs = [row[0] for row in first]
    gains = [loopgain.tian(a[1], a[2], b[1], b[2]) for a, b in zip(first, second)]
    value, crossing = loopgain.phase_margin(freqs, gains)
    return value, crossing, abs(gains[0])


def operating_point(output):
    found = re.findall(r"^op_error_mv = (\S+)$", output, re.M)
    if len(found) != 1:
        raise BenchError("no operating point figure in the ngspice output")
    return f"op_error_mv = {float(found[0]):.4g}"


def hold_deck(title, header, netlist_path, control_lines, rshunt=SHUNTS[0]):
    """The hold configuration around the probed amplifier, with the given control block."""
    with open(netlist_path) as handle:
        netlist = handle.read()
    probe = probe_copy(subckt_lines(netlist, "ota"))
    lines = [title, f".include {header}", f".include {netlist_path}"] + probe + \
        [BENCH.format(boost="0.9", rshunt=rshunt)] + control_lines
    return "\n".join(lines)


def converging_shunt(folder, header, netlist_path):
    """The first shunt of SHUNTS for which the operating point of the hold configuration converges."""
    for rshunt in SHUNTS:
        deck = hold_deck("operating point of the hold configuration", header, netlist_path,
                         [".control", "op"] + OPERATING_POINT + [".endc", ".end"], rshunt)
        try:
            output = run_ngspice(folder, "operating_point", deck)
            operating_point(output)
        except (BenchError, ValueError):
            continue
        # a failed operating point falls back to a transient one, which can rest on a rail
        if "Transient op started" not in output:
            return rshunt
    raise BenchError(f"no operating point with rshunt of {', '.join(SHUNTS)}")


def run_ngspice(folder, name, deck):
    """Run one deck in the run folder with the kit's models; the output on success."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck + "\n")
    kit_init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit_init, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write("set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=1200)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise BenchError(f"ngspice failed, see {name}.log")
    return output


def bench_environment(bench, *extra):
    """The values of SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the extra names; exits when one is unset."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") + extra
    values = [os.environ.get(name) for name in names]
    if not all(values):
        sys.exit(f"{bench}: {', '.join(names[:-1])} and {names[-1]} must be set")
    return values


def main():
    folder, header, netlist_path = bench_environment("loops")
    try:
        rshunt = converging_shunt(folder, header, netlist_path)
        deck = hold_deck("loop gains of the hold configuration", header, netlist_path, control(LOOPS), rshunt)
        output = run_ngspice(folder, "loops", deck)
        print(operating_point(output))
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"loops: {error}")

    # a loop whose margin is undefined prints no figure, so its row is not measured
    failed = []
    for name in LOOPS:
        try:
            value, crossing, low = margin(folder, name)
        except (BenchError, loopgain.LoopError) as error:
            print(f"loops: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{name}_pm_deg = {value:.3f}")
        print(f"{name}_crossing_hz = {crossing:.4g}")
        print(f"{name}_low_gain = {low:.4g}")
    if failed:
        sys.exit(f"loops: no margin for {', '.join(failed)}")


if __name__ == "__main__":
    main()
