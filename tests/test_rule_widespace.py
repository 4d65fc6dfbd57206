import os
import subprocess
import sys

import pytest
from script_output import figures, write_gds

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "rule_widespace.py")

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def pair(layer, x, width, space, run, neighbour=0.2):
    """A wide line and a narrow neighbour beside it, both run long."""
    return [(layer, (x, 0, x + width, run)),
            (layer, (x + width + space, 0, x + width + space + neighbour, run))]


def run(path, *extra):
    done = subprocess.run([sys.executable, SCRIPT, str(path), *extra], capture_output=True, text=True)
    return done.returncode, figures(done.stdout), done.stdout + done.stderr


def test_metal2_space_beside_a_wide_line(tmp_path):
    code, figures, out = run(write_gds(tmp_path / "m2.gds", pair(METAL2, 0, 1.0, 0.30, 5)))
    assert code == 0
    assert figures["widespace_margin_um"] == pytest.approx(0.06, abs=0.0015)
    assert "M2.e" in out


def test_violation_is_negative(tmp_path):
    code, figures, out = run(write_gds(tmp_path / "m1.gds", pair(METAL1, 0, 0.5, 0.20, 3)))
    assert code == 0
    assert figures["widespace_margin_um"] == pytest.approx(-0.02, abs=0.0015)
    assert "M1.e" in out


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_layers_in_either_order(tmp_path, order):
    metal1 = pair(METAL1, 0, 1.0, 0.30, 5)
    metal2 = pair(METAL2, 10, 1.0, 0.25, 5)
    code, figures, out = run(write_gds(tmp_path / "two.gds", (metal1 + metal2)[::order]))
    assert code == 0
    assert figures["widespace_margin_um"] == pytest.approx(0.01, abs=0.0015)
    assert "M2.e" in out


def test_thresholds_of_width_and_run(tmp_path):
    narrow = pair(METAL2, 0, 0.39, 0.20, 5)
    short = pair(METAL2, 10, 1.0, 0.20, 1.0)
    code, figures, _ = run(write_gds(tmp_path / "edge.gds", narrow + short + pair(METAL2, 20, 1.0, 0.5, 5)))
    assert code == 0
    assert figures["widespace_margin_um"] == pytest.approx(0.26, abs=0.0015)


def test_wide_and_long_lines_need_more(tmp_path):
    shapes = pair(METAL3, 0, 12, 0.5, 20) + pair(TOPMETAL2, 40, 6, 4.0, 60, neighbour=2)
    code, figures, out = run(write_gds(tmp_path / "wide.gds", shapes))
    assert code == 0
    assert figures["widespace_margin_um"] == pytest.approx(-1.0, abs=0.0015)
    assert "TM2.bR" in out
    code, figures, out = run(write_gds(tmp_path / "m3.gds", pair(METAL3, 0, 12, 0.5, 20)))
    assert figures["widespace_margin_um"] == pytest.approx(-0.1, abs=0.0015)
    assert "M3.f" in out


def test_no_neighbour_prints_the_search_reach(tmp_path):
    code, figures, _ = run(write_gds(tmp_path / "alone.gds", [(METAL1, (0, 0, 5, 5))]))
    assert code == 0
    assert figures["widespace_margin_um"] == 10.0


def test_missing_gds_fails(tmp_path):
    code, figures, _ = run(tmp_path / "absent.gds")
    assert code != 0
    assert figures == {}


def test_garbled_gds_fails(tmp_path):
    gds = write_gds(tmp_path / "good.gds", pair(METAL2, 0, 1.0, 0.30, 5))
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2] + b"\x00garbled\xff" * 8)
    code, figures, _ = run(gds)
    assert code != 0
    assert figures == {}


def test_missing_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "named.gds", pair(METAL2, 0, 1.0, 0.30, 5))
    code, figures, out = run(gds, "--top", "OTA")
    assert code != 0
    assert "OTA" in out
    assert figures == {}
