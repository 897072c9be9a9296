# ---------------------------------------------------------------------------
# atten.py  step error and phase variation of the attenuator
# ---------------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError

STEP_DB = 0.5


def rms_step_error(s21, frequency_hz, f_low=1e9, f_high=3e9, step_db=STEP_DB):
    """RMS over the states of (|S21(n)| - |S21(0)|) in dB against -step_db x n, at every frequency.

    s21 is shaped (states, frequencies), state n in row n. Returns the worst frequency's figure
    and the figure at each frequency of the band.
    """
    s21 = np.asarray(s21)
    if s21.ndim != 2 or s21.shape[0] < 2 or s21.shape[1] != len(frequency_hz):
        raise MeasurementError(f"S21 of shape {s21.shape} does not fit {len(frequency_hz)} frequencies")
    frequency_hz = np.asarray(frequency_hz)
    band = (frequency_hz >= f_low * (1 - 1e-9)) & (frequency_hz <= f_high * (1 + 1e-9))
    if not band.any():
        raise MeasurementError("no frequency in the band")
    level = 20 * np.log10(np.abs(s21[:, band]))
    relative = level - level[0]
    wanted = -step_db * np.arange(s21.shape[0])[:, None]
    per_frequency = np.sqrt(np.mean((relative - wanted) ** 2, axis=0))
    return float(per_frequency.max()), per_frequency


def phase_variation(s21_at_f0):
    """Largest change of S21 phase across the states, in degrees, each taken against state 0."""
    s21_at_f0 = np.asarray(s21_at_f0)
    if s21_at_f0.size < 2:
        raise MeasurementError("phase variation needs at least two states")
    relative = np.degrees(np.angle(s21_at_f0 / s21_at_f0[0]))
    return float(relative.max() - relative.min())
