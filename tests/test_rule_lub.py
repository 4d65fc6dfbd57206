import os
import subprocess
import sys

import pytest
from script_output import figures, write_gds

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "rule_lub.py")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def run(path, *extra):
    done = subprocess.run([sys.executable, SCRIPT, str(path), *extra], capture_output=True, text=True)
    return done.returncode, figures(done.stdout), done.stderr


def test_far_edge_of_the_n_active(tmp_path):
    gds = write_gds(tmp_path / "one.gds", tie(0, 0, 2, 10) + [(ACTIV, (5, 0, 17, 10))])
    code, figures, _ = run(gds)
    assert code == 0
    assert figures["lub_distance_um"] == pytest.approx(15.0, abs=0.002)


def test_far_corner_is_measured_diagonally(tmp_path):
    gds = write_gds(tmp_path / "corner.gds", tie(0, 0, 1, 1) + [(ACTIV, (4, 0, 10, 8))])
    code, figures, _ = run(gds)
    assert code == 0
    assert figures["lub_distance_um"] == pytest.approx(((10 - 1) ** 2 + (8 - 1) ** 2) ** 0.5, rel=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_of_two_n_areas_in_either_order(tmp_path, order):
    near = (ACTIV, (4, 0, 10, 10))
    far = (ACTIV, (20, 0, 25, 10))
    gds = write_gds(tmp_path / "two.gds", tie(0, 0, 1, 10) + [far, near][::order])
    code, figures, _ = run(gds)
    assert code == 0
    assert figures["lub_distance_um"] == pytest.approx(24.0, abs=0.002)


def test_active_in_nwell_and_ties_are_not_n_active(tmp_path):
    shapes = tie(0, 0, 1, 10) + tie(40, 0, 60, 10) + [(ACTIV, (3, 0, 6, 10)),
                                                     (NWELL, (70, -5, 100, 15)), (ACTIV, (80, 0, 90, 10))]
    code, figures, _ = run(write_gds(tmp_path / "well.gds", shapes))
    assert code == 0
    assert figures["lub_distance_um"] == pytest.approx(5.0, abs=0.002)


def test_no_n_active_prints_zero(tmp_path):
    code, figures, _ = run(write_gds(tmp_path / "ties.gds", tie(0, 0, 1, 1)))
    assert code == 0
    assert figures["lub_distance_um"] == 0.0


def test_n_active_without_a_tie_fails(tmp_path):
    code, figures, error = run(write_gds(tmp_path / "bare.gds", [(ACTIV, (0, 0, 5, 5))]))
    assert code != 0
    assert "no substrate tie" in error
    assert figures == {}


def test_missing_gds_fails(tmp_path):
    code, figures, _ = run(tmp_path / "absent.gds")
    assert code != 0
    assert figures == {}


def test_garbled_gds_fails(tmp_path):
    gds = write_gds(tmp_path / "good.gds", tie(0, 0, 2, 10) + [(ACTIV, (5, 0, 17, 10))])
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2] + b"\x00garbled\xff" * 8)
    code, figures, _ = run(gds)
    assert code != 0
    assert figures == {}


def test_missing_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "named.gds", tie(0, 0, 2, 10) + [(ACTIV, (5, 0, 17, 10))])
    code, figures, error = run(gds, "--top", "OTA")
    assert code != 0
    assert "OTA" in error
    code, figures, _ = run(gds, "--top", "TOP")
    assert code == 0
    assert figures["lub_distance_um"] == pytest.approx(15.0, abs=0.002)
