# ---------------------------------------------------------------------------
# test_chain_states.py  delay codes, match and attenuation over states
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from aligner import MeasurementError, atten, chain, rf
from aligner.worst import code_steps


def even_line(code0, step):
    return [code0 + step * code for code in range(17)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_state_and_code_in_both_orders(order):
    delays = {0: even_line(180.0, 4.25), 7: even_line(178.0, 4.0), 31: even_line(175.0, 4.5)}
    delays[31][6] += 4.2      # step 8.7 into code 6, 0.3 out of it
    delays[7][12] -= 4.5      # step -0.5 into code 12, 8.5 out of it
    table, summary = code_steps(dict(list(delays.items())[::order]))
    assert summary["range"] == (7, pytest.approx(64.0))
    assert summary["step_max"] == (31, 6, pytest.approx(8.7))
    assert summary["step_min"] == (7, 12, pytest.approx(-0.5))
    assert summary["not_rising"] == [(7, 12)]
    assert table[31]["step_min_code"] == 7 and table[31]["step_min"] == pytest.approx(0.3)
    assert table[0]["range"] == pytest.approx(68.0) and table[0]["not_rising"] == []


def test_flat_step_counts_as_not_rising():
    delays = even_line(180.0, 4.0)
    delays[3] = delays[2]
    _, summary = code_steps({0: delays})
    assert summary["not_rising"] == [(0, 3)]


def test_missing_code_or_bad_delay_fails():
    with pytest.raises(MeasurementError, match="16 delays"):
        code_steps({0: even_line(180.0, 4.0)[:16]})
    delays = even_line(180.0, 4.0)
    delays[9] = math.nan
    with pytest.raises(MeasurementError, match="code 9"):
        code_steps({0: delays})
    with pytest.raises(MeasurementError):
        code_steps({})


def two_port(frequency, s11, s21, s22):
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s21, s22
    return rf.network(frequency, s)


def test_reflection_reads_its_own_port():
    frequency = np.linspace(1e9, 3e9, 41)
    network = two_port(frequency, 0.1, 0.5, np.where(frequency > 2.5e9, 0.316, 0.2))
    assert rf.reflection_max_db(network, 0) == pytest.approx(-20.0, abs=1e-6)
    assert rf.reflection_max_db(network, 1) == pytest.approx(-10.0, abs=0.01)
    assert rf.reflection_max_db(network, 1, f_high=2.4e9) == pytest.approx(-13.98, abs=0.01)


FREQUENCY = np.linspace(1e9, 3e9, 41)


def states(error_db, phase_deg):
    """32 two-ports with 0.5 dB steps, state n off by error_db(f) and turned by phase_deg[n]."""
    networks = []
    for n in range(32):
        level = -2.0 - 0.5 * n - (error_db if n else 0)
        s21 = 10 ** (level / 20) * np.exp(1j * np.radians(phase_deg[n])) * np.exp(-2j * np.pi * FREQUENCY * 200e-12)
        networks.append(two_port(FREQUENCY, 0.1, s21, 0.1))
    return networks


@pytest.mark.parametrize("rising", [True, False])
def test_chain_step_error_and_its_worst_frequency(rising):
    # 0.1 dB off at 2 GHz in every state but the reference gives 0.1 sqrt(31/32); the error rises
    # to 0.3 dB at one end of the band, which must be picked as the worst frequency.
    ramp = np.abs(FREQUENCY - 2e9) / 1e9 * 0.2 + 0.1
    error = np.where(FREQUENCY >= 2e9, ramp, 0.1) if rising else np.where(FREQUENCY <= 2e9, ramp, 0.1)
    phase = np.zeros(32)
    phase[5], phase[30] = 3.0, -1.5
    figures = atten.state_figures(states(error, phase))
    assert figures["rms_f0_db"] == pytest.approx(0.1 * math.sqrt(31 / 32), rel=1e-6)
    assert figures["rms_worst_db"] == pytest.approx(0.3 * math.sqrt(31 / 32), rel=1e-6)
    assert figures["worst_frequency_hz"] == (3e9 if rising else 1e9)
    assert figures["phase_var_deg"] == pytest.approx(4.5, abs=1e-9)


def test_chain_states_rising_in_level_are_far_off():
    networks = states(np.zeros(41), np.zeros(32))[::-1]
    assert atten.state_figures(networks)["rms_f0_db"] > 5


def test_chain_states_bad_input_fails():
    networks = states(np.zeros(41), np.zeros(32))
    with pytest.raises(MeasurementError, match="no point"):
        atten.state_figures(networks, f0=2.01e9)
    with pytest.raises(MeasurementError, match="frequencies"):
        atten.state_figures(networks[:31] + [two_port(FREQUENCY[:40], 0.1, 0.5, 0.1)])
    garbled = networks[:12] + [two_port(FREQUENCY, 0.1, np.where(FREQUENCY == 2e9, np.nan, 0.5), 0.1)] + networks[13:]
    with pytest.raises(MeasurementError, match="non-finite"):
        atten.state_figures(garbled)
    with pytest.raises(MeasurementError, match="two states"):
        atten.state_figures(networks[:1])


class ScriptedSession:
    """Answers each command with the next of a list of outputs."""

    def __init__(self, outputs):
        self.outputs = list(outputs)
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return self.outputs.pop(0)


CONVERGED = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
FALLBACK = ["Warning: source stepping failed", "Note: Transient op started",
            "Note: Transient op finished successfully"]


def test_operating_point_from_a_transient_op_is_run_again():
    session = ScriptedSession([FALLBACK, CONVERGED])
    chain.settled(session, "sp lin 3 1.95e9 2.05e9", "state (3, 17, 2)")
    assert session.commands == ["sp lin 3 1.95e9 2.05e9"] * 2
    session = ScriptedSession([CONVERGED, FALLBACK])
    chain.settled(session, "op", "state (0, 0, 0)")
    assert session.commands == ["op"]


def test_two_transient_operating_points_fail():
    with pytest.raises(MeasurementError, match="transient op twice"):
        chain.settled(ScriptedSession([FALLBACK, FALLBACK]), "op", "state (3, 17, 2)")
