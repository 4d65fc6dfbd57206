import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# p2 rises at 177 ns and 452 ns, the folding nodes rest at 0.2 V
TOY = """toy folding nodes
vdvdd dvsource 0 1.2
.subckt inner ground
vfp fp ground pwl({fp})
vfn fn ground pwl({fn})
.ends
.subckt outer ground
vp2 p2 ground pwl({p2})
xota ground inner
.ends
xdut 0 outer
.control
tran 0.1n 700n
{measures}
.endc
.end
"""
P2 = "0 0 177n 0 177.1n 1.2 430n 1.2 430.1n 0 452n 0 452.1n 1.2"
FLAT = "0 0.2 700n 0.2"


def spike(start, level):
    return f"0 0.2 {start}n 0.2 {start + 1}n {level} {start + 3}n 0.2 700n 0.2"


def measures():
    """The folding-node lines of the hold deck's control block."""
    with open(os.path.join(ROOT, "benches", "hold.sp")) as handle:
        text = handle.read()
    block = re.search(r"^\* folding nodes against.*?^let fold_excursion_mv = .*?$", text, re.M | re.S)
    report = re.search(r"^if fold_found = 10$.*?^end$", text, re.M | re.S)
    assert block and report, "no folding-node measures in benches/hold.sp"
    return block.group(0) + "\n" + report.group(0)


def excursion(tmp_path, fp, fn, p2=P2):
    deck = tmp_path / "toy.sp"
    deck.write_text(TOY.format(fp=fp, fn=fn, p2=p2, measures=measures()))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    found = re.findall(r"^fold_excursion_mv = (\S+)$", done.stdout, re.M)
    return float(found[0]) if found else None, done.stdout


def test_largest_deviation_after_p2_in_either_hold_and_either_order(tmp_path):
    # a kick before p2 rises is not part of the hold
    early = "0 0.2 175n 0.2 175.5n 0.6 176n 0.2 180n 0.2 181n 0.28 183n 0.2 700n 0.2"
    assert excursion(tmp_path, early, spike(460, 0.17))[0] == pytest.approx(80, abs=0.5)
    assert excursion(tmp_path, spike(460, 0.17), early)[0] == pytest.approx(80, abs=0.5)
    assert excursion(tmp_path, spike(180, 0.23), spike(460, 0.1))[0] == pytest.approx(100, abs=0.5)


def test_deviation_is_taken_from_the_level_at_the_end_of_the_hold(tmp_path):
    drifting = "0 0.2 190n 0.2 420n 0.25 700n 0.25"
    assert excursion(tmp_path, drifting, FLAT)[0] == pytest.approx(50, abs=0.5)


def test_missing_p2_rise_prints_no_figure(tmp_path):
    value, output = excursion(tmp_path, spike(180, 0.28), FLAT, p2="0 0 177n 0 177.1n 1.2 700n 1.2")
    assert value is None
    assert "error: 9 of 10 folding-node measures found" in output
