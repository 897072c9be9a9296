#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_sweeps.py  all 544 states of the model chain
# ---------------------------------------------------------------------------

import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from aligner import chain, model, rf, trim  # noqa: E402
from aligner.errors import MeasurementError  # noqa: E402

REFERENCE_ATTEN = 0
ATTEN_STATES = tuple(range(32))
STEP_DB = 0.5
F0 = 2e9
BAND = (1e9, 3e9)
SWEEP_CODES = (0, 16)
# The model bench holds the model to transistors at the reference state alone,
# so the highest attenuation state and the attenuation at the longest code
# are checked here as well.
CHECK_ATTENS = (REFERENCE_ATTEN, 31)
CHECK_CODE = 16

STATE_COLUMNS = ["delay_code", "atten_state", "gd_2ghz_ps", "il_2ghz_db", "s21_phase_2ghz_deg", "s11_max_db",
                 "atten_rel_2ghz_db"]
SWEEP_COLUMNS = ["delay_code", "freq_ghz", "s11_db", "s11_deg", "s21_db", "s21_deg"]


def at(network, f):
    index = int(np.argmin(np.abs(network.f - f)))
    if abs(network.f[index] - f) > 1e-6 * f:
        raise MeasurementError(f"no point at {f / 1e9:g} GHz in the sweep")
    return index


def band(network):
    return (network.f >= BAND[0] * (1 - 1e-9)) & (network.f <= BAND[1] * (1 + 1e-9))


# ===========================================================================
# figures over the states
# ===========================================================================

def attenuation(nets):
    """RMS step error over the 32 states, worst over the band and at 2 GHz, and the S21 phase variation."""
    s21 = np.array([net.s[:, 1, 0] for net in nets])
    gain_db = 20 * np.log10(np.abs(s21))
    error = gain_db - gain_db[0] + STEP_DB * np.array(ATTEN_STATES)[:, None]
    rms = np.sqrt(np.mean(error ** 2, axis=0))
    inside = band(nets[0])
    worst = int(np.flatnonzero(inside)[np.argmax(rms[inside])])
    mid = at(nets[0], F0)
    phase = np.degrees(np.angle(s21[:, mid] / s21[0, mid]))
    return {"rms_db": float(rms[worst]), "rms_f_ghz": nets[0].f[worst] / 1e9, "rms_2ghz_db": float(rms[mid]),
            "phase_var_deg": float(phase.max() - phase.min())}


def figures(chosen, ranges, delays, networks):
    """Figures of every state; delays and networks are keyed by (delay code, attenuation state)."""
    codes = trim.DELAY_CODES
    reference = [delays[(code, REFERENCE_ATTEN)] for code in codes]
    steps_ref, misses = trim.check(reference, chosen)

    # ---- delay at every attenuation state ---------------------------------
    ranges_by_atten, steps_all = [], []
    for atten in ATTEN_STATES:
        column = [delays[(code, atten)] for code in codes]
        steps, atten_misses = trim.check(column, chosen)
        ranges_by_atten.append(column[-1] - column[0])
        steps_all += steps
        if atten != REFERENCE_ATTEN:
            misses += [f"attenuation {atten}: {miss}" for miss in atten_misses]
    delay_spread = max(max(delays[(code, a)] for a in ATTEN_STATES) - min(delays[(code, a)] for a in ATTEN_STATES)
                       for code in codes)

    # ---- match ----------------------------------------------------------------
    s11 = {key: rf.worst_s11_db([network]) for key, network in networks.items()}
    spec_states = [(code, REFERENCE_ATTEN) for code in codes] + \
                  [(code, atten) for code in SWEEP_CODES for atten in ATTEN_STATES]

    # ---- attenuation at each delay code ---------------------------------------
    by_code = {code: attenuation([networks[(code, atten)] for atten in ATTEN_STATES]) for code in codes}

    values = {
        "trim_code": chosen,
        "untrimmed_range_ps": ranges[trim.RESET_TRIM],
        "delay_range_ps": reference[-1] - reference[0],
        "delay_range_min_ps": min(ranges_by_atten),
        "delay_step_max_ref_ps": max(steps_ref),
        "delay_step_max_ps": max(steps_all),
        "delay_step_min_ps": min(steps_all),
        "delay_steps_not_rising": sum(step <= 0 for step in steps_all),
        "delay_atten_spread_ps": delay_spread,
        "s11_max_db": max(s11.values()),
        "s11_spec_states_db": max(s11[key] for key in spec_states),
        "rms_step_error_db": max(entry["rms_db"] for entry in by_code.values()),
        "rms_step_error_2g_db": max(entry["rms_2ghz_db"] for entry in by_code.values()),
        "phase_var_deg": max(entry["phase_var_deg"] for entry in by_code.values()),
        "il_db": rf.insertion_loss_db(networks[(16, REFERENCE_ATTEN)]),
        "misses": len(misses),
    }
    worst_s11 = max(s11, key=s11.get)
    return values, misses, worst_s11, by_code


# ===========================================================================
# records in the run folder
# ===========================================================================

