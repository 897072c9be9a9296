# ---------------------------------------------------------------------------
# test_chain_measures.py  common mode, settling and RF gate of the main bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from aligner import chain


def test_common_mode_rejects_the_differential_tone():
    time = np.arange(0, 50e-9, 2e-12)
    tone = 0.3 * np.sin(2 * np.pi * 2e9 * time)
    grid, cm = chain.common_mode(time, 2.1 + tone + 0.01, 2.1 - tone - 0.01)
    assert np.max(np.abs(cm - 2.1)) < 1e-3
    assert grid[0] > 0 and grid[-1] < time[-1]


def test_common_mode_follows_a_step_of_both_lines():
    time = np.arange(0, 50e-9, 2e-12)
    level = np.where(time > 20e-9, 1.9, 2.1)
    grid, cm = chain.common_mode(time, level, level)
    assert cm[grid < 15e-9].mean() == pytest.approx(2.1, abs=1e-6)
    assert cm[grid > 25e-9].mean() == pytest.approx(1.9, abs=1e-6)


def test_settling_of_a_known_decay():
    # 50 mV decaying with 20 ns from an event at 100 ns reaches 10 mV after 20 ln 5 = 32.2 ns.
    time = np.arange(0, 400e-9, 0.1e-9)
    signal = 2.0 + np.where(time > 100e-9, 0.05 * np.exp(-(time - 100e-9) / 20e-9), 0.05)
    settle = chain.settling_ns(time, signal, 100.0, 400.0, 0.01)
    assert settle == pytest.approx(20 * np.log(5), abs=0.2)


def test_gate_windows_must_not_overlap():
    text = chain.gate_source([100.0, 200.0])
    assert text.startswith("vgate gate 0 pwl(")
    with pytest.raises(Exception, match="overlaps"):
        chain.gate_source([100.0, 110.0])
