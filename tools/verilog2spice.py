#!/usr/bin/env python3
"""Types out a flat gate-level Verilog netlist as a SPICE subcircuit of the kit's standard cells."""
import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

SUPPLIES = {"vdd": "dvdd", "vss": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "dvdd"}
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{},;.:=]")


class NetlistError(Exception):
    pass


def cell_pins(path):
    """{cell: [pins]} in the order of the .subckt lines of a SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path}: no .subckt lines")
    return cells


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position, found = 0, []
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            raise NetlistError(f"unexpected text '{text[position:match.start()].strip()[:30]}'")
        word = match[0]
        found.append(word[1:] if word.startswith("\\") else word)
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unexpected text '{text[position:].strip()[:30]}'")
    return found


class Reader:
    def __init__(self, words):
        self.words, self.index = words, 0

    def peek(self):
        return self.words[self.index] if self.index < len(self.words) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None:
            raise NetlistError("the netlist ends early")
        if expected is not None and word != expected:
            raise NetlistError(f"'{expected}' expected, found '{word}'")
        self.index += 1
        return word

    def name(self):
        word = self.take()
        if word in "()[]{},;.:=":
            raise NetlistError(f"a name expected, found '{word}'")
        return word

    def net(self):
        """A scalar net, one bit of a bus, or a constant."""
        word = self.name()
        if word in CONSTANTS:
            return word
        if re.fullmatch(r"\d+'\w+", word):
            raise NetlistError(f"constant {word} has no fixed level")
        if self.peek() == "[":
            self.take("[")
            bit = self.take()
            self.take("]")
            if not bit.isdigit():
                raise NetlistError(f"bit select {word}[{bit}] is not a constant")
            word = f"{word}[{bit}]"
        return word


def parse(text):
    """The single module of a flat netlist: its name, ports, directions, assigns and instances."""
    reader = Reader(tokens(text))
    reader.take("module")
    module = {"name": reader.name(), "ports": [], "directions": {}, "buses": set(), "assigns": [], "instances": []}
    reader.take("(")
    while reader.peek() != ")":
        module["ports"].append(reader.name())
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    while True:
        word = reader.take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            bus = reader.peek() == "["
            if bus:
                while reader.take() != "]":
                    pass
            while True:
                name = reader.name()
                if word != "wire":
                    module["directions"][name] = word
                if bus:
                    module["buses"].add(name)
                if reader.take() == ";":
                    break
        elif word == "assign":
            left = reader.net()
            reader.take("=")
            right = reader.net()
            reader.take(";")
            module["assigns"].append((left, right))
        else:
            cell, instance, pins = word, reader.name(), {}
            reader.take("(")
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                pins[pin] = None if reader.peek() == ")" else reader.net()
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            module["instances"].append((cell, instance, pins))
    if reader.peek() is not None:
        raise NetlistError(f"text after endmodule: '{reader.peek()}' (only one flat module is read)")
    missing = [port for port in module["ports"] if port not in module["directions"]]
    if missing:
        raise NetlistError(f"ports without a direction: {' '.join(missing)}")
    return module


def joined_nets(module):
    """Net names after the assigns, each joined group named by its port where it has one."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    ports = set(module["ports"])
    for left, right in module["assigns"]:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in ports and (b in ports or b in CONSTANTS) or b in ports and a in CONSTANTS:
            raise NetlistError(f"assign joins {a} and {b}, which a subcircuit cannot express")
        if a in CONSTANTS and b in CONSTANTS:
            raise NetlistError(f"assign joins {a} and {b}")
        if b in ports or b in CONSTANTS:
            a, b = b, a
        parent[b] = a
    return root


class Names:
    """SPICE-safe names, unique without regard to case."""

    def __init__(self, reserved):
        self.given, self.used = {}, {name.lower() for name in reserved}

    def __call__(self, name, prefix=""):
        if name not in self.given:
            base = prefix + re.sub(r"\W", "_", name)
            spice, number = base, 1
            while spice.lower() in self.used:
                number += 1
                spice = f"{base}_{number}"
            self.used.add(spice.lower())
            self.given[name] = spice
        return self.given[name]


def convert(text, cells, ports=None, source="netlist"):
    module = parse(text)
    ports = ports or module["ports"]
    if sorted(ports) != sorted(module["ports"]):
        raise NetlistError(f"ports {' '.join(ports)} asked, the module has {' '.join(module['ports'])}")
    if module["buses"] & set(ports):
        raise NetlistError("bus ports are not supported")
    supplies = list(SUPPLIES.values())
    if {port.lower() for port in ports} & set(supplies):
        raise NetlistError(f"a signal port is named like a supply ({' '.join(supplies)})")

    root = joined_nets(module)
    nets = Names(ports + supplies)
    for port in ports:
        nets.given[port] = port
    instances = Names([])
    lines, physical, floating = [], Counter(), []
    for cell, instance, pins in module["instances"]:
        if cell not in cells:
            raise NetlistError(f"instance {instance}: cell {cell} is not in the library")
        order = cells[cell]
        signals = [pin for pin in order if pin.lower() not in SUPPLIES]
        if not signals:
            physical[cell] += 1
            continue
        unknown = [pin for pin in pins if pin not in order]
        if unknown:
            raise NetlistError(f"instance {instance}: {cell} has no pin {' '.join(unknown)}")
        name = instances(instance, "x")
        nodes = []
        for pin in order:
            if pin.lower() in SUPPLIES:
                nodes.append(SUPPLIES[pin.lower()])
                continue
            net = pins.get(pin)
            if net is None:
                floating.append(f"{instance}.{pin}")
                nodes.append(nets(f"{instance}.{pin}", "nc_"))
                continue
            if net.split("[")[0] in module["buses"] and "[" not in net:
                raise NetlistError(f"instance {instance}: pin {pin} is joined to a whole bus {net}")
            net = root(net)
            nodes.append(CONSTANTS[net] if net in CONSTANTS else nets(net))
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    if not lines:
        raise NetlistError("the netlist has no logic cells")
    left_out = ", ".join(f"{cell} ({number})" for cell, number in sorted(physical.items())) or "none"
    header = [f"* {module['name']}: generated by tools/verilog2spice.py from {source}, do not edit",
              f"* {len(lines)} standard cells; left out as physical only (fill, tap, decap): {left_out}"]
    if floating:
        header.append(f"* unconnected pins: {' '.join(floating)}")
    return "\n".join([*header, f".subckt {module['name']} {' '.join(ports + supplies)}", *lines, ".ends", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--ports", help="signal ports in subcircuit order (default: the module's)")
    parser.add_argument("--cells", type=Path, help="SPICE library of the cells (default: the kit's sg13g2_stdcell)")
    arguments = parser.parse_args()
    cells = arguments.cells
    if cells is None:
        if not os.environ.get("PDK_ROOT"):
            print("verilog2spice: PDK_ROOT is not set", file=sys.stderr)
            return 1
        cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    try:
        text = arguments.netlist.read_text()
    except OSError as error:
        print(f"verilog2spice: {arguments.netlist}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        spice = convert(text, cell_pins(cells), arguments.ports.split() if arguments.ports else None,
                        source=str(arguments.netlist))
    except NetlistError as error:
        print(f"verilog2spice: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    partial = arguments.output.with_suffix(".partial")
    partial.write_text(spice)
    partial.replace(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
