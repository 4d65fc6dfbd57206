import glob
import os
import re

import pytest

db = pytest.importorskip("klayout.db")

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DRAWN = ["ota", "bootstrap", "sampler"]

# an extracted block keeps only the net names that are labelled in its top cell, so
# every inner net that a whole-circuit bench probes or starts must be labelled


def instances(path):
    cells = {}
    for line in open(path):
        words = line.split("$")[0].split()
        if len(words) > 2 and words[0].lower().startswith("x") and "=" not in words[-1]:
            cells[words[0].lower()] = words[-1]
    return cells


def probes():
    """(instance, cell, net) of every inner net probed or started in a bench, in the top level or a deck"""
    top = instances(os.path.join(ROOT, "spice", "sha.spice"))
    found = set()
    for path in glob.glob(os.path.join(ROOT, "benches", "*.sp")) + glob.glob(os.path.join(ROOT, "benches", "*.py")):
        text = open(path).read().lower()
        # i(v.xdut.x...) reads a source that a command bench inserts, which is no net of the layout
        for instance, net in re.findall(r"(?<!v\.)xdut\.(x\w+)\.(\w+)", text):
            found.add((f"xdut.{instance}", top.get(instance), net))
        if path.endswith(".sp"):
            own = instances(path)
            for instance, net in re.findall(r"v\((x\w+)\.(\w+)\)", text):
                if instance != "xdut":
                    found.add((instance, own.get(instance), net))
    return found


def labels(cell):
    path = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    assert os.path.exists(path), f"build/layout/{cell}.gds is not built; run make layout"
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    return {shape.text_string.lower() for index in layout.layer_indexes()
            for shape in top.shapes(index).each() if shape.is_text()}


def test_probed_inner_nets_are_labelled():
    drawn = {cell: labels(cell) for cell in DRAWN}
    checked = 0
    for instance, cell, net in sorted(probes(), key=str):
        assert cell is not None, f"{instance} is placed nowhere"
        if cell in drawn:
            assert net in drawn[cell], f"{net} is probed in {instance} but not labelled on {cell}"
            checked += 1
    assert checked > 40


def test_missing_label_is_seen():
    assert "nonet" not in labels("bootstrap")
    assert {"top", "gate", "n1", "n2"} <= labels("bootstrap")
