# ---------------------------------------------------------------------------
# touchstone.py  Touchstone writing and reading
# ---------------------------------------------------------------------------

import os
import re

import numpy as np
import skrf

from .errors import MeasurementError

PORT_LINE = re.compile(r"^!\s*port order:\s*(.*)$", re.IGNORECASE)


def write(path, frequency_hz, s, ports, z0=50.0, comment=""):
    """Write an N-port as Touchstone (real/imaginary), s shaped (frequencies, N, N).

    ports names the N ports in order; the names go into a comment line that port_order reads back.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1] != s.shape[2] or s.shape[0] != len(frequency_hz):
        raise MeasurementError(f"S-parameters of shape {s.shape} do not fit {len(frequency_hz)} frequencies")
    ports = list(ports)
    if len(ports) != s.shape[1] or len(set(ports)) != len(ports) or not all(re.fullmatch(r"\w+", p) for p in ports):
        raise MeasurementError(f"port names {ports} do not name the {s.shape[1]} ports once each")
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency_hz), unit="hz"), s=s, z0=z0)
    lines = [" port order: " + ", ".join(f"{k} {name}" for k, name in enumerate(ports, start=1))]
    if comment:
        lines += [f" {line}" for line in comment.splitlines()]
    network.comments = "\n".join(lines)
    stem = os.path.splitext(path)[0]
    network.write_touchstone(stem, form="ri", skrf_comment=False, write_z0=False)
    return stem + f".s{s.shape[1]}p"


def port_order(path):
    """Port names in order from a file's port-order comment; a file without one raises MeasurementError."""
    if not os.path.isfile(path):
        raise MeasurementError(f"Touchstone file not found: {path}")
    with open(path) as stream:
        found = [match.group(1) for match in map(PORT_LINE.match, stream) if match]
    if len(found) != 1:
        raise MeasurementError(f"Touchstone file {path} has {len(found)} port-order lines, not one")
    names = []
    for number, entry in enumerate(found[0].split(","), start=1):
        parts = entry.split()
        if len(parts) != 2 or parts[0] != str(number):
            raise MeasurementError(f"Touchstone file {path}: port-order entry {entry.strip()!r} is not port {number}")
        names.append(parts[1])
    return names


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
