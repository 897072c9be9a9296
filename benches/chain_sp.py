#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chain_sp.py  trim search, delay codes and match of the chain
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from aligner import chain, rf, trim  # noqa: E402
from aligner.worst import worst  # noqa: E402

REFERENCE_ATTEN = 0


def off_bias(core, chosen):
    """V_CMD - V_TRIM with every unit off, at the condition the session is in."""
    core.set_codes(0, REFERENCE_ATTEN, chosen)
    return core.node("xdut.vcmd") - core.node("xdut.vtrim")


def main():
    corner = chain.Corner()
    core = chain.Core(corner, chain.core_deck(corner), "chain_sp.log")

    # ---- trim search at the production condition --------------------------
    # The code is searched once for the process, at 27 C and 3.3 V, and then
    # held at the corner's temperature and supply, as a shipped part is.
    chosen, ranges, trim_misses = core.production_trim(REFERENCE_ATTEN)
    window_production = off_bias(core, chosen)

    # ---- seventeen codes at the corner ------------------------------------
    core.at_corner()
    window_corner = off_bias(core, chosen)
    print(f"off-unit bias V_CMD - V_TRIM at trim {chosen}: {window_production * 1e3:.1f} mV at 27 C, 3.3 V; "
          f"{window_corner * 1e3:.1f} mV at {corner.temp:g} C, {corner.vdd:g} V")
    delays, sweeps = [], {}
    for code in trim.DELAY_CODES:
        delay, network = core.delay_ps(code, REFERENCE_ATTEN, chosen,
                                       name=f"code{code:02d}.s4p" if code in (0, 16) else None)
        delays.append(delay)
        sweeps[("delay", code)] = network
    steps, misses = trim.check(delays, chosen)
    print("delays (ps): " + " ".join(f"{value:.2f}" for value in delays))
    print("steps (ps): " + " ".join(f"{value:.2f}" for value in steps))
    print("code misses: " + ("none" if not misses else str(len(misses))))
    for miss in misses:
        print(f"  miss: {miss}")

    # ---- attenuation states at codes 0 and 16 ------------------------------
    for code in (0, 16):
        for atten in range(1, 32):
            core.set_codes(code, atten, chosen)
            sweeps[("atten", code, atten)] = core.sweep()

    # ---- figures ------------------------------------------------------------
    s11 = {key: rf.worst_s11_db([network]) for key, network in sweeps.items()}
    worst_key, worst_s11 = worst(s11, "max")
    print(f"worst S11 in state {worst_key}")
    figures = {
        "trim_code": chosen,
        "untrimmed_range_ps": ranges[trim.RESET_TRIM],
        "trim_tap_range_max_ps": max(abs(ranges[code] - ranges[code - 1]) for code in range(1, 8)),
        "code0_delay_ps": delays[0],
        "delay_range_ps": delays[16] - delays[0],
        "delay_step_max_ps": max(steps),
        "delay_step_min_ps": min(steps),
        "delay_steps_not_rising": sum(step <= 0 for step in steps),
        "s11_max_db": worst_s11,
        "il_db": rf.insertion_loss_db(sweeps[("delay", 16)]),
        "il_code0_db": rf.insertion_loss_db(sweeps[("delay", 0)]),
        "off_bias_production_mv": window_production * 1e3,
        "off_bias_corner_mv": window_corner * 1e3,
    }
    chain.print_figures(figures)
    core.session.close()


if __name__ == "__main__":
    chain.run_bench("chain_sp", main)
