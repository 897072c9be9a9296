# ---------------------------------------------------------------------------
# atten.py  step error and phase variation of the attenuator
# ---------------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError
from .worst import worst

STEP_DB = 0.5


def rms_step_error(s21, frequency_hz, f_low=1e9, f_high=3e9, step_db=STEP_DB):
    """RMS over the states of (|S21(n)| - |S21(0)|) in dB against -step_db x n, at every frequency.

    s21 is shaped (states, frequencies), state n in row n. Returns the worst frequency's figure
    and the figure at each frequency of the band.
    """
    s21 = np.asarray(s21)
    if s21.ndim != 2 or s21.shape[0] < 2 or s21.shape[1] != len(frequency_hz):
        raise MeasurementError(f"S21 of shape {s21.shape} does not fit {len(frequency_hz)} frequencies")
    if not np.all(np.isfinite(s21)) or np.any(s21 == 0):
        raise MeasurementError("S21 holds a zero or non-finite value")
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
    if not np.all(np.isfinite(s21_at_f0)) or np.any(s21_at_f0 == 0):
        raise MeasurementError("S21 holds a zero or non-finite value")
    relative = np.degrees(np.angle(s21_at_f0 / s21_at_f0[0]))
    return float(relative.max() - relative.min())


# ===========================================================================
# attenuation states through a chain
# ===========================================================================

def state_figures(networks, f0=2e9, f_low=1e9, f_high=3e9, step_db=STEP_DB):
    """Step error at f0 and at the band's worst frequency, and phase variation at f0, of two-ports
    given in state order (state 0, the reference, first) on one frequency grid."""
    if len(networks) < 2:
        raise MeasurementError(f"step error needs at least two states, not {len(networks)}")
    frequency = networks[0].f
    for state, network in enumerate(networks):
        if network.nports != 2 or len(network.f) != len(frequency) or not np.allclose(network.f, frequency):
            raise MeasurementError(f"state {state} is not a two-port on the reference state's frequencies")
    index = np.flatnonzero(np.abs(frequency - f0) <= 1e-6 * f0)
    if index.size != 1:
        raise MeasurementError(f"no point at {f0 / 1e9:g} GHz in the sweeps")
    s21 = np.array([network.s[:, 1, 0] for network in networks])
    _, per_frequency = rms_step_error(s21, frequency, f_low, f_high, step_db)
    inside = frequency[(frequency >= f_low * (1 - 1e-9)) & (frequency <= f_high * (1 + 1e-9))]
    worst_frequency, worst_rms = worst(dict(zip(inside, per_frequency)), "max")
    at_f0, _ = rms_step_error(s21[:, index], frequency[index], f0, f0, step_db)
    return {"rms_f0_db": at_f0, "rms_worst_db": worst_rms, "worst_frequency_hz": float(worst_frequency),
            "phase_var_deg": phase_variation(s21[:, index[0]])}
