# ---------------------------------------------------------------------------
# touchstone.py  Touchstone writing and reading
# ---------------------------------------------------------------------------

import os

import numpy as np
import skrf

from .errors import MeasurementError


def write(path, frequency_hz, s, z0=50.0, comment=""):
    """Write an N-port as Touchstone (real/imaginary), s shaped (frequencies, N, N)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1] != s.shape[2] or s.shape[0] != len(frequency_hz):
        raise MeasurementError(f"S-parameters of shape {s.shape} do not fit {len(frequency_hz)} frequencies")
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency_hz), unit="hz"), s=s, z0=z0)
    stem = os.path.splitext(path)[0]
    network.write_touchstone(stem, form="ri", skrf_comment=False, write_z0=False,
                             **({"comments": comment} if comment else {}))
    return stem + f".s{s.shape[1]}p"


def read(path, ports=None):
    """Read a Touchstone file; a missing, empty or garbled file raises MeasurementError."""
    if not os.path.isfile(path):
        raise MeasurementError(f"Touchstone file not found: {path}")
    if os.path.getsize(path) == 0:
        raise MeasurementError(f"Touchstone file is empty: {path}")
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise MeasurementError(f"Touchstone file {path} cannot be read: {error}") from error
    s = network.s
    if s.size == 0 or not np.all(np.isfinite(s)):
        raise MeasurementError(f"Touchstone file {path} holds no finite S-parameters")
    if ports is not None and network.nports != ports:
        raise MeasurementError(f"Touchstone file {path} has {network.nports} ports, not {ports}")
    if np.any(np.diff(network.f) <= 0):
        raise MeasurementError(f"Touchstone file {path} has frequencies out of order")
    return network
