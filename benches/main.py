#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# main.py  whole macro with the decoder acting, two-tone delay
# ---------------------------------------------------------------------------

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from aligner import chain, trim  # noqa: E402
from aligner.errors import MeasurementError  # noqa: E402

AMPLITUDE = 0.1414   # each tone -10 dBm available from 100 ohm differential
RF_START_NS = 60.0
# Clocks from a strobe to the end of its measurement window. The decoder walks
# the thermometer one unit a clock, so a full 0 to 16 strobe needs 16 clocks
# before the line settles; a single-code step needs one.
SETTLE_CLOCKS_FULL = 20
SETTLE_CLOCKS_STEP = 4
ATTEN_NODES = ["xdut.xcore.inp", "xdut.xcore.inn", "xdut.xcore.xat.n1p", "xdut.xcore.xat.n1n",
               "xdut.xcore.midp", "xdut.xcore.midn"]
PROBES = ["sp1", "sn1", "outp_port", "outn_port", "outp", "outn", "xdut.xcore.vtrim", "xdut.xcore.vcmd",
          "xdut.xcore.vcma"] + ATTEN_NODES


def search_trim(corner):
    core = chain.Core(corner, chain.core_deck(corner), "main_trim.log")
    core.at_production()
    chosen, ranges, misses = trim.search(lambda t, code: core.delay_ps(code, 0, t)[0])
    trim.report(ranges, chosen, misses, print)
    core.at_corner()
    core.set_codes(0, 0, chosen)
    preset = {"xdut.xcore.vtrim": core.node("xdut.vtrim")}
    core.session.command("remcirc")
    return core.session, chosen, preset


def plan(corner, chosen, walk):
    """Reset, a first load of the trim code, then the strobes of the run."""
    schedule = chain.Schedule(corner.vddl)
    schedule.set("RST_N", 5.0, 1)
    load = chain.clock_edge(1)
    schedule.set("UPD", load - 8, 1)
    schedule.code(chain.TCODE, load - 8, chosen)
    schedule.set("UPD", load + 8, 0)

    codes = list(range(1, 17)) if walk else [16, 0]
    strobes = []
    edge = 5
    for code in codes:
        time = chain.clock_edge(edge)
        schedule.set("UPD", time - 8, 1)
        schedule.code(chain.DCODE, time - 8, code)
        schedule.set("UPD", time + 8, 0)
        strobes.append((time, code))
        edge += SETTLE_CLOCKS_STEP if walk else SETTLE_CLOCKS_FULL
    stop = chain.clock_edge(edge) - 1.0
    chain.clock(schedule, stop)
    return schedule, strobes, stop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--walk", action="store_true", help="sixteen single-code updates")
    walk = parser.parse_args().walk
    corner = chain.Corner()

    session, chosen, preset = search_trim(corner)
    schedule, strobes, stop = plan(corner, chosen, walk)
    session.load(chain.macro_deck(corner, schedule, RF_START_NS, AMPLITUDE, preset))
    session.command("save " + " ".join(f"v({node})" for node in PROBES))
    session.run(f"tran 5p {stop}n 0 5p")
    time = session.vector("time").real
    wave = {node: session.vector(f"v({node})").real for node in PROBES}
    v_in, v_out = wave["sp1"] - wave["sn1"], wave["outp_port"] - wave["outn_port"]

    # ---- delay in each window ----------------------------------------------
    ends = [strobe for strobe, _ in strobes] + [stop]
    delays = [chain.window_delay_ps(time, v_in, v_out, end - 1.0) for end in ends]
    codes = [0] + [code for _, code in strobes]
    print("window delays (ps): " + ", ".join(f"code {c}: {d:.2f}" for c, d in zip(codes, delays)))

    # ---- strobes: common mode, attenuator nodes, settling ------------------
    grid, cm_out = chain.common_mode(time, wave["outp"], wave["outn"])
    for (strobe, code), end in zip(strobes, ends[1:]):
        before = np.mean(cm_out[(grid * 1e9 > strobe - 6) & (grid * 1e9 < strobe - 1)])
        after = (grid * 1e9 > strobe) & (grid * 1e9 < end)
        excursion = np.max(np.abs(cm_out[after] - before))
        settle = chain.settling_ns(grid, cm_out, strobe, end - 1, 0.01)
        print(f"strobe at {strobe:.0f} ns to code {code}: output common-mode excursion {excursion * 1e3:.1f} mV, "
              f"settled to 10 mV in {settle:.1f} ns")
    lowest = min(float(np.min(wave[node][time > 30e-9])) for node in ATTEN_NODES)
    vtrim = wave["xdut.xcore.vtrim"]

    figures = {"trim_code": chosen}
    if walk:
        steps = np.diff(delays)
        print("walk steps (ps): " + " ".join(f"{step:.2f}" for step in steps))
        figures |= {"step_max_ps": float(np.max(steps)), "step_min_ps": float(np.min(steps)),
                    "steps_not_rising": int(np.sum(steps <= 0)), "range_ps": delays[-1] - delays[0]}
    else:
        grid_cm = cm_out[(grid * 1e9 > strobes[0][0]) & (grid * 1e9 < stop)]
        figures |= {
            "delay_code0_ps": delays[0],
            "delay_code16_ps": delays[1],
            "delay_shift_ps": delays[1] - delays[0],
            "delay_return_ps": delays[2] - delays[0],
            "atten_node_min_v": lowest,
            "out_cm_excursion_mv": 1e3 * float(np.max(np.abs(grid_cm - np.mean(cm_out[(grid * 1e9 > 80) & (grid * 1e9 < 100)])))),
            "settle_up_ns": chain.settling_ns(grid, cm_out, strobes[0][0], ends[1] - 1, 0.01),
            "settle_down_ns": chain.settling_ns(grid, cm_out, strobes[1][0], ends[2] - 1, 0.01),
            "vtrim_dip_mv": 1e3 * float(vtrim[time < strobes[1][0] * 1e-9][-1] - np.min(vtrim[time > strobes[1][0] * 1e-9])),
        }
    chain.print_figures(figures)
    session.close()


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"main failed: {error}", file=sys.stderr)
        sys.exit(1)
