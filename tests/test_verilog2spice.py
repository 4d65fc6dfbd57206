import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "verilog2spice.py")
CASE = os.path.join(ROOT, "tests", "cases", "verilog2spice")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                         "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import verilog2spice  # noqa: E402

PORTS = ["clk", "d", "rst_n", "q"]


@pytest.fixture(scope="module")
def cells():
    return verilog2spice.cell_pins(KIT_CELLS)


@pytest.fixture(scope="module")
def small():
    with open(os.path.join(CASE, "small.v")) as netlist:
        return netlist.read()


def test_kit_pin_order(cells):
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_a21oi_1"] == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert cells["sg13g2_fill_1"] == ["VDD", "VSS"]


def test_known_netlist(cells, small):
    with open(os.path.join(CASE, "small.spice")) as expected:
        assert verilog2spice.convert(small, cells, PORTS, source="small.v") == expected.read()


def test_module_port_order_by_default(cells, small):
    spice = verilog2spice.convert(small, cells)
    assert ".subckt small q clk d rst_n dvdd vss" in spice.splitlines()


def test_swapped_pins_follow_the_cell(cells):
    netlist = ("module swap (a, b, y); input a; input b; output y;\n"
               " sg13g2_nand2b_1 g (.Y(y), .B(a), .A_N(b));\nendmodule\n")
    spice = verilog2spice.convert(netlist, cells, ["a", "b", "y"])
    assert "xg y b a dvdd vss sg13g2_nand2b_1" in spice.splitlines()


def test_constants_on_supplies(cells):
    netlist = ("module tied (a, y); input a; output y;\n"
               " sg13g2_a21oi_1 g (.Y(y), .A1(a), .A2(1'b1), .B1(1'b0));\nendmodule\n")
    spice = verilog2spice.convert(netlist, cells, ["a", "y"])
    assert "xg y a dvdd vss dvdd vss sg13g2_a21oi_1" in spice.splitlines()


def test_names_apart_without_case(cells):
    netlist = ("module names (a, y); input a; output y; wire N1; wire n1;\n"
               " sg13g2_inv_1 g1 (.Y(N1), .A(a));\n sg13g2_inv_1 g2 (.Y(n1), .A(N1));\n"
               " sg13g2_inv_1 g3 (.Y(y), .A(n1));\nendmodule\n")
    lines = verilog2spice.convert(netlist, cells, ["a", "y"]).splitlines()
    assert "xg1 N1 a dvdd vss sg13g2_inv_1" in lines
    assert "xg2 n1_2 N1 dvdd vss sg13g2_inv_1" in lines
    assert "xg3 y n1_2 dvdd vss sg13g2_inv_1" in lines


@pytest.mark.parametrize("netlist, message", [
    ("module m (a, y); input a; output y;\n sg13g2_nosuch_1 g (.Y(y), .A(a));\nendmodule\n", "not in the library"),
    ("module m (a, y); input a; output y;\n sg13g2_inv_1 g (.Y(y), .B(a));\nendmodule\n", "no pin B"),
    ("module m (a, y); input a; output y;\n sg13g2_inv_1 g (.Y(y), .A(a))\nendmodule\n", "expected"),
    ("module m (a, y); input a; output y;\n sg13g2_inv_1 g (.Y(y), .A(a));\n", "ends early"),
    ("module m (a, y); input a;\n sg13g2_inv_1 g (.Y(y), .A(a));\nendmodule\n", "without a direction"),
    ("module m (a, y); input a; output y;\n sg13g2_inv_1 g (.Y(y), .A(1'bx));\nendmodule\n", "no fixed level"),
    ("module m (a, y); input a; output y;\n assign y = a;\nendmodule\n", "cannot express"),
    ("module m (a, y); input [1:0] a; output y;\n sg13g2_inv_1 g (.Y(y), .A(a));\nendmodule\n", "bus"),
    ("module m (a, y); input a; output y;\n sg13g2_fill_1 f ();\nendmodule\n", "no logic cells"),
    ("module m (a, y); input a; output y;\n sg13g2_inv_1 g (.Y(y), .A(a)); # \nendmodule\n", "unexpected"),
    ("", "ends early"),
])
def test_garbled_netlist(cells, netlist, message):
    with pytest.raises(verilog2spice.NetlistError, match=message):
        verilog2spice.convert(netlist, cells)


def test_ports_must_match(cells, small):
    with pytest.raises(verilog2spice.NetlistError, match="ports"):
        verilog2spice.convert(small, cells, ["clk", "d", "q"])


def test_garbled_library(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text("* no subcircuits here\n")
    with pytest.raises(verilog2spice.NetlistError, match="no .subckt"):
        verilog2spice.cell_pins(library)


def test_script_writes_subcircuit(tmp_path):
    output = tmp_path / "small.spice"
    done = subprocess.run([sys.executable, SCRIPT, os.path.join(CASE, "small.v"), "--ports", " ".join(PORTS),
                           "--cells", KIT_CELLS, "-o", str(output)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    with open(os.path.join(CASE, "small.spice")) as expected:
        assert output.read_text().splitlines()[1:] == expected.read().splitlines()[1:]


@pytest.mark.parametrize("netlist", ["missing.v", "garbled.v"])
def test_script_fails_on_bad_input(tmp_path, netlist):
    (tmp_path / "garbled.v").write_text("module m (a; endmodule\n")
    output = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / netlist), "--cells", KIT_CELLS, "-o", str(output)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not output.exists()
