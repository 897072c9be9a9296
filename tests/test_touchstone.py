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
    path = touchstone.write(str(tmp_path / "chain.s4p"), frequency, s, ["INP", "OUTP", "INN", "OUTN"])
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


def test_port_order_is_written_and_read_back(tmp_path):
    frequency = np.linspace(1e9, 3e9, 3)
    s = np.zeros((3, 4, 4), complex)
    path = touchstone.write(str(tmp_path / "chain.s4p"), frequency, s, ["INP", "OUTP", "INN", "OUTN"])
    assert touchstone.port_order(path) == ["INP", "OUTP", "INN", "OUTN"]
    assert "! port order: 1 INP, 2 OUTP, 3 INN, 4 OUTN" in pathlib.Path(path).read_text().splitlines()
    assert np.allclose(touchstone.read(path, ports=4).s, s)


def test_port_names_must_fit_the_ports(tmp_path):
    s = np.zeros((1, 4, 4), complex)
    with pytest.raises(MeasurementError, match="port names"):
        touchstone.write(str(tmp_path / "chain.s4p"), [2e9], s, ["INP", "OUTP", "INN"])
    with pytest.raises(MeasurementError, match="port names"):
        touchstone.write(str(tmp_path / "chain.s4p"), [2e9], s, ["INP", "OUTP", "INP", "OUTN"])


def test_missing_or_garbled_port_order_fails(tmp_path):
    with pytest.raises(MeasurementError, match="0 port-order lines"):
        touchstone.port_order(str(CASES / "thru.s2p"))
    path = tmp_path / "swapped.s2p"
    path.write_text("! port order: 2 OUT, 1 IN\n# HZ S RI R 50\n1e9 0 0 1 0 1 0 0 0\n")
    with pytest.raises(MeasurementError, match="not port 1"):
        touchstone.port_order(str(path))
    with pytest.raises(MeasurementError, match="not found"):
        touchstone.port_order(str(tmp_path / "absent.s4p"))
