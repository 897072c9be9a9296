# ---------------------------------------------------------------------------
# twotone.py  group delay from two tones in a transient
# ---------------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError
from .p1db import tone


def group_delay(time, v_in, v_out, f_low=1.95e9, f_high=2.05e9, start=None, length=None):
    """Group delay in s from the phase of both tones at the output against the input.

    The window must hold whole periods of both tones and of their difference (20 ns for
    1.95 and 2.05 GHz), so that neither tone leaks into the other's bin.
    """
    time = np.asarray(time, float)
    length = length if length is not None else 1.0 / np.gcd(int(round(f_low)), int(round(f_high)))
    start = start if start is not None else time[-1] - length
    window = (time >= start - 1e-15) & (time <= start + length + 1e-15)
    if window.sum() < 16 or time[window][-1] - time[window][0] < 0.99 * length:
        raise MeasurementError(f"the transient does not cover the window {start:.3e} + {length:.3e} s")
    t, a, b = time[window], np.asarray(v_in)[window], np.asarray(v_out)[window]
    phase = []
    for f in (f_low, f_high):
        ratio = tone(b, t, f) / tone(a, t, f)
        if not np.isfinite(ratio) or abs(ratio) < 1e-6:
            raise MeasurementError(f"no output tone at {f / 1e9:g} GHz")
        phase.append(np.angle(ratio))
    turn = np.angle(np.exp(1j * (phase[1] - phase[0])))
    return -turn / (2 * np.pi * (f_high - f_low))
