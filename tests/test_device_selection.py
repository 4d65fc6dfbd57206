import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cmfb_switches  # noqa: E402
import loops  # noqa: E402

# an amplifier as an extraction writes it: renumbered devices, split fingers
EXTRACTED = """\
.subckt ota xp xn outp outn p1 p1b p2 p2b vcm cmc vbp vbn vcp vcn avdd vss
X0 outp gnp fp vss sg13_lv_nmos w=15u l=0.3u ng=1
X1 fp gnp outp vss sg13_lv_nmos w=15u l=0.3u ng=1
X2 outn gnn fn vss sg13_lv_nmos w=30u l=0.3u ng=3
X3 outp gpp up avdd sg13_lv_pmos w=80u l=0.3u ng=8
X4 outn gpn un avdd sg13_lv_pmos w=80u l=0.3u ng=8
X5 fp cmc vss vss sg13_lv_nmos w=28u l=0.5u ng=4
X6 vss cmc fn vss sg13_lv_nmos w=28u l=0.5u ng=4
X7 bnlp bncm avdd avdd sg13_lv_pmos w=10u l=0.5u ng=1
X8 bnln bncm avdd avdd sg13_lv_pmos w=10u l=0.5u ng=1
X9 gpp bpcm vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1
X10 gpn bpcm vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1
X11 vcm p1 cra1 vss sg13_lv_nmos w=1u l=0.13u ng=1
X12 cra1 p1b vcm avdd sg13_lv_pmos w=2u l=0.13u ng=1
X13 cra1 p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
C0 outp vss 1.5e-15
.ends
"""


def lines():
    return loops.subckt_lines(EXTRACTED, "ota")


def test_breaks_find_renumbered_devices_and_every_finger_in_either_order():
    probed = "\n".join(loops.probe_copy(lines()))
    assert "X0 outp gnp_gate fp vss" in probed
    assert "X1 fp gnp_gate outp vss" in probed
    assert "X2 outn gnn_gate fn vss" in probed
    assert "X5 fp cmc_gate vss vss" in probed
    assert "X6 vss cmc_gate fn vss" in probed
    assert "X7 bnlp bncm_gate avdd avdd" in probed
    assert "vprobe_boost_n_p gnp gnp_gate dc 0 ac 0" in probed


def test_break_with_no_device_fails():
    missing = EXTRACTED.replace("X9 gpp bpcm", "X9 gpp vss").replace("X10 gpn bpcm", "X10 gpn vss")
    with pytest.raises(loops.BenchError, match="bpcm"):
        loops.probe_copy(loops.subckt_lines(missing, "ota"))


def test_switch_fingers_found_in_either_orientation():
    found = cmfb_switches.switch_devices(lines(), ("p1", "p1b"), ("cra1", "vcm"))
    assert sorted(found) == [("x11", "sg13_lv_nmos"), ("x12", "sg13_lv_pmos"), ("x13", "sg13_lv_nmos")]


def test_missing_switch_fails():
    with pytest.raises(loops.BenchError, match="cra2"):
        cmfb_switches.switch_devices(lines(), ("p1", "p1b"), ("cra2", "vcm"))


def test_resistance_adds_parallel_conductances():
    switches = {"refresh_vcm_p": (("p1", "p1b"), ("cra1", "vcm"))}
    control = cmfb_switches.resistance_lines(lines(), switches, "ron_refresh_ohm")
    assert control[0] == ("let refresh_vcm_p = 1/(@n.xota.x11.nsg13_lv_nmos[gds] + "
                          "@n.xota.x12.nsg13_lv_pmos[gds] + @n.xota.x13.nsg13_lv_nmos[gds])")


def test_differential_loop_read_from_both_sides():
    control = "\n".join(loops.control({"hold": (["hold_p", "hold_n"], True)}))
    assert "let hold_v1 = (v(topp) - v(topn))/2" in control
    assert "let hold_i2 = (i(vprobe_hold_p) - i(vprobe_hold_n))/2" in control
