# ---------------------------------------------------------------------------
# p1db.py  input 1 dB compression point from a power sweep
# ---------------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError

# Absolute maximum input of the chain, one 2 GHz tone: the highest power in
# 0.5 dB steps at which no device of the RF path leaves its rating at any
# corner. The search of signoff/records/soa.toml found 14, 13, 13.5 and
# 14.5 dBm at tt, ss_hot, ss_cold and ff_cold (extracted attenuator core).
ABSOLUTE_MAX_INPUT_DBM = 13.0
FREQUENCY = 2e9

PORTS = """
* 2 GHz source, 50 ohm a line, and 50 ohm loads, all AC-coupled
vsp sp 0 dc 0 sin(0 0.1 2e9)
vsn sn 0 dc 0 sin(0 -0.1 2e9)
rsp sp inp_port 50
rsn sn inn_port 50
csp inp_port inp 50p
csn inn_port inn 50p
cop outp outp_port 50p
con outn outn_port 50p
rlp outp_port 0 50
rln outn_port 0 50
"""


def source_amplitude(power_dbm):
    """Amplitude a line of the source with this available power into 100 ohm differential (a^2 / 200)."""
    return float(np.sqrt(200 * 1e-3 * 10 ** (power_dbm / 10)))


def set_source(session, power_dbm):
    amplitude = source_amplitude(power_dbm)
    session.command(f"alter @vsp[sin] = [ 0 {amplitude:.6g} {FREQUENCY:g} ]")
    session.command(f"alter @vsn[sin] = [ 0 {-amplitude:.6g} {FREQUENCY:g} ]")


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
