#!/usr/bin/env python3
import fnmatch
import os
import sys
from collections import defaultdict, namedtuple

# phase table
#   phases        instance    devices              switch
PHASE_TABLE = [
    ("p1e p1eb", "xsampler", "Mtop_p Mtop_n", "top-plate switches"),
    ("p1e p1eb", "xsampler", "Mreset_n Mreset_p", "output reset"),
    ("p1 p1b", "xinp", "*", "input bootstrap"),
    ("p1 p1b", "xinn", "*", "input bootstrap"),
    ("p1 p1b", "xota", "Mra* Mrb*", "cmfb refresh"),
    ("p2 p2b", "xflipp", "*", "flip bootstrap"),
    ("p2 p2b", "xflipn", "*", "flip bootstrap"),
    ("p2 p2b", "xota", "Msa* Msb*", "cmfb share"),
    ("p1", "xclock", "Xp1late", "non-overlap feedback"),
    ("p2", "xclock", "Xp2late", "non-overlap feedback"),
]
PHASES = ["p1e", "p1eb", "p1", "p1b", "p2", "p2b"]
GENERATOR = "xclock"

# terminal kinds of kit devices
MOS = ["gate" if pin == "g" else "channel" for pin in "dgsb"]
KIT_DEVICES = {
    "sg13_lv_nmos": MOS,
    "sg13_lv_pmos": MOS,
    "sg13_hv_nmos": MOS,
    "sg13_hv_pmos": MOS,
    "cap_cmim": ["plate", "plate"],
    "rppd": ["end", "end", "end"],
    "rsil": ["end", "end", "end"],
    "rhigh": ["end", "end", "end"],
    "cparasitic": ["wire", "wire"],
}
CELL_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL_OUTPUTS = {"Q", "Q_N", "X", "Y", "Z", "GCLK", "L_HI", "L_LO"}
CELL_CLOCKS = {"CLK", "GATE", "GATE_N"}
CELL_SUPPLIES = {"VDD", "VSS"}
GATES = {"gate", "input", "clock input"}
LOADS = GATES | {"plate", "end"}
DRIVERS = {"output", "channel"}

Leaf = namedtuple("Leaf", "path parent name model nets kinds")


class NetlistError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}")
    lines = []
    for number, line in enumerate(raw, 1):
        text = line.split("$")[0].split(";")[0].strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text and not text.startswith("*"):
            lines.append((f"{path}:{number}", text))
    return lines


def read_subckts(paths):
    subckts = {}
    for path in paths:
        current = None
        for where, text in read_lines(path):
            words = text.split()
            key = words[0].lower()
            nets = [word.lower() for word in words[1:] if "=" not in word]
            if key == ".subckt" and current is None and nets:
                name = nets[0]
                if name in subckts:
                    raise NetlistError(f"{where}: subcircuit {name} defined twice")
                current = subckts[name] = (nets[1:], [], where)
            elif key == ".ends" and current is not None:
                current = None
            elif key[0] in "xmcr" and current is not None and len(nets) >= 2:
                current[1].append((words[0], nets[:-1], nets[-1], where))
            elif key == ".end" and current is None:
                pass
            else:
                raise NetlistError(f"{where}: unparsed line: {text}")
        if current is not None:
            raise NetlistError(f"{current[2]}: no .ends")
    return subckts


def read_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    cells = {}
    for where, text in read_lines(os.path.join(root, CELL_LIBRARY)):
        words = text.split()
        if words[0].lower() == ".subckt":
            kinds = []
            for pin in words[2:]:
                if pin in CELL_OUTPUTS:
                    kinds.append("output")
                elif pin in CELL_CLOCKS:
                    kinds.append("clock input")
                else:
                    kinds.append("supply" if pin in CELL_SUPPLIES else "input")
            cells[words[1].lower()] = kinds
    return cells


