import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import harmonics  # noqa: E402
from model.settling import ModelError  # noqa: E402
import sine  # noqa: E402
import tracking  # noqa: E402


def held_sine(third_dbc, count=32, cycles=15, second=0.0, phase=0.3):
    index = np.arange(count)
    angle = 2 * np.pi * cycles * index / count + phase
    return 0.4 * np.sin(angle) + 0.4 * 10 ** (third_dbc / 20) * np.sin(3 * angle + 0.7) + second * np.sin(2 * angle)


@pytest.mark.parametrize("sign", [1, -1])
def test_third_harmonic_of_a_held_sine(sign):
    samples = held_sine(-70) * sign
    assert harmonics.hd3_dbc(samples, 15) == pytest.approx(-70, abs=0.01)
    assert harmonics.sfdr_db(samples, 15) == pytest.approx(70, abs=0.01)
    assert harmonics.sndr_db(samples, 15) == pytest.approx(70, abs=0.01)


def test_third_harmonic_of_either_sign_and_a_larger_spur():
    plus = held_sine(-64)
    minus = 0.4 * np.sin(2 * np.pi * 15 * np.arange(32) / 32 + 0.3) * 2 - plus
    assert harmonics.hd3_dbc(minus, 15) == pytest.approx(-64, abs=0.01)
    # a second harmonic 6 dB above the third sets the spurious-free range, and both the sndr
    spurred = held_sine(-70, second=0.4 * 10 ** (-64 / 20))
    assert harmonics.sfdr_db(spurred, 15) == pytest.approx(64, abs=0.01)
    assert harmonics.hd3_dbc(spurred, 15) == pytest.approx(-70, abs=0.01)
    expected = -10 * math.log10(10 ** (-6.4) + 10 ** (-7.0))
    assert harmonics.sndr_db(spurred, 15) == pytest.approx(expected, abs=0.01)


def test_folded_harmonic_bins():
    assert harmonics.harmonic_bin(3, 15, 32) == 13
    assert harmonics.harmonic_bin(2, 15, 32) == 2
    assert harmonics.harmonic_bin(3, 2, 512) == 6


@pytest.mark.parametrize("samples, cycles", [
    ([], 15),
    (np.full(32, np.nan), 15),
    (held_sine(-70)[:7], 3),
    (held_sine(-70), 16),
    (held_sine(-70), 2.5),
    (np.zeros(32), 15),
])
def test_garbled_or_missing_record_fails(samples, cycles):
    with pytest.raises(ModelError):
        harmonics.hd3_dbc(samples, cycles)
    with pytest.raises(ModelError):
        harmonics.sndr_db(samples, cycles)


def tracked(third_dbc, lag=600e-12, share=0.98, frequency=9.6875e6, step=25e-12, end=380e-9):
    time = np.arange(0, end, step)
    angle = 2 * np.pi * frequency * time
    across = 0.2 * np.sin(angle) + 0.2 * 10 ** (third_dbc / 20) * np.sin(3 * angle)
    level = 0.6 + 0.2 * np.sin(angle)
    gate = 1.6 + share * 0.2 * np.sin(angle - math.atan(2 * np.pi * frequency * lag)) / math.hypot(
        1, 2 * np.pi * frequency * lag)
    columns = {"time": time, "v(clk)": np.full_like(time, 1.08), "v(inpsource)": level, "v(innsource)": 1.2 - level,
               "v(vinp)": level, "v(vinn)": 1.2 - level, "v(xdut.bp)": 0.6 + across, "v(xdut.bn)": 0.6 - across,
               "v(xdut.xp)": np.full_like(time, 0.3), "v(xdut.xn)": np.full_like(time, 0.3),
               "v(xdut.xinp.gate)": gate, "v(xdut.xinn.gate)": 3.2 - gate}
    return time, columns


@pytest.mark.parametrize("third", [-76.0, -84.0])
def test_tracking_run_third_harmonic_and_gate_lag(third):
    time, columns = tracked(third)
    found = tracking.tracking(time, columns)
    assert found["tracking_hd3_dbc"] == pytest.approx(third, abs=0.05)
    assert found["gate_lag_p_ps"] == pytest.approx(600, rel=0.01)
    assert found["gate_lag_n_ps"] == pytest.approx(600, rel=0.01)
    assert found["gate_share_p"] == pytest.approx(0.98, rel=1e-3)
    assert found["tracking_gain"] == pytest.approx(1.0, rel=1e-3)


def test_tracking_run_that_is_too_short_or_clocked_fails():
    time, columns = tracked(-80, end=300e-9)
    with pytest.raises(ModelError):
        tracking.tracking(time, columns)
    time, columns = tracked(-80)
    columns["v(clk)"] = np.where(time > 250e-9, 0.0, 1.08)
    with pytest.raises(ModelError):
        tracking.tracking(time, columns)


def test_a_gate_that_leads_fails():
    time, columns = tracked(-80, lag=-600e-12)
    with pytest.raises(ModelError):
        tracking.tracking(time, columns)


def held_run(third_dbc, holds=40):
    step = 50e-12
    time = np.arange(0, 50e-9 * holds + 1e-9, step)
    clock = np.where((time % 50e-9) < 25e-9, 1.08, 0.0)
    p1e = np.where(((time - 0.3e-9) % 50e-9) < 24.5e-9, 1.08, 0.0)
    # each hold holds the sample taken where it began
    start = np.floor((time - 25e-9) / 50e-9) * 50e-9 + 25e-9
    angle = 2 * np.pi * 9.375e6 * start
    output = 0.4 * np.sin(angle) + 0.4 * 10 ** (third_dbc / 20) * np.sin(3 * angle)
    zero = np.zeros_like(time)
    return {"time": time, "v(clk)": clock, "v(xdut.p1e)": p1e, "v(voutp)": 0.6 + output / 2,
            "v(voutn)": 0.6 - output / 2, "v(xdut.bp)": 0.6 + output / 2, "v(xdut.bn)": 0.6 - output / 2,
            "v(xdut.xp)": zero, "v(xdut.xn)": zero}


def test_held_samples_of_a_sine_run():
    held, sampled = sine.held_samples(held_run(-72))
    assert len(held) == 32
    figures = sine.sine_figures(held, sampled)
    assert figures["hd3_dbc"] == pytest.approx(-72, abs=0.1)
    assert figures["sampled_hd3_dbc"] == pytest.approx(-72, abs=0.1)


def test_a_sine_run_with_too_few_holds_fails():
    with pytest.raises(ModelError):
        sine.held_samples(held_run(-72, holds=30))
