# ---------------------------------------------------------------------------
# test_ladder.py  ABCD cascade and impedance window of the line
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from aligner import ladder
from aligner.errors import MeasurementError


def test_series_inductor_delay_and_sign():
    # S21 = 2 R / (2 R + j w L) between R terminations: delay (L / 2R) / (1 + (w L / 2R)^2)
    inductance, r = 4e-9, 50.0
    frequency = np.arange(1e9, 3.01e9, 50e6)
    s = ladder.to_s(ladder.series(1j * 2 * np.pi * frequency * inductance), r)
    w = 2 * np.pi * 2e9
    expected = (inductance / (2 * r)) / (1 + (w * inductance / (2 * r)) ** 2)
    assert ladder.group_delay(frequency, s[:, 1, 0]) == pytest.approx(expected, rel=2e-3)
    assert ladder.group_delay(frequency, np.conj(s[:, 1, 0])) == pytest.approx(-expected, rel=2e-3)


def test_matched_lc_ladder_delay():
    # pi sections with half shunts at the ends, well below cutoff: sections x sqrt(LC)
    inductance, capacitance, sections = 5e-9, 2e-12, 4
    z0 = math.sqrt(inductance / capacitance)
    frequency = np.array([50e6, 100e6, 150e6])
    w = 2 * np.pi * frequency
    half = ladder.shunt(1j * w * capacitance / 2)
    section = ladder.cascade(half, ladder.series(1j * w * inductance), half)
    total = ladder.cascade(*[section] * sections)
    s21 = ladder.to_s(total, z0)[:, 1, 0]
    found = ladder.group_delay(frequency, s21, f0=100e6, half_span=50e6)
    assert found == pytest.approx(sections * math.sqrt(inductance * capacitance), rel=2e-3)


def test_s_and_abcd_round_trip():
    frequency = np.array([1e9, 2e9])
    w = 2 * np.pi * frequency
    m = ladder.cascade(ladder.shunt(1j * w * 0.4e-12), ladder.series(3 + 1j * w * 2e-9),
                       ladder.shunt(1j * w * 0.7e-12 + 1e-3))
    assert np.allclose(ladder.from_s(ladder.to_s(m)), m)


def test_node_in_and_out_of_window():
    inductance = 2.0e-9
    # interior: L/3600 to L/1600, about 0.556 to 1.25 pF
    assert ladder.in_window(inductance, "l2", 0.8e-12)
    assert not ladder.in_window(inductance, "l2", 0.5e-12)
    assert not ladder.in_window(inductance, "l2", 1.3e-12)
    # end node: half of it, so 0.8 pF is a 35 ohm half node
    assert ladder.in_window(inductance, "l0", 0.4e-12)
    assert not ladder.in_window(inductance, "l0", 0.8e-12)
    assert ladder.impedance(inductance, "l0", 0.8e-12) == pytest.approx(35.36, abs=0.01)
    assert ladder.impedance(inductance, "l1", 0.8e-12) == pytest.approx(50.0, abs=0.01)


def test_unit_on_two_nodes_must_be_adjacent():
    ladder.Line(1.6e-9, 0.6, {}, [{"l1": 4, "l2": 4}])
    with pytest.raises(MeasurementError):
        ladder.Line(1.6e-9, 0.6, {}, [{"l1": 4, "l3": 4}])


def test_missing_attenuator_state_fails():
    frequency = np.array([1.95e9, 2e9, 2.05e9])
    y = np.zeros(3, complex)
    parts = ladder.Parts(frequency, {"dl_var": y, "dl_var4": y}, {"dl_var": np.array([y, y]), "dl_var4": np.array([y, y])},
                         [0.5, 0.6], (1.5e-3, 4e-11), 1.0, y, {0: ladder.series(np.zeros(3))}, 15e-15)
    line = ladder.Line(1.6e-9, 0.6, {}, [])
    with pytest.raises(MeasurementError):
        ladder.chain_s(parts, line, 0, 5, 0.55)
    with pytest.raises(MeasurementError):
        parts.off("dl_var4", 0.9)


def test_no_attenuator_at_all_fails():
    frequency = np.array([2e9])
    y = np.zeros(1, complex)
    with pytest.raises(MeasurementError):
        ladder.Parts(frequency, {"dl_var": y}, {"dl_var": np.array([y, y])}, [0.5, 0.6], (1.5e-3, 4e-11), 1.0,
                     y, {}, 15e-15)


def flat_parts(frequency, on=20e-15, off=8e-15):
    w = 2 * np.pi * frequency
    slice_on = {"dl_var": 1j * w * on, "dl_var4": 4j * w * on}
    slice_off = {"dl_var": np.array([1j * w * off] * 2), "dl_var4": np.array([4j * w * off] * 2)}
    through = {0: ladder.series(np.zeros(len(frequency)))}
    return ladder.Parts(frequency, slice_on, slice_off, [0.5, 0.9], (1.5e-3, 4e-11), 1.0,
                        np.zeros(len(frequency), complex), through, 15e-15)


