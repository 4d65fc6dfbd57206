import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "layout", "ota.gds")

# stands in for the rows lub and widespace of signoff/ota.toml, which signoff voids
# because a layout measurement reads no netlist


def figure(script, name):
    assert os.path.exists(GDS), "build/layout/ota.gds is not built; run make layout"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", script), GDS, "--top", "ota"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = re.findall(rf"^{name} = (\S+)$", done.stdout, re.M)
    assert len(found) == 1, done.stdout
    return float(found[0])


def test_drawn_ota_meets_lub():
    assert figure("rule_lub.py", "lub_distance_um") <= 20


def test_drawn_ota_meets_wide_line_spacing():
    assert figure("rule_widespace.py", "widespace_margin_um") >= 0
