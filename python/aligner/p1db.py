# ---------------------------------------------------------------------------
# p1db.py  input 1 dB compression point from a power sweep
# ---------------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError


def input_p1db(pin_dbm, pout_dbm, linear_points=2):
    """Input power at which the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is the mean over the lowest linear_points inputs. The crossing is
    interpolated linearly in gain against input power.
    """
    pin_dbm, pout_dbm = np.asarray(pin_dbm, float), np.asarray(pout_dbm, float)
    if pin_dbm.shape != pout_dbm.shape or pin_dbm.size < linear_points + 1:
        raise MeasurementError("a power sweep needs matching input and output powers")
    order = np.argsort(pin_dbm)
    pin_dbm, gain = pin_dbm[order], (pout_dbm - pin_dbm)[order]
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("the power sweep holds a non-finite power")
    compression = gain[:linear_points].mean() - gain
    above = np.nonzero(compression >= 1.0)[0]
    if above.size == 0:
        return None
    k = above[0]
    if k == 0:
        raise MeasurementError("the sweep starts compressed")
    fraction = (1.0 - compression[k - 1]) / (compression[k] - compression[k - 1])
    return float(pin_dbm[k - 1] + fraction * (pin_dbm[k] - pin_dbm[k - 1]))


def tone_power_dbm(voltage, time, frequency, resistance):
    """Power of one tone across a resistance, from a window of whole periods of a waveform."""
    amplitude = np.abs(tone(voltage, time, frequency))
    return 10 * np.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def tone(voltage, time, frequency):
    """Complex amplitude of one tone by a DFT over the given samples (uniform or not)."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.size < 8 or np.any(np.diff(time) <= 0):
        raise MeasurementError("a tone needs at least eight time points in order")
    grid = np.linspace(time[0], time[-1], max(4096, 8 * time.size), endpoint=False)
    samples = np.interp(grid, time, voltage)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))
