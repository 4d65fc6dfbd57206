#!/usr/bin/env python3
"""Terminal stress and well bias of every MOS in the bootstrapped switches of a run.

Reads the run's deck and the cells it includes, finds every instance of the
switch cell at any depth, and evaluates its devices on the waveforms that the
deck wrote with wrdata (wr_singlescale, wr_vecnames).
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
GROUNDS = {"0", "gnd", "vss!", "gnd!"}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class InputError(Exception):
    pass


def seconds(text):
    """A time as SPICE writes it (50n, 3e-9)."""
    text = text.strip().lower().rstrip("s")
    try:
        if text and text[-1] in SCALES:
            return float(text[:-1]) * SCALES[text[-1]]
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError("continuation line without a start")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.split(r"\s+\$|;", line)[0].strip() for line in lines]


def read_deck(path):
    """Top-level lines and subcircuits of a deck and the files it includes."""
    top = []
    cells = {}
    pending = [path]
    seen = set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        try:
            with open(name) as handle:
                text = handle.read()
        except OSError as error:
            raise InputError(f"cannot read {name}: {error}")
        current = None
        for line in logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".include":
                target = words[1].strip("'\"")
                if not os.path.isabs(target):
                    target = os.path.join(os.path.dirname(name), target)
                if os.path.dirname(os.path.abspath(target)) == os.path.dirname(os.path.abspath(path)):
                    pending.append(target)
                continue
            if head == ".subckt":
                current = {"ports": [w.lower() for w in words[2:] if "=" not in w], "lines": []}
                cells[words[1].lower()] = current
                continue
            if head == ".ends":
                current = None
                continue
            if current is not None:
                current["lines"].append(line)
            elif name == path:
                top.append(line)
    return top, cells


def instance_nets(line):
    words = [w.lower() for w in line.split() if "=" not in w]
    return words[0], words[1:-1], words[-1]


def devices_of(cell_name, cells, prefix, mapping):
    """MOS devices under one instance, terminals as hierarchical node names."""
    found = []
    for line in cells[cell_name]["lines"]:
        if not line[0].lower() in "xm":
            continue
        name, nets, model = instance_nets(line)
        nodes = []
        for net in nets:
            if net in mapping:
                nodes.append(mapping[net])
            elif net in GROUNDS:
                nodes.append("0")
            else:
                nodes.append(f"{prefix}.{net}")
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise InputError(f"{prefix}.{name}: {len(nodes)} terminals")
            found.append({"name": f"{prefix}.{name}", "type": MOS_MODELS[model],
                          "d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3]})
        elif model in cells:
            ports = cells[model]["ports"]
            if len(ports) != len(nodes):
                raise InputError(f"{prefix}.{name}: {len(nodes)} nets for {model}")
            found.extend(devices_of(model, cells, f"{prefix}.{name}", dict(zip(ports, nodes))))
    return found


def switch_instances(top, cells, cell):
    """Every instance of the switch cell at any depth, named by its hierarchical path."""
    if cell not in cells:
        raise InputError(f"no subcircuit {cell} in the run")
    instances = []

    def walk(lines, prefix, mapping):
        for line in lines:
            if line[0].lower() != "x":
                continue
            name, nets, model = instance_nets(line)
            if model not in cells:
                continue
            ports = cells[model]["ports"]
            path = f"{prefix}.{name}" if prefix else name
            if len(nets) != len(ports):
                raise InputError(f"{path}: {len(nets)} nets for {model}")
            nodes = {}
            for port, net in zip(ports, nets):
                if net in mapping:
                    nodes[port] = mapping[net]
                elif net in GROUNDS:
                    nodes[port] = "0"
                else:
                    nodes[port] = f"{prefix}.{net}" if prefix else net
            if model == cell:
                instances.append({"name": path, "ports": nodes,
                                  "devices": devices_of(cell, cells, path, nodes)})
            else:
                walk(cells[model]["lines"], path, nodes)

    walk(top, "", {})
    if not instances:
        raise InputError(f"no instance of {cell} in the run")
    return instances


def read_waves(path):
    """Node voltages of the run by node name, with ground as "0"."""
    try:
        columns = wrdata.read(path)
    except wrdata.WrdataError as error:
        raise InputError(str(error))
    waves = {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): column for name, column in columns.items()}
    waves["0"] = [0.0] * len(columns["time"])
    return waves


def node(waves, name):
    if name not in waves:
        raise InputError(f"node {name} was not written")
    return waves[name]


def device_stress(device, waves, start=0.0):
    """Largest |Vgs|, |Vgd|, |Vds| of one device, and for a PMOS its junction forward bias."""
    d, g, s, b = (node(waves, device[t]) for t in "dgsb")
    stress = (0.0, "")
    forward = 0.0
    for t, vd, vg, vs, vb in zip(waves["time"], d, g, s, b):
        if t < start:
            continue
        for value, pair in ((abs(vg - vs), "gs"), (abs(vg - vd), "gd"), (abs(vd - vs), "ds")):
            if value > stress[0]:
                stress = (value, pair)
        if device["type"] == "p":
            forward = max(forward, vd - vb, vs - vb)
    return stress, forward


def main_switch(instance):
    ports = instance["ports"]
    for device in instance["devices"]:
        if {device["d"], device["s"]} == {ports["a"], ports["b"]}:
            return device
    raise InputError(f"{instance['name']}: no device between a and b")


def on_vgs_min(device, waves, clock, settle, start=0.0, source=None):
    """Smallest gate drive of a switch while its clock is high, past the turn-on.

    With a source node, times within settle of any move of that node are left out too.
    """
    time = waves["time"]
    phase = node(waves, clock)
    gate, drain, source_terminal = (node(waves, device[t]) for t in "gds")
    driving = node(waves, source) if source else None
    high = 0.9 * max(phase)
    smallest = None
    rise = None
    moved = None
    for index, t in enumerate(time):
        if driving and index and abs(driving[index] - driving[index - 1]) > 1e-4:
            moved = t
        if phase[index] < high or t < start:
            rise = None
            continue
        if rise is None:
            rise = t
        if t - rise < settle or (moved is not None and t - moved < settle):
            continue
        value = gate[index] - min(drain[index], source_terminal[index])
        if smallest is None or value < smallest:
            smallest = value
    if smallest is None:
        raise InputError(f"{clock} is never high and quiet for {settle:g} s")
    return smallest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waves", help="wrdata file, relative to the run folder")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--cell", default="bootstrap")
    parser.add_argument("--input", help="instance whose gate drive is reported")
    parser.add_argument("--clock", help="node of that instance's clock")
    parser.add_argument("--settle", type=seconds, default=3e-9,
                        help="time after the clock rises that the gate drive ignores")
    parser.add_argument("--source", help="input source node; the gate drive also ignores "
                        "the settle time after each of its steps")
    parser.add_argument("--start", type=seconds, default=0.0,
                        help="time before which nothing is judged")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        top, cells = read_deck(os.path.join(folder, args.deck))
        instances = switch_instances(top, cells, args.cell.lower())
        waves = read_waves(os.path.join(folder, args.waves))
        print("switches judged: " + " ".join(instance["name"] for instance in instances))
        worst = (0.0, "")
        forward = (0.0, "")
        for instance in instances:
            for device in instance["devices"]:
                (value, pair), bias = device_stress(device, waves, args.start)
                if value > worst[0]:
                    worst = (value, f"{device['name']} v{pair}")
                if bias > forward[0]:
                    forward = (bias, device["name"])
        print(f"worst stress at {worst[1]}")
        print(f"max_stress_v = {worst[0]:.4f}")
        if forward[1]:
            print(f"largest junction forward bias at {forward[1]}")
        print(f"well_forward_v = {forward[0]:.4f}")
        if args.input:
            if not args.clock:
                raise InputError("--input needs --clock")
            chosen = [i for i in instances if i["name"] == args.input.lower()]
            if not chosen:
                raise InputError(f"no instance {args.input}")
            vgs = on_vgs_min(main_switch(chosen[0]), waves, args.clock.lower(), args.settle,
                             args.start, args.source.lower() if args.source else None)
            print(f"input_vgs_min_v = {vgs:.4f}")
    except InputError as error:
        sys.exit(f"stress: {error}")


if __name__ == "__main__":
    main()
