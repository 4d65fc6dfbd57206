import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopgain  # noqa: E402


def two_pole(f, dc, p1, p2):
    s = 1j * f
    return dc / ((1 + s / p1) * (1 + s / p2))


def sweep(function, start=1.0, stop=1e10, points_per_decade=50):
    decades = math.log10(stop / start)
    count = int(decades * points_per_decade) + 1
    freqs = [start * 10 ** (k / points_per_decade) for k in range(count)]
    return freqs, [function(f) for f in freqs]


def test_phase_margin_two_pole():
    # dc gain 1000, poles at 1 kHz and 100 MHz: crossing near 1 MHz... margin near 90
    freqs, gains = sweep(lambda f: two_pole(f, 1000, 1e3, 1e8))
    margin, crossing = loopgain.phase_margin(freqs, gains)
    expected_crossing = 1e6
    assert abs(crossing / expected_crossing - 1) < 0.02
    assert abs(margin - (90 - math.degrees(math.atan(1e6 / 1e8)))) < 0.5


def test_phase_margin_close_second_pole():
    # second pole at the crossing gives about 52 degrees, half the pole gives far less
    freqs, gains = sweep(lambda f: two_pole(f, 1000, 1e3, 1e6))
    margin, _ = loopgain.phase_margin(freqs, gains)
    assert 50 < margin < 53
    freqs, gains = sweep(lambda f: two_pole(f, 1000, 1e3, 0.5e6))
    lower, _ = loopgain.phase_margin(freqs, gains)
    assert lower < margin - 10


def test_positive_feedback_fails():
    freqs, gains = sweep(lambda f: -two_pole(f, 1000, 1e3, 1e8))
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(freqs, gains)


def test_tian_formula_on_solved_loop():
    # a loop of forward gain g into resistor r, fed back to an input of resistance rin
    # solved by hand for both runs; T must come back as g * rin / (r + rin)
    g, r, rin = -100.0, 10e3, 50e3
    expected = -g * rin / (r + rin)
    # run 1: 1 V in series from x to a; x = source e through r, e = g * a
    # a = x - 1, current i = a / rin, x = e - i r
    a = (-1 - 0) / (1 - g + r / rin)  # from a = g a - a r / rin - 1
    x1 = a + 1
    i1 = a / rin
    # run 2: 1 A into x, series source shorted: a = x
    # x = g a - (i - 1) r with i = a / rin
    a2 = r / (1 - g + r / rin)
    x2 = a2
    i2 = a2 / rin
    value = loopgain.tian(complex(x1), complex(i1), complex(x2), complex(i2))
    assert abs(value.real - expected) < 1e-6 * expected
    assert abs(value.imag) < 1e-9


def test_no_crossing_fails():
    freqs, gains = sweep(lambda f: two_pole(f, 0.5, 1e3, 1e8))
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(freqs, gains)


def test_garbled_sweep_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin([1.0, 2.0], [complex(10, 0)])
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin([1.0, 2.0], [complex(float("nan"), 0), 1j])
