# ---------------------------------------------------------------------------
# test_trim_and_p1db.py  trim choice, code check and compression point
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from aligner import p1db, trim


def test_choice_nearest_target_above_floor():
    ranges = {0: 74.0, 1: 71.9, 2: 69.1, 3: 66.9, 4: 64.8, 5: 62.0, 6: 59.9, 7: 57.0}
    assert trim.choose(ranges) == (2, [])
    assert trim.choose(dict(reversed(list(ranges.items())))) == (2, [])


def test_choice_never_under_floor():
    ranges = {0: 61.0, 1: 59.5, 2: 58.0}
    assert trim.choose(ranges, target=59.0) == (0, [])
    chosen, misses = trim.choose({0: 55.0, 1: 58.0, 2: 57.0})
    assert chosen == 1 and len(misses) == 1


def test_code_check_lists_misses():
    delays = [130.0 + 4.0 * code for code in range(17)]
    delays[5] = delays[4] - 0.5
    delays[10] = delays[9] + 7.0
    steps, misses = trim.check(delays, 3)
    assert len(steps) == 16
    assert any("code 5" in miss and "does not rise" in miss for miss in misses)
    assert any("code 10" in miss and "over" in miss for miss in misses)


def test_search_calls_both_end_codes():
    seen = []
    def delay(trim_code, code):
        seen.append((trim_code, code))
        return 130.0 + code * (4.6 - 0.1 * trim_code)
    chosen, ranges, _ = trim.search(delay)
    assert sorted(set(code for _, code in seen)) == [0, 16]
    assert ranges[0] == pytest.approx(73.6)
    assert chosen == 3


def test_p1db_of_a_known_limiter():
    # A cubic limiter a1 x - a3 x^3 has a fundamental a1 x - 0.75 a3 x^3, 1 dB down at x^2 = 0.1454 a1 / a3.
    a1, a3, resistance = 1.0, 0.2, 50.0
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) / 0.75 * a1 / a3)
    expected = 10 * np.log10(amplitude ** 2 / (2 * resistance) / 1e-3)
    pin = np.arange(expected - 20, expected + 4, 0.5)
    x = np.sqrt(2 * resistance * 1e-3 * 10 ** (pin / 10))
    y = a1 * x - 0.75 * a3 * x ** 3
    pout = 10 * np.log10(y ** 2 / (2 * resistance) / 1e-3)
    assert p1db.input_p1db(pin, pout) == pytest.approx(expected, abs=0.1)
    assert p1db.input_p1db(pin[::-1], pout[::-1]) == pytest.approx(expected, abs=0.1)


def test_p1db_of_a_linear_sweep_is_none():
    pin = np.arange(-10, 10, 2.0)
    assert p1db.input_p1db(pin, pin - 3) is None


def test_tone_amplitude():
    time = np.arange(0, 5e-9, 1e-12)
    assert abs(p1db.tone(0.3 * np.cos(2 * np.pi * 2e9 * time), time, 2e9)) == pytest.approx(0.3, rel=1e-3)