def test_codes_at_once_match_code_by_code():
    frequency = np.array([1.95e9, 2e9, 2.05e9])
    parts = flat_parts(frequency)
    units = [{"l1": 3 + k % 3, "l2": 1} if k % 2 else {"l3": 2, "out": 5 - k % 4} for k in range(16)]
    line = ladder.Line(1.6e-9, 0.6, {"l1": 15e-6, "out": 9e-6}, units)
    stacked = line.abcd_codes(parts, 0.7)
    assert stacked.shape == (17, 3, 2, 2)
    for code in (0, 1, 7, 16):
        assert np.allclose(stacked[code], line.abcd(parts, code, 0.7))
    # every unit on adds exactly its on-off difference to each node
    extra = sum(unit.get("out", 0) for unit in units) * 12e-15
    assert line.capacitance(parts, "out", 16, 0.7) - line.capacitance(parts, "out", 0, 0.7) == \
        pytest.approx(extra, rel=1e-9)


def test_first_node_sees_block_and_attenuator_in_series():
    # a through attenuator leaves Z0 behind the DC block, so L0 gains Im(1 / (Z_block + Z0 || wire))
    frequency = np.array([1.95e9, 2e9, 2.05e9])
    parts = flat_parts(frequency)
    line = ladder.Line(1.6e-9, 0.6, {}, [])
    w = 2 * np.pi * 2e9
    behind = 1 / ladder.Z0 + 1j * w * parts.wire
    block = 0.055 + 1 / (1j * w * parts.mim_c(line.block_side))
    own = line.cside / 2 + line.bottom_plate
    expected = own + (1 / (block + 1 / behind)).imag / w
    assert line.capacitance(parts, "l0", 0, 0.7) == pytest.approx(expected, rel=1e-9)
    # 30 pF in series with 50 ohm looks like 1 / (w^2 C R^2), about 84 fF, beside the 15 fF wire
    assert expected - own == pytest.approx(84e-15 + 15e-15, abs=3e-15)
    # the output port is a plain resistance and adds nothing
    assert line.capacitance(parts, "out", 0, 0.7) == pytest.approx(line.cside / 2 + line.wire, rel=1e-9)
    with pytest.raises(MeasurementError):
        line.capacitance(parts, "l0", 0, 0.7, atten=3)


def test_input_coil_pair_half_circuit():
    # L(1+k) 1.2 nH and 1.508 ohm: Q 10 at 2 GHz; 18.46 fF winding, half at each end
    frequency = np.array([2e9])
    w = 2 * np.pi * 2e9
    m = ladder.coil_pair(frequency, 0.75e-9, 0.6, 1.508, 18.46e-15)[0]
    z = 1.508 + 1j * w * 1.2e-9
    assert m[0, 1] == pytest.approx(z, rel=1e-9)
    assert abs(m[0, 1].imag / m[0, 1].real) == pytest.approx(10.0, rel=1e-3)
    assert m[0, 0] == pytest.approx(1 + z * 1j * w * 9.23e-15, rel=1e-9)
    assert m[1, 1] == pytest.approx(m[0, 0], rel=1e-12)


def test_input_coil_sits_between_source_and_attenuator():
    frequency = np.array([1.95e9, 2e9, 2.05e9])
    parts = flat_parts(frequency)
    w = 2 * np.pi * frequency
    parts.attenuator = {0: ladder.shunt(1j * w * 0.5e-12)}
    coil = ladder.series(1j * w * 1.2e-9)
    parts.set_front(coil)
    assert np.allclose(parts.entry(0), coil @ parts.attenuator[0])
    assert not np.allclose(parts.entry(0), parts.attenuator[0] @ coil)
    # looking back from the attenuator's output: its 0.5 pF beside Z0 in series with the coil
    expected = 1j * w * 0.5e-12 + 1 / (ladder.Z0 + 1j * w * 1.2e-9)
    assert np.allclose(ladder.attenuator_output(parts, 0), expected)
    with pytest.raises(MeasurementError):
        parts.entry(4)


def test_input_coil_absorbs_a_capacitive_load():
    # 0.5 pF a side between 50 ohm ports at 2 GHz: |S11| = wCZ0 / |2 + j wCZ0|, -16.18 dB; with
    # 1.2 nH ahead of it the section is sqrt(L/C) = 49 ohm, and the reflection falls to -26.42 dB
    frequency = np.array([2e9])
    w = 2 * np.pi * frequency
    load = ladder.shunt(1j * w * 0.5e-12)
    bare = ladder.db(ladder.to_s(load)[0, 0, 0])
    coiled = ladder.db(ladder.to_s(ladder.coil_pair(frequency, 0.75e-9, 0.6, 0.0, 0.0) @ load)[0, 0, 0])
    assert bare == pytest.approx(-16.18, abs=0.02)
    assert coiled == pytest.approx(-26.42, abs=0.02)
