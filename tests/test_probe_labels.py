import glob
import os
import re

import pytest

db = pytest.importorskip("klayout.db")

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DRAWN = ["ota", "bootstrap", "sampler"]

# an extracted block keeps only the net names that are labelled in its top cell, so
# every inner net that a whole-circuit bench probes or starts must be labelled


def instances():
    cells = {}
    for line in open(os.path.join(ROOT, "spice", "sha.spice")):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cells[words[0].lower()] = words[-1]
    return cells


def probes():
    found = set()
    for path in glob.glob(os.path.join(ROOT, "benches", "*.sp")) + glob.glob(os.path.join(ROOT, "benches", "*.py")):
        found.update(re.findall(r"xdut\.(x\w+)\.(\w+)", open(path).read().lower()))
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
    cells = instances()
    drawn = {cell: labels(cell) for cell in DRAWN}
    checked = 0
    for instance, net in sorted(probes()):
        assert instance in cells, f"xdut.{instance} is no instance of sha"
        if cells[instance] in drawn:
            assert net in drawn[cells[instance]], f"{net} is probed in xdut.{instance} but not labelled"
            checked += 1
    assert checked > 20


def test_missing_label_is_seen():
    assert "nonet" not in labels("bootstrap")
    assert {"top", "gate", "n1", "n2"} <= labels("bootstrap")
