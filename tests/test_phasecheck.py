import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "phasecheck.py")
CASES = os.path.join(ROOT, "tests", "cases", "phasecheck")
TOP = os.path.join(ROOT, "spice", "sha.spice")
BLOCKS = ["ota", "bootstrap", "sampler", "bias", "clkgen", "cmkeep"]


@pytest.fixture(scope="module")
def blocks():
    paths = {name: os.path.join(ROOT, "build", f"{name}.spice") for name in BLOCKS}
    if not all(os.path.exists(path) for path in paths.values()):
        build = subprocess.run(["make", "-s", "netlist"], cwd=ROOT, capture_output=True, text=True)
        assert build.returncode == 0, build.stderr
    return paths


def run(top, blocks, **replaced):
    paths = [blocks[name] for name in BLOCKS if name not in replaced]
    result = subprocess.run([sys.executable, SCRIPT, top, *paths, *replaced.values()],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def edited(tmp_path, source, old, new):
    with open(source) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / os.path.basename(source)
    path.write_text(text.replace(old, new))
    return str(path)


def test_real_netlists_pass(blocks):
    code, output = run(TOP, blocks)
    assert code == 0, output
    lines = output.splitlines()
    assert [line.split(":")[0] for line in lines] == ["p1e", "p1eb", "p1", "p1b", "p2", "p2b"]
    assert all(line.endswith("ok") for line in lines)
    assert lines[0].startswith("p1e: 3 gates")
    assert lines[1].startswith("p1eb: 1 gates")


def test_input_bootstrap_on_p2(blocks):
    code, output = run(os.path.join(CASES, "bootstrap_on_p2.spice"), blocks)
    assert code == 1
    assert "p2: xinp.Mpulse_clock gate belongs to input bootstrap on p1/p1b" in output
    assert "p1: input bootstrap xinp has nothing on p1" in output


def test_top_plate_switch_on_p1(blocks):
    code, output = run(os.path.join(CASES, "topplate_on_p1.spice"), blocks)
    assert code == 1
    assert "p1: xsampler.Mtop_p gate belongs to top-plate switches on p1e/p1eb" in output
    assert "p1e: top-plate switches xsampler.Mtop_p gate on p1, not p1e" in output


def test_swapped_sampler_port_leaves_p1e_short(blocks):
    code, output = run(os.path.join(CASES, "sampler_swapped.spice"), blocks)
    assert code == 1
    assert "p1e: output reset xsampler.Mreset_n gate on vcm, not p1e" in output
    assert "p1e: xsampler.Cdecouple_cm plate is on no switch of the phase table" in output
    assert "p1eb: 1 gates, 0 other loads, ok" in output


def test_garbled_line(blocks):
    code, output = run(os.path.join(CASES, "garbled.spice"), blocks)
    assert code == 2
    assert "garbled.spice:10: unparsed line: inn vinn" in output


def test_block_refresh_switch_on_share_phase(blocks, tmp_path):
    ota = edited(tmp_path, blocks["ota"], "XMra1n cra1 p1 ", "XMra1n cra1 p2 ")
    code, output = run(TOP, blocks, ota=ota)
    assert code == 1
    assert "p2: xota.Mra1n gate belongs to cmfb refresh on p1/p1b" in output
    assert "p1: cmfb refresh xota.Mra1n gate on p2, not p1" in output


def test_pmos_half_on_true_phase(blocks, tmp_path):
    ota = edited(tmp_path, blocks["ota"], "XMsa2p cra2 p2b ", "XMsa2p cra2 p2 ")
    code, output = run(TOP, blocks, ota=ota)
    assert code == 1
    assert output.count("\n") == 6
    assert "p2b: cmfb share xota.Msa2p gate on p2, not p2b" in output


def test_driver_outside_generator(blocks, tmp_path):
    top = edited(tmp_path, TOP, ".ends sha", "xkeep p2 run dvdd vss sg13g2_inv_1\n.ends sha")
    code, output = run(top, blocks)
    assert code == 1
    assert "p2: xkeep output drives p2 from outside xclock" in output
    assert "p2b: 6 gates" in output


def test_missing_block_is_unknown(blocks):
    code, output = run(TOP, {name: path for name, path in blocks.items() if name != "ota"}, ota=os.devnull)
    assert code == 2
    assert "unknown subcircuit ota" in output


def test_missing_file(blocks):
    code, output = run(TOP, blocks, clkgen=os.path.join(CASES, "nothing.spice"))
    assert code == 2
    assert "nothing.spice" in output