def write_states(path, delays, networks):
    """One row a state; the attenuation is against state 0 at the same delay code."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(STATE_COLUMNS)
        for code in trim.DELAY_CODES:
            reference = networks[(code, REFERENCE_ATTEN)]
            mid = at(reference, F0)
            for atten in ATTEN_STATES:
                network = networks[(code, atten)]
                s21 = network.s[mid, 1, 0]
                writer.writerow([code, atten, f"{delays[(code, atten)]:.3f}",
                                 f"{rf.insertion_loss_db(network):.3f}",
                                 f"{np.degrees(np.angle(s21)):.2f}",
                                 f"{rf.worst_s11_db([network]):.2f}",
                                 f"{rf.insertion_loss_db(network) - rf.insertion_loss_db(reference):.3f}"])


def write_sweeps(path, networks):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(SWEEP_COLUMNS)
        for code in SWEEP_CODES:
            network = networks[(code, REFERENCE_ATTEN)]
            for k, f in enumerate(network.f):
                s11, s21 = network.s[k, 0, 0], network.s[k, 1, 0]
                writer.writerow([code, f"{f / 1e9:.3f}", f"{20 * np.log10(abs(s11)):.3f}",
                                 f"{np.degrees(np.angle(s11)):.3f}", f"{20 * np.log10(abs(s21)):.4f}",
                                 f"{np.degrees(np.angle(s21)):.3f}"])


# ===========================================================================
# bench
# ===========================================================================

def main():
    corner = chain.Corner()
    model.require_built()
    core = chain.Core(corner, chain.core_deck(corner), "model_sweeps.log")

    # ---- trim search on transistors -----------------------------------------
    # As in the model bench: searched at 27 C and 3.3 V, then held at the
    # corner's temperature and supply.
    chosen, ranges, trim_misses = core.production_trim(REFERENCE_ATTEN)

    # ---- transistors at the corner --------------------------------------------
    core.at_corner()
    transistors = {(code, atten): core.delay_ps(code, atten, chosen)[0]
                   for atten in CHECK_ATTENS for code in trim.DELAY_CODES}
    transistor_attens = []
    for atten in ATTEN_STATES:
        core.set_codes(CHECK_CODE, atten, chosen)
        transistor_attens.append(core.sweep())

    # ---- model of the corner --------------------------------------------------
    levels = model.held_levels(core, chosen, REFERENCE_ATTEN)
    print(f"held levels at trim {chosen}, {corner.temp:g} C, {corner.vdd:g} V: V_CMD {levels['vcmd']:.4f} V, "
          f"V_TRIM {levels['vtrim']:.4f} V, V_CMA {levels['vcma']:.4f} V")
    cells = model.extract(core, levels)
    for text in cells.summary():
        print(text)
    model_chain = model.ModelChain(corner, core.session, cells)

    # ---- every state ------------------------------------------------------------
    delays, networks = {}, {}
    for code in trim.DELAY_CODES:
        for atten in ATTEN_STATES:
            delay, network = model_chain.delay_ps(code, atten, name=f"d{code:02d}_a{atten:02d}.s4p")
            delays[(code, atten)] = delay
            networks[(code, atten)] = network
    core.session.close()

    write_states(corner.folder / "model_states.csv", delays, networks)
    write_sweeps(corner.folder / "model_sweeps.csv", networks)

    # ---- model against transistors ---------------------------------------------
    print(f"at 2 GHz, trim {chosen}: group delay (ps), transistors and model")
    print("  code" + "".join(f"  atten {atten:2d}: transistors   model   error" for atten in CHECK_ATTENS))
    for code in trim.DELAY_CODES:
        print(f"  {code:4d}" + "".join(f"  {transistors[(code, atten)]:21.3f} {delays[(code, atten)]:7.3f}"
                                      f" {delays[(code, atten)] - transistors[(code, atten)]:7.3f}"
                                      for atten in CHECK_ATTENS))
    errors = {atten: max(abs(delays[(code, atten)] - transistors[(code, atten)]) for code in trim.DELAY_CODES)
              for atten in CHECK_ATTENS}
    transistor_steps = {atten: trim.check([transistors[(code, atten)] for code in trim.DELAY_CODES], chosen)[0]
                        for atten in CHECK_ATTENS}
    transistor_atten = attenuation(transistor_attens)

    # ---- figures ------------------------------------------------------------------
    values, misses, worst_s11, by_code = figures(chosen, ranges, delays, networks)
    print(f"model at {corner.name}, trim {chosen}: group delay at 2 GHz (ps), attenuation state across")
    for code in trim.DELAY_CODES:
        print(f"  code {code:2d}: " + " ".join(f"{delays[(code, atten)]:.1f}" for atten in ATTEN_STATES))
    print("attenuation over the 32 states at each delay code: RMS step error (dB), worst over 1 to 3 GHz and at "
          "2 GHz, and S21 phase variation at 2 GHz (deg)")
    rows = [(f"code {code:2d}", entry) for code, entry in by_code.items()]
    rows.append((f"code {CHECK_CODE:2d} on transistors", transistor_atten))
    for label, entry in rows:
        print(f"  {label}: {entry['rms_db']:.3f} at {entry['rms_f_ghz']:.2f} GHz, {entry['rms_2ghz_db']:.3f}"
              f" at 2 GHz, phase {entry['phase_var_deg']:.2f}")
    print(f"worst S11 in state (delay code, attenuation) {worst_s11}")
    print("misses: " + ("none" if not misses + trim_misses else str(len(misses + trim_misses))))
    for miss in trim_misses + misses:
        print(f"  miss: {miss}")
    values["misses"] += len(trim_misses)
    for atten in CHECK_ATTENS:
        values[f"gd_error_max_a{atten}_ps"] = errors[atten]
        values[f"transistor_step_max_a{atten}_ps"] = max(transistor_steps[atten])
    values[f"rms_step_error_c{CHECK_CODE}_db"] = by_code[CHECK_CODE]["rms_db"]
    values[f"transistor_rms_step_error_c{CHECK_CODE}_db"] = transistor_atten["rms_db"]
    values[f"phase_var_c{CHECK_CODE}_deg"] = by_code[CHECK_CODE]["phase_var_deg"]
    values[f"transistor_phase_var_c{CHECK_CODE}_deg"] = transistor_atten["phase_var_deg"]
    chain.print_figures(values)


if __name__ == "__main__":
    chain.run_bench("model_sweeps", main)
