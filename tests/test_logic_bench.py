import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "logic.py")
DESIGN = os.path.join(ROOT, "logic", "sequencer.sv")
FAULT = os.path.join(ROOT, "tests", "faults", "sequencer_ready_early.patch")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402
from script_output import figures  # noqa: E402


def test_count_known_answer():
    assert logic.count("checks = 1153\nfailures = 7\n", "failures") == 7


@pytest.mark.parametrize("text", ["checks = 10\n", "failures = 1\nfailures = 0\n", "failures = x\n",
                                  "failures = -1\n", "failures = 2.5\n", "nfailures = 0\n"])
def test_count_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.count(text, "failures")


def test_sequencer_passes(tmp_path):
    found = logic.run(tmp_path)
    assert found["failures"] == 0
    assert found["unknown_outputs"] == 0
    assert found["checks"] > 1000
    assert found["reset_samples"] > 50


def patched(tmp_path, old, new):
    design = tmp_path / "sequencer.sv"
    text = open(DESIGN).read()
    assert old in text
    design.write_text(text.replace(old, new))
    return design


def test_ready_early_fails(tmp_path):
    shutil.copytree(os.path.join(ROOT, "logic"), tmp_path / "logic")
    subprocess.run(["patch", "-s", "-p1", "-i", FAULT], cwd=tmp_path, check=True)
    found = logic.run(tmp_path, tmp_path / "logic" / "sequencer.sv")
    assert found["failures"] > 0
    assert found["unknown_outputs"] == 0


def test_run_late_fails(tmp_path):
    design = patched(tmp_path, "RunCycles = 4;", "RunCycles = 5;")
    assert logic.run(tmp_path, design)["failures"] > 0


def test_reset_without_clock_counts_unknowns(tmp_path):
    design = patched(tmp_path, "always_ff @(posedge clk or negedge released)", "always_ff @(posedge clk)")
    found = logic.run(tmp_path, design)
    assert found["unknown_outputs"] == 2


def test_compile_error_fails(tmp_path):
    design = patched(tmp_path, "endmodule", "")
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.run(tmp_path, design)


def test_script_prints_figures(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--work", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["failures"] == 0
    assert found["unknown_outputs"] == 0
