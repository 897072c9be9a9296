# ---------------------------------------------------------------------------
# test_at_sp.py  attenuator bench figures from known two-ports
# ---------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest
import skrf

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "at_sp.py"
spec = importlib.util.spec_from_file_location("at_sp", BENCH)
at_sp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(at_sp)

FREQUENCY = np.linspace(1e9, 3e9, 5)


def states(reflection_in, reflection_out):
    """32 matched-step two-ports with the given reflection per state at each port."""
    nets = []
    for n in range(32):
        s = np.zeros((len(FREQUENCY), 2, 2), complex)
        s[:, 1, 0] = s[:, 0, 1] = 10 ** (-0.5 * n / 20)
        s[:, 0, 0] = reflection_in[n]
        s[:, 1, 1] = reflection_out[n]
        nets.append(skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s, z0=50))
    return nets


def test_worst_state_in_both_orders():
    low = np.full(32, 0.01)
    first, second = low.copy(), low.copy()
    first[7], first[20] = 0.3, 0.2
    second[7], second[20] = 0.2, 0.3
    values, _, _ = at_sp.figures(states(first, second))
    assert values["s11_worst_state"] == 7
    assert values["s22_worst_state"] == 20
    assert values["s22_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-6)
    values, _, _ = at_sp.figures(states(second, first))
    assert values["s11_worst_state"] == 20
    assert values["s22_worst_state"] == 7


def test_shunt_only_loss_and_no_step_error():
    values, error, _ = at_sp.figures(states(np.full(32, 0.01), np.full(32, 0.01)))
    assert values["shunt_only_db"] == pytest.approx(1.5, abs=1e-9)
    assert values["rms_step_error_db"] == pytest.approx(0.0, abs=1e-9)


def test_missing_state_fails(tmp_path):
    with pytest.raises(OSError):
        at_sp.load_state(tmp_path, 0)
    (tmp_path / "at_sp_0").write_text("frequency s\n1e9 0.1\n")
    with pytest.raises(ValueError, match="33 columns"):
        at_sp.load_state(tmp_path, 0)