def flatten(subckts, cells, name, path="", ports=None, leaves=None, stack=()):
    leaves = [] if leaves is None else leaves
    body = subckts[name][1]
    ports = ports or {}

    def resolve(net):
        if net in ports:
            return ports[net]
        return f"{path}.{net}" if path and net != "0" else net

    for instance, pins, model, where in body:
        nets = [resolve(pin) for pin in pins]
        terminals = subckts[model][0] if model in subckts else KIT_DEVICES.get(model) or cells.get(model)
        if terminals is None:
            raise NetlistError(f"{where}: unknown subcircuit {model}")
        if len(pins) != len(terminals):
            raise NetlistError(f"{where}: {instance} has {len(pins)} nets, {model} takes {len(terminals)}")
        if model in subckts:
            if model in stack + (name,):
                raise NetlistError(f"{where}: {model} instantiates itself")
            inner = f"{path}.{instance}" if path else instance
            flatten(subckts, cells, model, inner, dict(zip(terminals, nets)), leaves, stack + (name,))
            continue

        # xschem prefixes kit devices with x, the table names them as drawn
        device = instance
        if model in KIT_DEVICES and device[:1] in "xX" and device[1:2].lower() in ("m", "c", "r"):
            device = device[1:]
        leaves.append(Leaf(f"{path}.{device}" if path else device, path, device, model, nets, terminals))
    return leaves


def within(leaf, instance):
    return leaf.path.lower().startswith(instance.lower() + ".")


def controls(leaf):
    return [net for net, kind in zip(leaf.nets, leaf.kinds) if kind in LOADS]


def rows_of(leaf):
    rows = []
    for row in PHASE_TABLE:
        phases, instance, devices, switch = row
        if devices == "*":
            if within(leaf, instance):
                rows.append(row)
        elif leaf.parent.lower() == instance.lower():
            if any(fnmatch.fnmatch(leaf.name.lower(), pattern.lower()) for pattern in devices.split()):
                rows.append(row)
    return rows


def check(leaves):
    problems = defaultdict(list)
    gates = defaultdict(int)
    others = defaultdict(int)

    # every load and driver on a phase net
    driven = set()
    for leaf in leaves:
        for net, kind in zip(leaf.nets, leaf.kinds):
            if net not in PHASES:
                continue
            if kind in DRIVERS:
                if within(leaf, GENERATOR):
                    driven.add(net)
                else:
                    problems[net].append(f"{leaf.path} {kind} drives {net} from outside {GENERATOR}")
                continue
            if kind not in LOADS:
                continue
            if kind in GATES:
                gates[net] += 1
            else:
                others[net] += 1
            rows = rows_of(leaf)
            if not rows:
                problems[net].append(f"{leaf.path} {kind} is on no switch of the phase table")
            elif not any(net in row[0].split() for row in rows):
                phases, _, _, switch = rows[0]
                problems[net].append(f"{leaf.path} {kind} belongs to {switch} on {phases.replace(' ', '/')}")
    for net in PHASES:
        if net not in driven:
            problems[net].append(f"not driven by {GENERATOR}")

    # every switch of the table on its phase
    for phases, instance, devices, switch in PHASE_TABLE:
        phases = phases.split()
        members = [leaf for leaf in leaves if within(leaf, instance)]
        if devices == "*":
            if not members:
                problems[phases[0]].append(f"{switch} {instance} is missing")
            for phase in phases:
                if not any(phase in controls(leaf) for leaf in members):
                    problems[phase].append(f"{switch} {instance} has nothing on {phase}")
            continue
        for pattern in devices.split():
            matched = [leaf for leaf in members if leaf.parent.lower() == instance.lower()
                       and fnmatch.fnmatch(leaf.name.lower(), pattern.lower())]
            if not matched:
                problems[phases[0]].append(f"{switch} {instance}.{pattern} is missing")
            for leaf in matched:
                nets = controls(leaf)
                if "mos" in leaf.model:
                    # nmos gates take the phase, pmos gates its complement
                    wanted = phases[-1] if "pmos" in leaf.model else phases[0]
                    if nets[0] != wanted:
                        problems[wanted].append(f"{switch} {leaf.path} gate on {nets[0]}, not {wanted}")
                elif not set(nets) & set(phases):
                    problems[phases[0]].append(f"{switch} {leaf.path} is not on {'/'.join(phases)}")
    return gates, others, problems


def main(paths):
    try:
        subckts = read_subckts(paths)
        if not subckts:
            raise NetlistError(f"{paths[0]}: no .subckt")
        top = next(iter(subckts))
        leaves = flatten(subckts, read_cells(), top)
    except NetlistError as error:
        print(f"phasecheck: {error}", file=sys.stderr)
        return 2
    gates, others, problems = check(leaves)
    for net in PHASES:
        if problems[net]:
            for problem in problems[net]:
                print(f"{net}: {problem}")
        else:
            print(f"{net}: {gates[net]} gates, {others[net]} other loads, ok")
    return 1 if any(problems.values()) else 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: phasecheck.py TOP.spice [BLOCK.spice ...]")
    sys.exit(main(sys.argv[1:]))
