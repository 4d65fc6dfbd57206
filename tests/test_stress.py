import os
import subprocess
import sys

import pytest
from script_output import figures

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "stress.py")

CELLS = """\
.subckt boot a b clk clkb avdd vss
XMswitch a gate b vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMtransfer gate control top top sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XCboost top bottom cap_cmim w=25.8u l=25.8u m=1
.ends
"""

DECK = """\
test deck
.include cells.spice
Vavdd avdd 0 1.32
xone vin bp p1 p1b avdd 0 boot
xtwo out bp p2 p2b avdd 0
+ boot
.end
"""

NODES = ["p1", "vin", "bp", "out", "avdd",
         "xone.gate", "xone.control", "xone.top",
         "xtwo.gate", "xtwo.control", "xtwo.top"]


def quiet():
    return {"p1": 0.0, "vin": 0.6, "bp": 0.6, "out": 0.6, "avdd": 1.32,
            "xone.gate": 0.0, "xone.control": 1.0, "xone.top": 1.0,
            "xtwo.gate": 0.0, "xtwo.control": 1.0, "xtwo.top": 1.0}


def write_run(folder, rows, nodes=NODES, deck=DECK):
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(CELLS)
    lines = [" ".join(["time"] + [f"v({n})" for n in nodes])]
    for time, values in rows:
        lines.append(" ".join([f"{time:.6e}"] + [f"{values[n]:.6f}" for n in nodes]))
    (folder / "waves.txt").write_text("\n".join(lines) + "\n")


def run(folder, *extra):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, SCRIPT, "waves.txt", "--cell", "boot", *extra],
                          env=env, capture_output=True, text=True)
    return done.returncode, figures(done.stdout), done.stderr


def with_spike(instance, gate, at=2e-9):
    rows = []
    for index in range(5):
        values = quiet()
        if index == 2:
            values[f"{instance}.gate"] = gate
        rows.append((index * 1e-9, values))
    return rows


def test_gate_drain_stress_of_the_main_switch(tmp_path):
    write_run(tmp_path, with_spike("xone", 1.9))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["max_stress_v"] == pytest.approx(1.3, abs=1e-6)
    rows = with_spike("xone", 2.0)
    rows[2][1]["bp"] = 0.4
    write_run(tmp_path, rows)
    code, figures, _ = run(tmp_path)
    assert figures["max_stress_v"] == pytest.approx(1.6, abs=1e-6)


@pytest.mark.parametrize("first, second", [(2.1, 1.95), (1.95, 2.1)])
def test_worst_instance_in_either_order(tmp_path, first, second):
    rows = []
    for index in range(4):
        values = quiet()
        if index == 1:
            values["xone.gate"] = first
        if index == 2:
            values["xtwo.gate"] = second
        rows.append((index * 1e-9, values))
    write_run(tmp_path, rows)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["max_stress_v"] == pytest.approx(2.1 - 0.6, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.37, 1.34), (1.34, 1.37)])
def test_pmos_junction_forward_bias(tmp_path, first, second):
    rows = []
    for index in range(4):
        values = quiet()
        values["xone.gate"] = values["xtwo.gate"] = 1.0
        values["xone.top"] = values["xtwo.top"] = 1.3
        if index == 1:
            values["xone.gate"] = first
        if index == 2:
            values["xtwo.gate"] = second
        rows.append((index * 1e-9, values))
    write_run(tmp_path, rows)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["well_forward_v"] == pytest.approx(0.07, abs=1e-6)


def test_no_forward_bias_reads_zero(tmp_path):
    write_run(tmp_path, with_spike("xone", 1.0))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["well_forward_v"] == 0.0


def test_start_leaves_out_the_first_period(tmp_path):
    write_run(tmp_path, with_spike("xone", 2.5))
    _, early, _ = run(tmp_path)
    _, late, _ = run(tmp_path, "--start", "3n")
    assert early["max_stress_v"] == pytest.approx(1.9, abs=1e-6)
    assert late["max_stress_v"] == pytest.approx(1.0, abs=1e-6)


def test_gate_drive_while_closed(tmp_path):
    rows = []
    for index in range(20):
        values = quiet()
        time = index * 1e-9
        if 2 <= index <= 15:
            values["p1"] = 1.32
            values["xone.gate"] = 0.3 if index < 5 else 1.8
            values["vin"] = 0.8
            values["bp"] = 0.8
        if index == 12:
            values["xone.gate"] = 1.72
            values["bp"] = 0.85
        rows.append((time, values))
    write_run(tmp_path, rows)
    code, figures, _ = run(tmp_path, "--input", "xone", "--clock", "p1", "--settle", "4n")
    assert code == 0
    assert figures["input_vgs_min_v"] == pytest.approx(0.92, abs=1e-6)


def test_missing_node_fails(tmp_path):
    write_run(tmp_path, with_spike("xone", 1.9), nodes=[n for n in NODES if n != "xtwo.top"])
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "xtwo.top" in error
    assert "max_stress_v" not in figures


