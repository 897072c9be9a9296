# ---------------------------------------------------------------------------
# twotone.py  group delay from two tones in a transient
# ---------------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError

# Shortest window: one period of the tones' difference, over which the two
# tones are still well apart in a least-squares fit.
BEAT_PERIODS = 1.0
GRID_S = 1e-12


def phasors(time, signal, frequencies):
    """Complex amplitudes of sines at the given frequencies, fitted with an offset and a drift.

    The samples are first put on a 1 ps grid, because a transient's own steps crowd where
    the signal moves fast and would weight the fit.
    """
    grid = np.arange(time[0], time[-1], GRID_S)
    values = np.interp(grid, time, signal)
    span = grid - grid[0]
    columns = [np.ones_like(span), span / span[-1]]
    for f in frequencies:
        columns += [np.cos(2 * np.pi * f * grid), np.sin(2 * np.pi * f * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return [complex(solution[2 + 2 * k], -solution[3 + 2 * k]) for k in range(len(frequencies))]


def group_delay(time, v_in, v_out, f_low=1.95e9, f_high=2.05e9, start=None, length=None):
    """Group delay in s from the phase turn of both tones between input and output."""
    time = np.asarray(time, float)
    shortest = BEAT_PERIODS / (f_high - f_low)
    length = length if length is not None else 2 * shortest
    if length < 0.999 * shortest:
        raise MeasurementError(f"a window of {length:.3e} s cannot hold the tones apart")
    start = start if start is not None else time[-1] - length
    window = (time >= start - 1e-15) & (time <= start + length + 1e-15)
    if window.sum() < 16 or time[window][-1] - time[window][0] < 0.99 * length:
        raise MeasurementError(f"the transient does not cover the window {start:.3e} + {length:.3e} s")
    t, a, b = time[window], np.asarray(v_in, float)[window], np.asarray(v_out, float)[window]
    inputs, outputs = phasors(t, a, (f_low, f_high)), phasors(t, b, (f_low, f_high))
    phase = []
    for f, source, output in zip((f_low, f_high), inputs, outputs):
        if abs(source) < 1e-9 or abs(output) < 1e-6 * abs(source):
            raise MeasurementError(f"no tone at {f / 1e9:g} GHz in the window")
        phase.append(np.angle(output / source))
    turn = np.angle(np.exp(1j * (phase[1] - phase[0])))
    return -turn / (2 * np.pi * (f_high - f_low))
