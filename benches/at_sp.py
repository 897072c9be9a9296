#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# at_sp.py  attenuator figures from the 32-state S-parameters
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from aligner import rf  # noqa: E402
from aligner.errors import MeasurementError  # noqa: E402

STATES = 32
STEP_DB = 0.5
LINE_REFLECTION = 0.224      # the delay line's own window, -13 dB
F_MID = 2e9

# The 1 and 0.5 dB shunt-only cells (bits 1 and 0) share the output node, so
# state 3 is the most shunt-only conductance that any node carries.
SHUNT_ONLY_STATE = 3


def load_state(folder, state):
    path = os.path.join(folder, f"at_sp_{state}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 33:
        raise ValueError(f"{path}: expected 33 columns, found {data.shape}")
    freq = data[:, 0]
    s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(len(freq), 4, 4)
    return rf.differential(rf.network(freq, s))


def figures(nets):
    freq = nets[0].f
    s21 = np.array([n.s[:, 1, 0] for n in nets])
    s11 = np.array([n.s[:, 0, 0] for n in nets])
    s22 = np.array([n.s[:, 1, 1] for n in nets])
    gain_db = 20 * np.log10(np.abs(s21))
    states = np.arange(len(nets))[:, None]
    error = gain_db - gain_db[0] + STEP_DB * states
    rms = np.sqrt(np.mean(error ** 2, axis=0))
    band = (freq >= 1e9 - 1) & (freq <= 3e9 + 1)
    mid = int(np.argmin(np.abs(freq - F_MID)))

    phase = np.degrees(np.angle(s21[:, mid] / s21[0, mid]))
    y = nets[0].y[mid, :2, :2]
    c_side = 2 * np.imag(y.sum()) / (2 * np.pi * freq[mid])

    bound = np.abs(s11) + np.abs(s21) ** 2 * LINE_REFLECTION / (1 - np.abs(s22) * LINE_REFLECTION)
    s11_state = np.abs(s11[:, band]).max(axis=1)
    s22_state = np.abs(s22[:, band]).max(axis=1)
    return {
        "il_ref_db": -gain_db[0, mid],
        "rms_step_error_db": rms[band].max(),
        "rms_step_error_2g_db": rms[mid],
        "step_error_max_db": np.abs(error[:, band]).max(),
        "phase_var_deg": phase.max() - phase.min(),
        "s11_max_db": 20 * np.log10(s11_state.max()),
        "s11_worst_state": int(np.argmax(s11_state)),
        "s11_ref_db": 20 * np.log10(s11_state[0]),
        "s22_max_db": 20 * np.log10(s22_state.max()),
        "s22_worst_state": int(np.argmax(s22_state)),
        "s22_ref_db": 20 * np.log10(s22_state[0]),
        "s11_cascade_bound_db": 20 * np.log10(bound[:, band].max()),
        "c_side_ff": c_side * 1e15,
        "range_db": gain_db[0, mid] - gain_db[-1, mid],
        "shunt_only_db": gain_db[0, mid] - gain_db[SHUNT_ONLY_STATE, mid],
    }, error, s11


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        nets = [load_state(folder, n) for n in range(STATES)]
    except (OSError, ValueError, MeasurementError) as exc:
        print(f"at_sp: {exc}", file=sys.stderr)
        return 1
    values, error, s11 = figures(nets)
    if "-v" in sys.argv:
        mid = int(np.argmin(np.abs(nets[0].f - F_MID)))
        for n in range(STATES):
            print(f"state {n:2d}  error(1,2,3 GHz) {error[n, 0]:+.3f} {error[n, mid]:+.3f} "
                  f"{error[n, -1]:+.3f} dB  S11 max {20*np.log10(np.abs(s11[n]).max()):6.1f} dB")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
