import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BLOCKS = ["ota", "bootstrap", "sampler", "cmkeep"]

# stands in for the rows lub and widespace of each drawn block's configuration, which
# signoff voids because a layout measurement reads no netlist


def figure(block, script, name):
    gds = os.path.join(ROOT, "build", "layout", f"{block}.gds")
    assert os.path.exists(gds), f"build/layout/{block}.gds is not built; run make layout"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", script), gds, "--top", block],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = re.findall(rf"^{name} = (\S+)$", done.stdout, re.M)
    assert len(found) == 1, done.stdout
    return float(found[0])


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_block_meets_lub(block):
    assert figure(block, "rule_lub.py", "lub_distance_um") <= 20


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_block_meets_wide_line_spacing(block):
    assert figure(block, "rule_widespace.py", "widespace_margin_um") >= 0
