#!/usr/bin/env python3
"""Type out an xschem schematic and symbol from a block's SPICE source.

The source is one .subckt of kit devices (sg13_lv MOS, cap_cmim, cparasitic,
rppd, sg13g2 standard cells).  Each device is placed on the kit's symbol in a
grid, every terminal carries a net label, and the text after '$' on a device
line is written beside the device as the reason for its size.
"""
import argparse
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "xschem")
XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"

PRIMITIVES = {
    "sg13_lv_nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "cap_cmim": "sg13g2_pr/cap_cmim.sym",
    "cparasitic": "sg13g2_pr/cap_cpara.sym",
    "rppd": "sg13g2_pr/rppd.sym",
}

# symbol attributes that a device line gives as a trailing net (the resistor body)
NET_ATTRIBUTES = {"rppd": ["body"]}


class SourceError(Exception):
    pass


def read_symbol_pins(path):
    """Pin names, centres and the pin order that the symbol's format gives."""
    pins = {}
    order = []
    attributes = []
    with open(path) as handle:
        text = handle.read()
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.M):
        x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
        name = re.search(r"name=(\S+)", match.group(5)).group(1)
        pins[name] = ((x1 + x2) / 2, (y1 + y2) / 2)
        order.append(name)
    fmt = re.search(r'^format="([^"]*)"', text, re.M)
    if fmt and "@pinlist" not in fmt.group(1):
        order = re.findall(r"@@(\w+)", fmt.group(1))
        template = re.search(r'template="([^"]*)"', text, re.S).group(1)
        for token in re.findall(r"(?<!@)@(\w+)", fmt.group(1)):
            if token in ("name", "prefix", "symname") or token not in template:
                continue
            attributes.append(token)
    return pins, order, attributes


def parse(path):
    block = None
    ports = []
    directions = {}
    devices = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*@"):
            words = line[2:].split()
            for port in words[1:]:
                directions[port] = words[0]
            continue
        if line.startswith("*"):
            continue
        reason = ""
        if "$" in line:
            line, reason = (part.strip() for part in line.split("$", 1))
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            block, ports = words[1], words[2:]
            continue
        if head == ".ends":
            break
        if head.startswith("."):
            raise SourceError(f"{path}:{number}: unsupported line {raw!r}")
        nets = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        if len(nets) < 2:
            raise SourceError(f"{path}:{number}: no model on {raw!r}")
        model = nets.pop()
        devices.append({"name": words[0], "nets": nets, "model": model,
                        "params": params, "reason": reason, "line": number})
    if block is None:
        raise SourceError(f"{path}: no .subckt")
    for port in ports:
        directions.setdefault(port, "inout")
    return block, ports, directions, devices


def symbol_for(model):
    if model in PRIMITIVES:
        return PRIMITIVES[model]
    if model.startswith("sg13g2_"):
        return f"sg13g2_stdcells/{model}.sym"
    raise SourceError(f"no kit symbol for model {model}")


def instance(device, x, y, path):
    sym = symbol_for(device["model"])
    pins, order, attributes = read_symbol_pins(os.path.join(KIT, sym))
    attributes = attributes or NET_ATTRIBUTES.get(device["model"], [])
    nets = device["nets"]
    if len(nets) != len(order) + len(attributes):
        raise SourceError(f"{path}:{device['line']}: {device['name']} has {len(nets)} nets, "
                          f"{device['model']} takes {len(order) + len(attributes)}")
    params = " ".join(device["params"])
    name = device["name"]
    if device["model"] in PRIMITIVES:
        if name[0].upper() == "X":
            name = name[1:]
        props = f"name={name} model={device['model']} {params} spiceprefix=X"
        for attribute, net in zip(attributes, nets[len(order):]):
            props += f" {attribute}={net}"
        if device["model"].startswith("sg13_lv") and "m=" not in params:
            props += " m=1"
        if device["model"] in ("cap_cmim", "rppd") and "m=" not in params:
            props += " m=1"
        if device["model"] == "rppd" and "b=" not in params:
            props += " b=0"
    else:
        supplies = " ".join(f"{a}={n}" for a, n in zip(attributes, nets[len(order):]))
        props = f"name={name} {supplies} prefix=sg13g2_"
    out = [f"C {{{sym}}} {x} {y} 0 0 {{{props}}}"]
    for label, (pin, net) in enumerate(zip(order, nets)):
        px, py = pins[pin]
        flip = 1 if px > 0 else 0
        out.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} "
                   f"{{name=l{name}_{label} sig_type=std_logic lab={net}}}")
    if device["reason"]:
        text = device["reason"].replace("{", "(").replace("}", ")")
        out.append(f"T {{{text}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")
    return out


def schematic(block, ports, directions, devices, source):
    out = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{block}: typed out by tools/spice2sch.py from {source}, edit the source}} "
               f"0 -200 0 0 0.4 0.4 {{}}")
    pin_symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    for index, port in enumerate(ports):
        out.append(f"C {{{pin_symbol[directions[port]]}}} -200 {index * 30} 0 0 "
                   f"{{name=p{index} lab={port}}}")
    columns = 6
    for index, device in enumerate(devices):
        x = 200 + (index % columns) * 400
        y = (index // columns) * 250
        out.extend(instance(device, x, y, source))
    return "\n".join(out) + "\n"


def symbol(block, ports, directions):
    left = [p for p in ports if directions[p] == "in"]
    right = [p for p in ports if directions[p] != "in"]
    rows = max(len(left), len(right), 1)
    height = rows * 20 + 20
    out = [XSCHEM_VERSION, "G {}",
           f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}',
           "V {}", "S {}", "E {}",
           f"B 4 -100 -20 100 {height - 20} {{}}",
           f"T {{@symname}} -40 {height - 15} 0 0 0.3 0.3 {{}}",
           f"T {{@name}} -40 -40 0 0 0.3 0.3 {{}}"]
    position = {}
    for index, port in enumerate(left):
        position[port] = (-120, index * 20)
    for index, port in enumerate(right):
        position[port] = (120, index * 20)
    for port in ports:
        x, y = position[port]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                   f"{{name={port} dir={directions[port]}}}")
        edge = -100 if x < 0 else 100
        out.append(f"L 4 {x} {y} {edge} {y} {{}}")
        align = 0 if x < 0 else 1
        offset = 5 if x < 0 else -5
        out.append(f"T {{{port}}} {edge + offset} {y - 6} 0 {align} 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("outdir")
    args = parser.parse_args()
    try:
        block, ports, directions, devices = parse(args.source)
        sch = schematic(block, ports, directions, devices, os.path.relpath(args.source))
        sym = symbol(block, ports, directions)
    except (SourceError, OSError) as error:
        sys.exit(f"spice2sch: {error}")
    with open(os.path.join(args.outdir, block + ".sch"), "w") as handle:
        handle.write(sch)
    with open(os.path.join(args.outdir, block + ".sym"), "w") as handle:
        handle.write(sym)


if __name__ == "__main__":
    main()