def test_garbled_waves_fail(tmp_path):
    write_run(tmp_path, with_spike("xone", 1.9))
    path = tmp_path / "waves.txt"
    path.write_text(path.read_text().replace("1.320000", "1.3z0000", 1))
    code, figures, _ = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_short_row_fails(tmp_path):
    write_run(tmp_path, with_spike("xone", 1.9))
    path = tmp_path / "waves.txt"
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    code, _, _ = run(tmp_path)
    assert code != 0


def test_missing_waves_fail(tmp_path):
    write_run(tmp_path, with_spike("xone", 1.9))
    (tmp_path / "waves.txt").unlink()
    code, _, _ = run(tmp_path)
    assert code != 0


def test_deck_without_the_cell_fails(tmp_path):
    write_run(tmp_path, with_spike("xone", 1.9), deck="test deck\n.include cells.spice\n.end\n")
    code, _, error = run(tmp_path)
    assert code != 0
    assert "no instance" in error


HIERARCHY_CELLS = CELLS + """\
.subckt pair vin vout avdd vss
xin vin bp p1 p1b avdd vss boot
xflip vout bp p2 p2b avdd vss boot
.ends
"""

HIERARCHY_DECK = """\
test deck
.include cells.spice
Vavdd avdd 0 1.32
xdut vin out avdd 0 pair
.end
"""

HIERARCHY_NODES = ["vin", "out", "avdd", "xdut.bp", "xdut.p1",
                   "xdut.xin.gate", "xdut.xin.control", "xdut.xin.top",
                   "xdut.xflip.gate", "xdut.xflip.control", "xdut.xflip.top"]


def write_hierarchy(folder, spikes):
    rows = []
    for index in range(4):
        values = {"vin": 0.6, "out": 0.6, "avdd": 1.32, "xdut.bp": 0.6, "xdut.p1": 0.0,
                  "xdut.xin.gate": 0.0, "xdut.xin.control": 1.0, "xdut.xin.top": 1.0,
                  "xdut.xflip.gate": 0.0, "xdut.xflip.control": 1.0, "xdut.xflip.top": 1.0}
        values.update(spikes.get(index, {}))
        rows.append((index * 1e-9, values))
    write_run(folder, rows, nodes=HIERARCHY_NODES, deck=HIERARCHY_DECK)
    (folder / "cells.spice").write_text(HIERARCHY_CELLS)


@pytest.mark.parametrize("first, second, worst", [
    ("xdut.xin.gate", "xdut.xflip.gate", "xdut.xin"),
    ("xdut.xflip.gate", "xdut.xin.gate", "xdut.xflip"),
])
def test_instances_inside_a_subcircuit(tmp_path, first, second, worst):
    write_hierarchy(tmp_path, {1: {first: 2.1}, 2: {second: 1.95}})
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, SCRIPT, "waves.txt", "--cell", "boot"],
                          env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "switches judged: xdut.xin xdut.xflip\n" in done.stdout
    assert f"worst stress at {worst}.xmswitch" in done.stdout
    assert "max_stress_v = 1.5000" in done.stdout


def test_inner_net_of_a_subcircuit_must_be_written(tmp_path):
    write_hierarchy(tmp_path, {})
    waves = tmp_path / "waves.txt"
    lines = waves.read_text().splitlines()
    column = lines[0].split().index("v(xdut.bp)")
    waves.write_text("\n".join(" ".join(word for number, word in enumerate(line.split())
                                        if number != column) for line in lines) + "\n")
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "xdut.bp" in error
    assert figures == {}


def gate_drive_rows():
    rows = []
    for index in range(20):
        values = quiet()
        values["src"] = 0.8 if index >= 8 else 0.4
        if 2 <= index <= 17:
            values["p1"] = 1.32
            values["xone.gate"] = 1.8
            values["vin"] = values["bp"] = 0.8
        if index == 10:
            values["xone.gate"] = 1.70
        if index == 14:
            values["xone.gate"] = 1.75
        rows.append((index * 1e-9, values))
    return rows


def test_gate_drive_skips_the_settling_after_a_source_step(tmp_path):
    write_run(tmp_path, gate_drive_rows(), nodes=NODES + ["src"])
    code, figures, _ = run(tmp_path, "--input", "xone", "--clock", "p1", "--settle", "4n",
                           "--source", "src")
    assert code == 0
    assert figures["input_vgs_min_v"] == pytest.approx(0.95, abs=1e-6)
    code, figures, _ = run(tmp_path, "--input", "xone", "--clock", "p1", "--settle", "4n")
    assert code == 0
    assert figures["input_vgs_min_v"] == pytest.approx(0.90, abs=1e-6)


def test_gate_drive_without_a_quiet_window_fails(tmp_path):
    rows = gate_drive_rows()
    for index, (_, values) in enumerate(rows):
        values["src"] = 0.4 + 0.01 * index
    write_run(tmp_path, rows, nodes=NODES + ["src"])
    code, figures, error = run(tmp_path, "--input", "xone", "--clock", "p1", "--settle", "4n",
                               "--source", "src")
    assert code != 0
    assert "quiet" in error
    assert "input_vgs_min_v" not in figures


def test_missing_source_node_fails(tmp_path):
    write_run(tmp_path, gate_drive_rows(), nodes=NODES + ["src"])
    code, _, error = run(tmp_path, "--input", "xone", "--clock", "p1", "--source", "vsrc")
    assert code != 0
    assert "vsrc" in error
