# ---------------------------------------------------------------------------
# test_attenuator.py  pi attenuator, step error and phase variation
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from aligner import atten


def pi_s21(shunt, series, z0=50.0):
    """S21 of a symmetric resistive pi network between z0 terminations."""
    a = 1 + series / shunt
    b = series
    c = 2 / shunt + series / shunt ** 2
    return 2 / (a + b / z0 + c * z0 + a)


def pi_for(loss_db, z0=50.0):
    k = 10 ** (loss_db / 20)
    return z0 * (k + 1) / (k - 1), z0 * (k * k - 1) / (2 * k)


def test_known_pi_attenuator():
    # 150.48 and 37.35 ohm make the textbook 6 dB pad in 50 ohm.
    s21 = pi_s21(150.48, 37.35)
    assert -20 * np.log10(abs(s21)) == pytest.approx(6.00, abs=0.01)


def test_ideal_steps_have_no_error():
    frequency = np.linspace(1e9, 3e9, 5)
    states = np.array([[pi_s21(*pi_for(0.5 * n)) if n else 1.0 for _ in frequency] for n in range(32)])
    worst, per_frequency = atten.rms_step_error(states, frequency)
    assert worst == pytest.approx(0.0, abs=1e-6)
    assert per_frequency.shape == (5,)


def test_known_error_and_double_steps():
    frequency = np.array([1e9, 2e9, 3e9])
    error = np.array([0.0, 0.0, 0.2])
    levels = -0.5 * np.arange(32)[:, None] - np.where(np.arange(32)[:, None] > 0, error, 0)
    worst, per_frequency = atten.rms_step_error(10 ** (levels / 20), frequency)
    assert worst == pytest.approx(0.2 * np.sqrt(31 / 32), rel=1e-6)
    assert per_frequency[0] == pytest.approx(0.0, abs=1e-9)
    doubled = 10 ** (-1.0 * np.arange(32)[:, None] * np.ones(3) / 20)
    assert atten.rms_step_error(doubled, frequency)[0] > 5
    rising = 10 ** (+0.5 * np.arange(32)[:, None] * np.ones(3) / 20)
    assert atten.rms_step_error(rising, frequency)[0] > 10


def test_phase_variation():
    s21 = np.exp(1j * np.radians([0.0, 1.5, -2.0, 3.0]))
    assert atten.phase_variation(s21) == pytest.approx(5.0, abs=1e-9)
    assert atten.phase_variation(s21[::-1]) == pytest.approx(5.0, abs=1e-9)


def test_wrong_shape_fails():
    with pytest.raises(Exception, match="does not fit"):
        atten.rms_step_error(np.ones((32, 3)), [1e9, 2e9])
