# ---------------------------------------------------------------------------
# test_touchstone.py  Touchstone round trip and bad files
# ---------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from aligner import MeasurementError, touchstone

CASES = pathlib.Path(__file__).parent / "cases"


def test_round_trip(tmp_path):
    frequency = np.linspace(1e9, 3e9, 5)
    s = np.zeros((5, 4, 4), complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.5 * np.exp(-1j * frequency * 1e-9)
    s[:, 0, 0] = 0.1 - 0.05j
    path = touchstone.write(str(tmp_path / "chain.s4p"), frequency, s)
    network = touchstone.read(path, ports=4)
    assert np.allclose(network.s, s, atol=1e-9)
    assert np.allclose(network.f, frequency)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        touchstone.read(str(tmp_path / "absent.s2p"))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.s2p"
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        touchstone.read(str(path))


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="cannot be read|no finite"):
        touchstone.read(str(CASES / "garbled.s2p"))


def test_wrong_port_count_fails():
    with pytest.raises(MeasurementError, match="ports"):
        touchstone.read(str(CASES / "thru.s2p"), ports=4)
