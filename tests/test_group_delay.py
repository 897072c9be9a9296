# ---------------------------------------------------------------------------
# test_group_delay.py  group delay against known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest
import skrf

from aligner import rf, twotone


def ladder_s21(frequency_hz, sections, inductance, capacitance, z0):
    """S21 of an ideal lossless LC ladder of T sections by ABCD cascade."""
    s21 = []
    for f in frequency_hz:
        w = 2 * np.pi * f
        series = np.array([[1, 1j * w * inductance / 2], [0, 1]])
        shunt = np.array([[1, 0], [1j * w * capacitance, 1]])
        section = series @ shunt @ series
        total = np.linalg.matrix_power(section, sections)
        a, b, c, d = total.ravel()
        s21.append(2 / (a + b / z0 + c * z0 + d))
    return np.array(s21)


def as_network(frequency_hz, s21):
    s = np.zeros((len(frequency_hz), 2, 2), complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    return rf.network(frequency_hz, s)


def test_ideal_ladder_well_below_cutoff():
    # Matched ladder: the delay tends to sections x sqrt(LC) far below the cutoff 1/(pi sqrt(LC)).
    inductance, capacitance, sections = 5e-9, 2e-12, 4
    z0 = np.sqrt(inductance / capacitance)
    frequency = np.arange(50e6, 250e6, 50e6)
    network = as_network(frequency, ladder_s21(frequency, sections, inductance, capacitance, z0))
    expected = sections * np.sqrt(inductance * capacitance)
    measured = rf.group_delay(network, f0=100e6, half_span=50e6)
    assert measured == pytest.approx(expected, rel=0.01)


def test_pure_delay_and_its_sign():
    frequency = np.arange(1e9, 3.01e9, 50e6)
    network = as_network(frequency, np.exp(-2j * np.pi * frequency * 130e-12))
    assert rf.group_delay(network) == pytest.approx(130e-12, rel=1e-6)
    advanced = as_network(frequency, np.exp(+2j * np.pi * frequency * 130e-12))
    assert rf.group_delay(advanced) == pytest.approx(-130e-12, rel=1e-6)


def test_missing_frequency_fails():
    frequency = np.arange(1e9, 3.01e9, 100e6)
    network = as_network(frequency, np.ones(len(frequency)))
    with pytest.raises(Exception, match="no point"):
        rf.group_delay(network, half_span=50e6)


def test_two_tones_in_a_transient():
    delay = 187e-12
    time = np.arange(0, 40e-9, 2e-12)
    source = lambda t: 0.1 * np.sin(2 * np.pi * 1.95e9 * t) + 0.1 * np.sin(2 * np.pi * 2.05e9 * t + 0.3)
    measured = twotone.group_delay(time, source(time), 0.5 * source(time - delay))
    assert measured == pytest.approx(delay, abs=0.2e-12)


def test_two_tones_in_one_beat_period_on_uneven_steps():
    # 10 ns holds 19.5 and 20.5 periods of the tones; the fit still parts them, with a
    # slow drift on the output and the uneven steps of a transient.
    delay = 143e-12
    steps = np.abs(np.sin(np.arange(5000))) * 4e-12 + 0.5e-12
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < 12e-9]
    source = lambda t: 0.1 * np.sin(2 * np.pi * 1.95e9 * t) + 0.1 * np.sin(2 * np.pi * 2.05e9 * t + 0.3)
    output = 0.3 * source(time - delay) + 0.02 * time / 12e-9
    measured = twotone.group_delay(time, source(time), output, start=1e-9, length=10e-9)
    assert measured == pytest.approx(delay, abs=0.05e-12)


def test_two_tones_window_too_short_fails():
    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(Exception, match="does not cover"):
        twotone.group_delay(time, np.sin(time), np.sin(time), start=0)
    with pytest.raises(Exception, match="cannot hold"):
        twotone.group_delay(time, np.sin(time), np.sin(time), start=0, length=5e-9)


def test_differential_pairs_inputs_and_outputs():
    # Two separate 130 ps lines, ports ordered INP, OUTP, INN, OUTN: the differential mode passes whole.
    # Pairing INP with OUTP instead would show no transmission at all.
    frequency = np.array([1e9, 1.95e9, 2e9, 2.05e9, 3e9])
    line = np.exp(-2j * np.pi * frequency * 130e-12)
    s = np.zeros((len(frequency), 4, 4), complex)
    s[:, 1, 0] = s[:, 0, 1] = line
    s[:, 3, 2] = s[:, 2, 3] = line
    pair = rf.differential(rf.network(frequency, s))
    assert np.abs(pair.s[:, 1, 0]) == pytest.approx(1.0, abs=1e-9)
    assert rf.group_delay(pair) == pytest.approx(130e-12, rel=1e-6)


def test_differential_sees_a_resistor_across_the_lines():
    # 100 ohm across INP and INN of a matched 100 ohm pair: 50 ohm seen, Sdd11 = -1/3.
    frequency = np.array([1.95e9, 2e9, 2.05e9])
    y = np.zeros((len(frequency), 4, 4), complex)
    g = 1 / 100
    y[:, 0, 0] += g
    y[:, 2, 2] += g
    y[:, 0, 2] -= g
    y[:, 2, 0] -= g
    # ideal thru INP to OUTP and INN to OUTN, added as a short through a tiny series resistance
    for a, b in ((0, 1), (2, 3)):
        y[:, a, a] += 1e6
        y[:, b, b] += 1e6
        y[:, a, b] -= 1e6
        y[:, b, a] -= 1e6
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), y=y, z0=50)
    pair = rf.differential(network)
    assert pair.s[1, 0, 0] == pytest.approx(-1 / 3, abs=1e-3)
