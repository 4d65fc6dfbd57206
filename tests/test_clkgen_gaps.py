import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "clkgen_gaps.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import clkgen_gaps  # noqa: E402

VDD = 1.2
RAMP = 0.1
PERIOD = 50.0
CYCLES = 5

# per cycle: p2 fall after the clock rise, p1e to p1 lead, p1 to p2 gap
P2_FALLS = [0.3, 0.2, 0.36, 0.24, 0.3]
LEADS = [0.3, 0.2, 0.26, 0.34, 0.3]
GAPS = [0.6, 0.4, 0.8, 0.5, 0.6]
P1E_RISE = 0.68
P1_RISE = 0.7
SUPPLY_MA = 1.0


class Signal:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def ramp(self, start, level, length=RAMP):
        last = self.points[-1][1]
        self.points += [(start, last), (start + length, level)]

    def at(self, t):
        points = self.points
        if t <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]


def phases(gaps=GAPS, late_p1e=0.0, skip_p1e_fall=None, skew=0.0):
    clk, run = Signal(0), Signal(0)
    p1e, p1eb, p1, p1b, p2, p2b = (Signal(v) for v in (1, 0, 0, 1, 1, 0))
    p1e_low = False
    for k in range(CYCLES):
        base = 1.0 + PERIOD * k
        clk.ramp(base, 1)
        p2.ramp(base + P2_FALLS[k], 0)
        p2b.ramp(base + P2_FALLS[k], 1)
        if p1e_low:
            p1e.ramp(base + P1E_RISE + late_p1e, 1)
            p1eb.ramp(base + P1E_RISE + late_p1e, 0)
            p1e_low = False
        p1.ramp(base + P1_RISE, 1)
        p1b.ramp(base + P1_RISE + (skew if k == 2 else 0.0), 0)
        fall = base + 25.0
        clk.ramp(fall, 0)
        if k > 0 and k != skip_p1e_fall:
            p1e.ramp(fall + 0.2, 0)
            p1eb.ramp(fall + 0.2, 1)
            p1e_low = True
        p1_fall = fall + 0.2 + LEADS[k]
        p1.ramp(p1_fall, 0)
        p1b.ramp(p1_fall, 1)
        if k == 0:
            # run rises inside the first p1 to p2 gap, so p1e first falls a cycle later
            run.ramp(p1_fall + 0.1, 1)
        p2.ramp(p1_fall + gaps[k], 1)
        if k == 3:
            # one slow edge, centred on its partner
            p2b.ramp(p1_fall + gaps[k] - RAMP / 2, 0, 2 * RAMP)
        else:
            p2b.ramp(p1_fall + gaps[k], 0)
    signals = [clk, run, p1e, p1eb, p1, p1b, p2, p2b]
    times = sorted({t for s in signals for t, _ in s.points} | {CYCLES * PERIOD + 5.0})
    return [[t * 1e-9, VDD] + [VDD * s.at(t) for s in signals] + [-SUPPLY_MA * 1e-3]
            for t in times]


def write(path, rows, header=None):
    header = header or clkgen_gaps.COLUMNS
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:17s}" for name in header) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def dense(rows, step=1e-9):
    """Add flat points between breakpoints so the reader sees a real record."""
    out = []
    for a, b in zip(rows, rows[1:]):
        out.append(a)
        t = a[0] + step
        while t < b[0] - step / 2:
            frac = (t - a[0]) / (b[0] - a[0])
            out.append([t] + [x + (y - x) * frac for x, y in zip(a[1:], b[1:])])
            t += step
    out.append(rows[-1])
    return out


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True,
                          cwd=ROOT)


def figures_of(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def test_known_gaps(tmp_path):
    write(tmp_path / "phases.txt", dense(phases(skew=0.03)))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures_of(done.stdout)
    assert got["gap_p1_p2_ns"] == pytest.approx(0.4, abs=1e-6)
    assert got["delay_p1_p2_ns"] == pytest.approx(0.8, abs=1e-6)
    assert got["gap_p2_p1_ns"] == pytest.approx(P1_RISE - 0.36, abs=1e-6)
    assert got["lead_p1e_p1_ns"] == pytest.approx(0.2, abs=1e-6)
    assert got["gap_p1e_p2_ns"] == pytest.approx(0.2 + 0.4, abs=1e-6)
    assert got["gap_p2_p1e_ns"] == pytest.approx(P1E_RISE - 0.36, abs=1e-6)
    assert got["overlap_ns"] == 0
    assert got["overlap_p1e_ns"] == 0
    assert got["late_p1e_ns"] == 0
    assert got["wrong_p1e_cycles"] == 0
    assert got["run_gap_edges"] == 1
    assert got["skew_ns"] == pytest.approx(0.03, abs=1e-6)
    assert got["edge_ns"] == pytest.approx(0.16, abs=1e-6)
    # hold ends at the rising clock edge after the slowest p1 fall and gap
    assert got["hold_window_ns"] == pytest.approx(25.0 - 0.2 - 0.26 - 0.8, abs=1e-6)
    assert got["clk_power_mw"] == pytest.approx(VDD * SUPPLY_MA, rel=1e-6)


def test_overlap_and_late_p1e(tmp_path):
    gaps = list(GAPS)
    gaps[3] = 0.05
    write(tmp_path / "phases.txt", dense(phases(gaps=gaps, late_p1e=0.04)))
    got = figures_of(run_script(tmp_path).stdout)
    # p1 stays above 10 % until 90 ps into its ramp, p2 passes 10 % 10 ps into its own
    assert got["overlap_ns"] == pytest.approx(0.09 - 0.05 - 0.01, abs=1e-6)
    assert got["gap_p1_p2_ns"] == pytest.approx(0.05, abs=1e-6)
    assert got["late_p1e_ns"] == pytest.approx(0.02, abs=1e-6)


def test_missed_p1e_fall(tmp_path):
    write(tmp_path / "phases.txt", dense(phases(skip_p1e_fall=2)))
    got = figures_of(run_script(tmp_path).stdout)
    assert got["wrong_p1e_cycles"] == 1
    assert got["overlap_p1e_ns"] > 20


def test_missing_file(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_garbled_header(tmp_path):
    header = list(clkgen_gaps.COLUMNS)
    header[5], header[6] = header[6], header[5]
    write(tmp_path / "phases.txt", dense(phases()), header)
    assert run_script(tmp_path).returncode != 0


def test_garbled_value(tmp_path):
    write(tmp_path / "phases.txt", dense(phases()))
    lines = (tmp_path / "phases.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "phases.txt").write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_truncated_row(tmp_path):
    write(tmp_path / "phases.txt", dense(phases()))
    lines = (tmp_path / "phases.txt").read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:5])
    (tmp_path / "phases.txt").write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0
