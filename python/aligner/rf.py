# ---------------------------------------------------------------------------
# rf.py  mixed-mode S-parameters, group delay, match and loss
# ---------------------------------------------------------------------------

import numpy as np
import skrf

from .errors import MeasurementError


def differential(network):
    """Two-port of the differential mode from a four-port ordered INP, OUTP, INN, OUTN.

    skrf pairs neighbouring ports (0 with 1, 2 with 3), so the ports are put in the order INP, INN,
    OUTP, OUTN first.
    """
    if network.nports != 4:
        raise MeasurementError(f"a differential two-port needs four single-ended ports, not {network.nports}")
    mixed = network.copy()
    mixed.renumber([0, 1, 2, 3], [0, 2, 1, 3])
    mixed.se2gmm(p=2)
    return mixed.subnetwork([0, 1])


def _index(frequency_hz, f):
    index = int(np.argmin(np.abs(frequency_hz - f)))
    if abs(frequency_hz[index] - f) > 1e-6 * f:
        raise MeasurementError(f"no point at {f / 1e9:g} GHz in the sweep")
    return index


def group_delay(network, f0=2e9, half_span=50e6, port_out=1, port_in=0):
    """Group delay -d(phase)/d(omega) of S(out, in) at f0 by central difference over +-half_span, in s."""
    f = network.f
    low, high = _index(f, f0 - half_span), _index(f, f0 + half_span)
    s = network.s[:, port_out, port_in]
    turn = np.angle(s[high] / s[low])
    return -turn / (2 * np.pi * (f[high] - f[low]))


def s_db(network, port_out, port_in):
    return 20 * np.log10(np.abs(network.s[:, port_out, port_in]))


def reflection_max_db(network, port, f_low=1e9, f_high=3e9):
    """Largest |S(port, port)| in dB over a band of one sweep."""
    band = (network.f >= f_low * (1 - 1e-9)) & (network.f <= f_high * (1 + 1e-9))
    if not band.any():
        raise MeasurementError("no point of the sweep lies in the band")
    value = float(np.max(s_db(network, port, port)[band]))
    if not np.isfinite(value):
        raise MeasurementError(f"reflection at port {port + 1} is not finite")
    return value


def worst_s11_db(networks, f_low=1e9, f_high=3e9):
    """Worst input match in dB over a band and over a set of sweeps."""
    if not networks:
        raise MeasurementError("no sweep to judge S11 on")
    return max(reflection_max_db(network, 0, f_low, f_high) for network in networks)


def insertion_loss_db(network, f0=2e9):
    return -float(s_db(network, 1, 0)[_index(network.f, f0)])


def network(frequency_hz, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency_hz), unit="hz"), s=s, z0=50)
