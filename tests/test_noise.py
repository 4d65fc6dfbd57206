import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402


def test_sampled_term_has_the_feedback_factor():
    # 1.5 pF with 0.35 pF of parasitics at 358 K: 90.2 uV, not the 81 uV of 2kT/Cs
    value = noise.sampled_noise_uv(1.5e-12, 0.35e-12, 358.0)
    assert abs(value - 90.2) < 0.3
    assert abs(noise.sampled_noise_uv(1.5e-12, 0.0, 358.0) - 81.2) < 0.3


def test_sampled_term_scales_with_capacitance():
    small = noise.sampled_noise_uv(1e-12, 0.0, 300.0)
    large = noise.sampled_noise_uv(4e-12, 0.0, 300.0)
    assert abs(small / large - 2.0) < 1e-9


def test_sampled_term_rejects_bad_input():
    with pytest.raises(noise.NoiseError):
        noise.sampled_noise_uv(0.0, 0.1e-12, 300.0)
    with pytest.raises(noise.NoiseError):
        noise.sampled_noise_uv(1e-12, 0.1e-12, -1.0)


LOG = """\
onoise_total = 5.000000e-05
onoise_total_n.xota.xm1.nsg13_lv_pmos = 2.0e+04
onoise_total_n.xota.xm1.nsg13_lv_pmos_idid = 3.000000e-05
onoise_total_n.xota.xm1.nsg13_lv_pmos_flicker = 0.000000e+00
onoise_total_n.xota.xm2.nsg13_lv_pmos = 1.0e+04
onoise_total_n.xota.xm2.nsg13_lv_pmos_idid = 4.000000e-05
onoise_total_n.xbias.xr1.nr1 = 7.0e-02
onoise_total_n.xbias.xr1.nr1_body thermal noise = 0.000000e+00
"""


def test_device_powers_sum_generators_only():
    powers = noise.device_powers(LOG)
    assert powers["xota.xm1"] == pytest.approx(9e-10)
    assert powers["xota.xm2"] == pytest.approx(16e-10)
    assert powers["xbias.xr1"] == 0.0


def test_shares_ranked_in_both_orders():
    first = noise.shares({"a": 1.0, "b": 3.0})
    second = noise.shares({"b": 3.0, "a": 1.0})
    assert first == second == [("b", 75.0), ("a", 25.0)]


def test_shares_reject_missing_and_garbled():
    with pytest.raises(noise.NoiseError):
        noise.shares({})
    with pytest.raises(noise.NoiseError):
        noise.device_powers("onoise_total_n.xota.xm1.nsg13_lv_pmos_idid = nan?\n")


def integrator_response(sampling, parasitic, gain=1e4, current=1e-6, frequency=1e6):
    """Top and bottom plate voltages of an ideal flip-around hold driven by a top-plate current."""
    omega = 2 * math.pi * frequency
    top = 2 * current / (1j * omega * (sampling + parasitic + gain * sampling))
    return top, -gain * top


def test_top_plate_capacitance_known_answer():
    top, bottom = integrator_response(2e-12, 0.45e-12)
    beta = 2e-12 / 2.45e-12
    value = noise.top_plate_capacitance(1e-6, 1e6, beta, top, bottom)
    assert value == pytest.approx(2e-12, rel=1e-6)


def test_halving_cs_raises_the_sampled_term_by_root_two():
    # beta held, so only the measured Cs moves the sampled term
    full = noise.top_plate_capacitance(1e-6, 1e6, 0.8, *integrator_response(2e-12, 0.5e-12))
    half = noise.top_plate_capacitance(1e-6, 1e6, 0.8, *integrator_response(1e-12, 0.25e-12))
    assert half == pytest.approx(1e-12, rel=1e-6)
    ratio = noise.sampled_noise_uv(half, half * 0.25, 358.0) / noise.sampled_noise_uv(full, full * 0.25, 358.0)
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-6)


def test_top_plate_capacitance_rejects_a_swapped_sign():
    top, bottom = integrator_response(2e-12, 0.45e-12)
    with pytest.raises(noise.NoiseError):
        noise.top_plate_capacitance(-1e-6, 1e6, 0.8163, top, bottom)
    with pytest.raises(noise.NoiseError):
        noise.top_plate_capacitance(1e-6, 1e6, 0.8163, 0j, 0j)


def test_complex_value_read_and_rejected():
    text = "top = 2.494449e-03,-3.16125e-05\nbottom = 2.644762e-03,1.587862e-01\n"
    assert noise.complex_value(text, "bottom") == complex(2.644762e-03, 1.587862e-01)
    with pytest.raises(noise.NoiseError):
        noise.complex_value(text, "middle")
    with pytest.raises(noise.NoiseError):
        noise.complex_value("top = 2.49e-03,garbled\n", "top")
