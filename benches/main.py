#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# main.py  whole macro with the decoder acting, two-tone delay
# ---------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from aligner import chain, trim  # noqa: E402

AMPLITUDE = 0.1414   # each tone -10 dBm available from 100 ohm differential
FIRST_STROBE = 4     # clock edge of the first delay update
# Clocks from one strobe to the next. The decoder walks the thermometer one
# unit a clock, so a full 0 to 16 update needs 16 clocks before the line
# settles; a single-code step needs one, and the second clock holds the window.
CLOCKS_FULL = 20
CLOCKS_STEP = 2
ATTEN_NODES = ["inp", "inn", "xdut.xcore.xat.n1p", "xdut.xcore.xat.n1n",
               "xdut.xcore.midp", "xdut.xcore.midn"]
PROBES = ["sp1", "sn1", "outp_port", "outn_port", "outp", "outn", "xdut.xcore.vtrim", "xdut.xcore.vcmd",
          "xdut.xcore.vcma"] + ATTEN_NODES


def tone_amplitude(power_dbm):
    """Open-circuit amplitude a line of one tone with this available power from 100 ohm differential."""
    return math.sqrt(200 * 10 ** (power_dbm / 10) / 1000)


def search_trim(corner):
    """Production search at 27 C and 3.3 V, then the string's levels at the corner's own condition."""
    core = chain.Core(corner, chain.core_deck(corner), "main_trim.log")
    core.at_production()
    chosen, ranges, misses = trim.search(lambda t, code: core.delay_ps(code, 0, t)[0])
    trim.report(ranges, chosen, misses, print)
    core.at_corner()
    core.set_codes(0, 0, chosen)
    # The decoder's outputs are unknown in the first operating point, and the string's
    # nodes settle over microseconds, so their levels at the held code are preset.
    preset = {f"xdut.xcore.{node}": core.node(f"xdut.{node}") for node in ("vtrim", "vcmd", "vcma")}
    return core, chosen, preset


def plan(corner, chosen, walk):
    """Reset, a first load of the trim code and reference attenuation, then the strobes of the run."""
    schedule = chain.Schedule(corner.vddl)
    schedule.set("RST_N", 5.0, 1)
    load = chain.clock_edge(1)
    schedule.set("UPD", load - 8, 1)
    schedule.code(chain.TCODE, load - 8, chosen)
    schedule.set("UPD", load + 8, 0)

    codes = list(range(1, 17)) if walk else [16, 0]
    clocks = CLOCKS_STEP if walk else CLOCKS_FULL
    strobes = []
    for n, code in enumerate(codes):
        time = chain.clock_edge(FIRST_STROBE + n * clocks)
        schedule.set("UPD", time - 8, 1)
        schedule.code(chain.DCODE, time - 8, code)
        schedule.set("UPD", time + 8, 0)
        strobes.append((time, code))
    stop = chain.clock_edge(FIRST_STROBE + len(codes) * clocks)
    chain.clock(schedule, stop)

    # each window ends 1 ns before the next strobe
    windows = [time - 1.0 for time, _ in strobes] + [stop - 1.0]
    return schedule, strobes, windows, stop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--walk", action="store_true", help="sixteen single-code updates")
    parser.add_argument("--power-dbm", type=float, help="available power of each tone, in place of -10 dBm")
    args = parser.parse_args()
    walk = args.walk
    amplitude = AMPLITUDE if args.power_dbm is None else tone_amplitude(args.power_dbm)
    corner = chain.Corner()
    if args.power_dbm is not None:
        print(f"tones: {args.power_dbm:g} dBm each, {amplitude:.4g} V open-circuit a line")

    core, chosen, preset = search_trim(corner)
    schedule, strobes, windows, stop = plan(corner, chosen, walk)
    core.reload(chain.macro_deck(corner, schedule, windows, amplitude, preset))
    session = core.session
    session.command("save " + " ".join(f"v({node})" for node in PROBES))
    session.run(f"tran 10p {stop}n 0 1n")
    time = session.vector("time").real
    wave = {node: session.vector(f"v({node})").real for node in PROBES}
    v_in, v_out = wave["sp1"] - wave["sn1"], wave["outp_port"] - wave["outn_port"]
    print(f"transient: {len(time)} time points to {stop:.0f} ns")

    # ---- delay in each window ----------------------------------------------
    delays = [chain.window_delay_ps(time, v_in, v_out, end) for end in windows]
    codes = [0] + [code for _, code in strobes]
    print("window delays (ps): " + ", ".join(f"code {c}: {d:.2f}" for c, d in zip(codes, delays)))

    # ---- strobes: common mode, attenuator nodes, settling ------------------
    grid, cm_out = chain.common_mode(time, wave["outp"], wave["outn"])
    settle = []
    for (strobe, code), end in zip(strobes, windows[1:]):
        before = np.mean(cm_out[(grid * 1e9 > strobe - 6) & (grid * 1e9 < strobe - 1)])
        after = (grid * 1e9 > strobe) & (grid * 1e9 < end)
        excursion = np.max(np.abs(cm_out[after] - before))
        settle.append(chain.settling_ns(grid, cm_out, strobe, end, 0.01))
        print(f"strobe at {strobe:.0f} ns to code {code}: output common-mode excursion {excursion * 1e3:.1f} mV, "
              f"settled to 10 mV in {settle[-1]:.1f} ns")
    lowest = min(float(np.min(wave[node][time > 30e-9])) for node in ATTEN_NODES)
    vtrim = wave["xdut.xcore.vtrim"]

    figures = {"trim_code": chosen}
    if walk:
        steps = np.diff(delays)
        print("walk steps (ps): " + " ".join(f"{step:.2f}" for step in steps))
        figures |= {"step_max_ps": float(np.max(steps)), "step_min_ps": float(np.min(steps)),
                    "steps_not_rising": int(np.sum(steps <= 0)), "range_ps": delays[-1] - delays[0],
                    "settle_max_ns": max(settle)}
    else:
        first = strobes[0][0]
        steady = cm_out[(grid * 1e9 > first - 20) & (grid * 1e9 < first - 1)]
        span = cm_out[(grid * 1e9 > first) & (grid * 1e9 < stop)]
        figures |= {
            "delay_code0_ps": delays[0],
            "delay_code16_ps": delays[1],
            "delay_shift_ps": delays[1] - delays[0],
            "delay_return_ps": delays[2] - delays[0],
            "atten_node_min_v": lowest,
            "out_cm_excursion_mv": 1e3 * float(np.max(np.abs(span - np.mean(steady)))),
            "settle_up_ns": settle[0],
            "settle_down_ns": settle[1],
            "vtrim_dip_mv": 1e3 * float(vtrim[time < strobes[1][0] * 1e-9][-1]
                                        - np.min(vtrim[time > strobes[1][0] * 1e-9])),
        }
    chain.print_figures(figures)
    session.close()


if __name__ == "__main__":
    chain.run_bench("main", main)
