#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chain_sp.py  trim search, delay codes and match of the chain
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from aligner import atten, chain, rf, trim  # noqa: E402
from aligner.worst import code_steps, worst  # noqa: E402

REFERENCE_ATTEN = 0
ATTEN_STATES = tuple(range(32))
END_CODES = (0, 16)


def off_bias(core, chosen):
    """V_CMD - V_TRIM with every unit off, at the condition the session is in."""
    core.set_codes(0, REFERENCE_ATTEN, chosen)
    return core.node("xdut.vcmd") - core.node("xdut.vtrim")


def state_name(key):
    code, state = key
    return f"delay code {code}, attenuation state {state}"


def main():
    corner = chain.Corner()
    line = chain.core_line(corner)
    core = chain.Core(corner, chain.core_deck(corner, extra=chain.line_probes(line)), "chain_sp.log")
    # Every operating point goes straight to gmin stepping. ngspice starts each
    # analysis afresh, and the direct Newton solve spent its 100 iterations
    # and failed in nearly every state before the stepping took over.
    core.session.command("option noopiter")

    # ---- trim search at the production condition --------------------------
    # The code is searched once for the process, at 27 C and 3.3 V, and then
    # held at the corner's temperature and supply, as a shipped part is.
    chosen, ranges, trim_misses = core.production_trim(REFERENCE_ATTEN)
    window_production = off_bias(core, chosen)

    # ---- every code in every attenuation state at the corner ---------------
    # The S11 row's states (every code at reference, every state at codes 0
    # and 16) get the full band; the others only the group delay's points.
    core.at_corner()
    window_corner = off_bias(core, chosen)
    print(f"off-unit bias V_CMD - V_TRIM at trim {chosen}: {window_production * 1e3:.1f} mV at 27 C, 3.3 V; "
          f"{window_corner * 1e3:.1f} mV at {corner.temp:g} C, {corner.vdd:g} V")
    delays, sweeps = {}, {}
    for state in ATTEN_STATES:
        delays[state] = []
        for code in trim.DELAY_CODES:
            full = state == REFERENCE_ATTEN or code in END_CODES
            name = f"code{code:02d}.s4p" if state == REFERENCE_ATTEN and code in END_CODES else None
            delay, network = core.delay_ps(code, state, chosen, name=name,
                                           analysis=chain.SWEEP if full else chain.GROUP_DELAY_SWEEP)
            delays[state].append(delay)
            if full:
                sweeps[(code, state)] = network

    # ---- line nodes at the end codes ----------------------------------------
    node_states = [(code, REFERENCE_ATTEN, chosen) for code in END_CODES]
    capacitance, side_inductance = core.node_capacitance(line, node_states)
    impedance = {state: chain.node_impedance(line, side_inductance, capacitance[state]) for state in node_states}
    core.session.close()

    # ---- delay codes ----------------------------------------------------------
    steps, misses = trim.check(delays[REFERENCE_ATTEN], chosen)
    print("delays at reference attenuation (ps): " + " ".join(f"{value:.2f}" for value in delays[REFERENCE_ATTEN]))
    print("steps at reference attenuation (ps): " + " ".join(f"{value:.2f}" for value in steps))
    for state in ATTEN_STATES[1:]:
        misses += [f"attenuation state {state}: {miss}" for miss in trim.check(delays[state], chosen)[1]]
    table, summary = code_steps(delays)
    print(f"delay codes at trim {chosen} by attenuation state: range, largest and smallest step (ps, at code), "
          f"steps not rising, and the delays from code 0 to 16 (ps)")
    for state, row in table.items():
        print(f"  state {state:2d}  range {row['range']:6.2f}"
              f"  largest {row['step_max']:5.2f} at {row['step_max_code']:2d}"
              f"  smallest {row['step_min']:5.2f} at {row['step_min_code']:2d}  not rising {len(row['not_rising'])}"
              f"  delays " + " ".join(f"{value:.1f}" for value in delays[state]))
    range_state, least_range = summary["range"]
    high_state, high_code, high_step = summary["step_max"]
    low_state, low_code, low_step = summary["step_min"]
    print(f"least delay range {least_range:.2f} ps in attenuation state {range_state}")
    print(f"largest delay step {high_step:.2f} ps at code {high_code} in attenuation state {high_state}")
    print(f"smallest delay step {low_step:.2f} ps at code {low_code} in attenuation state {low_state}")
    print("steps not rising: " + (", ".join(f"code {code} in attenuation state {state}"
                                            for state, code in summary["not_rising"]) or "none"))
    print("code misses: " + ("none" if not misses else str(len(misses))))
    for miss in misses:
        print(f"  miss: {miss}")

    # ---- match --------------------------------------------------------------
    s11 = {key: rf.reflection_max_db(network, 0) for key, network in sweeps.items()}
    s22 = {key: rf.reflection_max_db(network, 1) for key, network in sweeps.items()}
    worst_s11_key, worst_s11 = worst(s11, "max")
    worst_s22_key, worst_s22 = worst(s22, "max")
    print(f"worst S11 {worst_s11:.2f} dB in {state_name(worst_s11_key)}")
    print(f"worst S22 {worst_s22:.2f} dB in {state_name(worst_s22_key)}")

    # ---- attenuation through the chain ----------------------------------------
    accuracy = {}
    for code in END_CODES:
        accuracy[code] = atten.state_figures([sweeps[(code, state)] for state in ATTEN_STATES])
        entry = accuracy[code]
        print(f"attenuation at code {code}: RMS step error {entry['rms_f0_db']:.3f} dB at 2 GHz, "
              f"{entry['rms_worst_db']:.3f} dB at {entry['worst_frequency_hz'] / 1e9:.2f} GHz (worst of 1 to 3 GHz), "
              f"phase variation {entry['phase_var_deg']:.2f} deg at 2 GHz")

    # ---- line nodes -----------------------------------------------------------
    print(f"line nodes at trim {chosen}, reference attenuation, 2 GHz: capacitance a side (fF) and impedance (ohm); "
          "coils a side L(1+k) " + ", ".join(f"{value * 1e9:.3f}" for value in side_inductance) + " nH")
    for label, _, _ in line.nodes:
        print(f"  {label:4s}" + "".join(f"  code {state[0]:2d}: {capacitance[state][label] * 1e15:7.1f} fF "
                                        f"{impedance[state][label]:5.1f} ohm" for state in node_states))
    z_by_node = {(label, state[0]): impedance[state][label] for state in node_states for label, _, _ in line.nodes}
    (low_node, low_node_code), z_min = worst(z_by_node, "min")
    (high_node, high_node_code), z_max = worst(z_by_node, "max")
    print(f"lowest node impedance {z_min:.1f} ohm at {low_node}, code {low_node_code}; "
          f"highest {z_max:.1f} ohm at {high_node}, code {high_node_code}")

    # ---- figures ------------------------------------------------------------
    reference = table[REFERENCE_ATTEN]
    figures = {
        "trim_code": chosen,
        "untrimmed_range_ps": ranges[trim.RESET_TRIM],
        "trim_tap_range_max_ps": max(abs(ranges[code] - ranges[code - 1]) for code in range(1, 8)),
        "code0_delay_ps": delays[REFERENCE_ATTEN][0],
        "delay_range_ps": least_range,
        "delay_step_max_ps": high_step,
        "delay_step_min_ps": low_step,
        "delay_steps_not_rising": len(summary["not_rising"]),
        "delay_range_ref_ps": reference["range"],
        "delay_step_max_ref_ps": reference["step_max"],
        "delay_step_min_ref_ps": reference["step_min"],
        "delay_steps_not_rising_ref": len(reference["not_rising"]),
        "s11_max_db": worst_s11,
        "s22_max_db": worst_s22,
        "il_db": rf.insertion_loss_db(sweeps[(16, REFERENCE_ATTEN)]),
        "il_code0_db": rf.insertion_loss_db(sweeps[(0, REFERENCE_ATTEN)]),
        "chain_atten_rms_2g_db": accuracy[16]["rms_f0_db"],
        "chain_atten_rms_db": accuracy[16]["rms_worst_db"],
        "chain_atten_rms_code0_2g_db": accuracy[0]["rms_f0_db"],
        "chain_atten_rms_code0_db": accuracy[0]["rms_worst_db"],
        "chain_atten_phase_var_deg": accuracy[16]["phase_var_deg"],
        "node_z_min_ohm": z_min,
        "node_z_max_ohm": z_max,
        **{f"node_c_{label.lower()}_code{state[0]}_ff": capacitance[state][label] * 1e15
           for state in node_states for label, _, _ in line.nodes},
        "off_bias_production_mv": window_production * 1e3,
        "off_bias_corner_mv": window_corner * 1e3,
    }
    chain.print_figures(figures)


if __name__ == "__main__":
    chain.run_bench("chain_sp", main)
