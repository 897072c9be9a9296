#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# soa.py  every MOS of the macro against its rating
# ---------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import pathlib
import sys
import time as clock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from aligner import chain, p1db, soa, trim  # noqa: E402
from aligner.errors import MeasurementError  # noqa: E402

# ===========================================================================
# ratings
# ===========================================================================

# Gate limits hold |VGS| and |VGD| alike. SG13G2 process specification,
# section 2.4 (thick-oxide NMOS, 27 C, L of 0.6 um or more), section 2.5
# (thick-oxide PMOS, L of 0.5 um or more) and section 2.1 (thin oxide,
# 125 C). The thick-oxide |VDS| limit is the maximum drain-source voltage of
# the kit's hv MOS model header; thin oxide takes its gate figure.
THICK_NMOS_GATE_V = 3.3
THICK_PMOS_GATE_V = 3.3
THICK_VDS_V = 3.3
THIN_V = 1.65
THICK_NMOS_LENGTH_MIN_UM = 0.6
THICK_PMOS_LENGTH_MIN_UM = 0.5

# The process specification gives no figure for a forward-biased S/D-bulk or
# n-well junction. 0.3 V is taken: the diode current there is 1e-6 to 1e-5
# of its value at the 0.6 to 0.7 V knee (27 to 105 C), so no junction
# injects into the substrate or the wells beside it.
FORWARD_V = 0.3

# An RF switch of the attenuator may keep L 0.45 um only where its own
# largest |VDS| while on, over every run of this bench, stays under 0.2 V.
# The length rule guards a channel that holds drain-source voltage under
# full gate drive. Below 0.2 V, a small part of VDSAT at 2 V or more of
# overdrive, the channel stays deep in triode and away from the saturated
# drain where a short channel takes its hot-carrier stress. A switch with
# no on-state figure is not exempt, and every other limit holds for the
# exempt ones.
SWITCH_CELLS = soa.SWITCH_CELLS
SWITCH_LENGTH_MIN_UM = 0.45
SWITCH_ON_VDS_MAX_V = 0.2

RATING = soa.Rating(
    gate={("n", "thick"): THICK_NMOS_GATE_V, ("p", "thick"): THICK_PMOS_GATE_V,
          ("n", "thin"): THIN_V, ("p", "thin"): THIN_V},
    drain={"thick": THICK_VDS_V, "thin": THIN_V},
    forward=FORWARD_V,
    length_min_um={("n", "thick"): THICK_NMOS_LENGTH_MIN_UM, ("p", "thick"): THICK_PMOS_LENGTH_MIN_UM},
    switch_cells=SWITCH_CELLS,
    switch_length_min_um=SWITCH_LENGTH_MIN_UM,
    switch_on_vds_max_v=SWITCH_ON_VDS_MAX_V,
)

# ===========================================================================
# runs
# ===========================================================================

SCHEMATICS = ["spice/at_core.spice"]
# the chain decks hold the analog core alone, the main deck the macro
CORE = "aligner_core"
CORE_INSTANCE = next(name for name, _, model in chain.read_subcircuits([chain.ROOT / "spice/chain.spice"])["aligner"].instances
                     if model == CORE)
MAIN_AMPLITUDE = 0.1414   # each tone -10 dBm available, as the main bench drives it
FIRST_STROBE = 4
# Strobes of the main run after the first load (delay, attenuation, trim,
# clocks held). A full delay update walks one unit a clock. V_TRIM follows a
# trim change over microseconds (the update-to-valid row), so the run holds
# the tap select's switching and its first 200 ns, not V_TRIM's final level.
STROBES = [(16, 0, trim.RESET_TRIM, 20), (0, 0, trim.RESET_TRIM, 20), (0, 0, 7, 10), (0, 0, 0, 10),
           (0, 31, 0, 10)]

# Chain states (attenuation, delay) at the absolute maximum input, trim at
# reset. Each runs 60 cycles of 2 GHz from its operating point; stress and
# node extremes are taken over the last 20.
# A cell's switches take their largest on-state VDS in its own bit alone,
# with the cells ahead of it bypassed, so each single-bit state is run too.
CHAIN_STATES = [(0, 16), (0, 0), (31, 16), (31, 0), (16, 0), (8, 0), (4, 0), (2, 0), (1, 0)]
CHAIN_CYCLES = 60
KEPT_CYCLES = 20
STEP_PS = 5


def devices_of(core, deck):
    """Devices of the loaded deck from the netlists it includes, checked against ngspice's listing."""
    devices = soa.deck_parts(deck, [chain.ROOT / name for name in SCHEMATICS], models=(core.corner.header,))
    listing = core.session.command("listing expand", check=False)
    soa.check_listing(devices, soa.read_listing(listing))
    return devices


def macro_plan(vddl):
    """Reset, a first load at the reset trim and reference attenuation, then STROBES."""
    schedule = chain.Schedule(vddl)
    schedule.set("RST_N", 5.0, 1)

    def strobe(edge, delay, atten, code):
        time = chain.clock_edge(edge)
        schedule.set("UPD", time - 8, 1)
        schedule.code(chain.DCODE, time - 8, delay)
        schedule.code(chain.ACODE, time - 8, atten)
        schedule.code(chain.TCODE, time - 8, code)
        schedule.set("UPD", time + 8, 0)
        return time

    strobe(1, 0, 0, trim.RESET_TRIM)
    edge, segments = FIRST_STROBE, []
    for delay, atten, code, clocks in STROBES:
        segments.append((strobe(edge, delay, atten, code), (delay, atten, code)))
        edge += clocks
    stop = chain.clock_edge(edge)
    chain.clock(schedule, stop)
    # each window ends 1 ns before the next strobe
    ends = [time - 1.0 for time, _ in segments[1:]] + [stop - 1.0]
    return schedule, segments, ends, stop


def check_codes(time, waves, segments, ends, vddl):
    """The decoder's outputs at the end of each segment must be that segment's codes."""
    for (_, (delay, atten, code)), end in zip(segments, ends):
        index = int(np.searchsorted(time, end * 1e-9))
        expected = {f"xdut.th{k}": k < delay for k in range(16)}
        expected |= {f"xdut.at{k}": bool(atten >> k & 1) for k in range(5)}
        expected |= {f"xdut.ts{k}": bool(code >> k & 1) for k in range(3)}
        wrong = [node for node, high in expected.items()
                 if (waves[node][index] > 0.9 * vddl) != high or (waves[node][index] < 0.1 * vddl) == high]
        if wrong:
            raise MeasurementError(f"at {end:g} ns the decoder's outputs {', '.join(wrong)} do not match "
                                   f"delay {delay}, attenuation {atten}, trim {code}")


def macro_run(core, corner, totals, thresholds, switch_vds):
    """The macro with its decoder through STROBES, two -10 dBm tones in the windows."""
    core.at_corner()
    core.set_codes(0, 0, trim.RESET_TRIM)
    # The decoder's outputs are unknown in the first operating point, so the
    # string's levels at the reset code are preset.
    preset = {f"xdut.xcore.{node}": core.node(f"xdut.{node}") for node in ("vtrim", "vcmd", "vcma")}
    schedule, segments, ends, stop = macro_plan(corner.vddl)
    deck = chain.macro_deck(corner, schedule, ends, MAIN_AMPLITUDE, preset)
    core.reload(deck)
    devices = devices_of(core, deck)
    nodes = soa.terminal_nodes(devices)
    print(f"main: {len(devices)} MOS devices, {len(nodes)} nodes saved, strobes at "
          + ", ".join(f"{time:.0f} ns to delay {d}, attenuation {a}, trim {t}" for time, (d, a, t) in segments))
    session = core.session
    soa.save_nodes(session, nodes)
    started = clock.time()
    session.run(f"tran 10p {stop}n 0 1n")
    time, waves = soa.node_waves(session, nodes)
    print(f"main: {len(time)} time points to {stop:.0f} ns in {clock.time() - started:.0f} s")
    check_codes(time, waves, segments, ends, corner.vddl)
    print(f"main: decoder outputs match the codes of all {len(segments)} strobes")
    # Until the first clock edge the decoder's outputs leave the bridges' undefined
    # level all at once, from an operating point that no part passes through, so
    # stress is taken from that edge on; the reset ends 5 ns before it.
    accumulate(devices, totals, waves, time, "main", thresholds, switch_vds,
               time >= chain.clock_edge(0) * 1e-9)
    session.command("destroy all")
    return devices


def macro_name(device):
    """Name of a device in the macro, whichever deck it was found in."""
    if CORE in device.cells[:1]:
        return f"xdut.{CORE_INSTANCE}." + device.name.removeprefix("xdut.")
    return device.name


def accumulate(devices, records, waves, time, label, thresholds, switch_vds, keep=None):
    """Worst values of each device over a run (or its kept points), and the switches' VDS while on."""
    keep = slice(None) if keep is None else keep
    kept_time = time[keep]
    kept = {node: wave[keep] for node, wave in waves.items()}
    for device in devices:
        name = macro_name(device)
        record = records.setdefault(name, soa.Record(dataclasses.replace(device, name=name)))
        vgs, _, vds, _ = record.add(device, kept, kept_time, label)
        if RATING.is_switch(device):
            soa.on_state_vds(switch_vds, name, vgs, vds, thresholds[name], kept_time, label)


def switch_thresholds(session, devices):
    """Threshold of each RF switch from the kit model at the present operating point."""
    session.run("op")
    found = {}
    for device in devices:
        if RATING.is_switch(device):
            session.command(f"let probe = @{soa.listing_name(device)}[vth]")
            found[macro_name(device)] = float(session.vector("probe").real[0])
    session.command("destroy all")
    if not found:
        raise MeasurementError("no RF switch of the attenuator was found")
    return found


class ChainRun:
    """Records of the chain at one input: with it, with no input (each state's operating point),
    and the node extremes of the attenuator and the line over the kept cycles."""

    def __init__(self, power_dbm):
        self.power_dbm = power_dbm
        self.records, self.quiet = {}, {}
        self.low = {"atten": (np.inf, ""), "line": (np.inf, "")}
        self.high = {"atten": (-np.inf, ""), "line": (-np.inf, "")}
        self.drift = 0.0


class ChainBench:
    """The chain with one 2 GHz tone, loaded once; each run takes one input in every CHAIN_STATES
    at the reset trim."""

    def __init__(self, corner, log_name):
        deck = chain.core_deck(corner, ports=False, extra=p1db.PORTS)
        self.core = chain.Core(corner, deck, log_name)
        self.devices = devices_of(self.core, deck)
        line = chain.core_line(corner)
        self.line_nodes = sorted({node for _, positive, negative in line.nodes for node in (positive, negative)})
        self.atten_nodes = soa.switch_nodes(self.devices, SWITCH_CELLS)
        self.rf = soa.rf_nodes(self.devices, RATING, self.line_nodes)
        self.nodes = sorted(set(soa.terminal_nodes(self.devices)) | set(self.line_nodes))
        self.core.at_corner()
        self.core.set_codes(CHAIN_STATES[0][1], CHAIN_STATES[0][0], trim.RESET_TRIM)
        self.thresholds = switch_thresholds(self.core.session, self.devices)
        soa.save_nodes(self.core.session, self.nodes)

    def run(self, power_dbm, totals=None, switch_vds=None):
        session = self.core.session
        result = ChainRun(power_dbm)
        p1db.set_source(session, power_dbm)
        period_ns = 1e9 / p1db.FREQUENCY
        switch_vds = {} if switch_vds is None else switch_vds
        for atten, delay in CHAIN_STATES:
            self.core.set_codes(delay, atten, trim.RESET_TRIM)
            started = clock.time()
            session.run(f"tran {STEP_PS}p {CHAIN_CYCLES * period_ns:g}n 0 {STEP_PS}p")
            time, waves = soa.node_waves(session, self.nodes)
            label = f"chain {power_dbm:g} dBm, attenuation {atten}, delay {delay}"
            kept = time >= (CHAIN_CYCLES - KEPT_CYCLES) * period_ns * 1e-9
            before = (time >= (CHAIN_CYCLES - 2 * KEPT_CYCLES) * period_ns * 1e-9) & ~kept
            accumulate(self.devices, result.records, waves, time, label, self.thresholds, switch_vds, kept)
            accumulate(self.devices, result.quiet, waves, time, label + ", no input", self.thresholds, {},
                       slice(0, 1))
            if totals is not None:
                accumulate(self.devices, totals, waves, time, label, self.thresholds, {}, kept)
            for group, members in (("atten", self.atten_nodes), ("line", self.line_nodes)):
                low, high = soa.extremes(waves, members, kept)
                result.low[group] = min(result.low[group], low)
                result.high[group] = max(result.high[group], high)
            # settling: each RF node's extremes over the kept cycles against the ones before
            for node in self.line_nodes + self.atten_nodes:
                result.drift = max(result.drift,
                                   abs(float(np.max(waves[node][kept]) - np.max(waves[node][before]))),
                                   abs(float(np.min(waves[node][kept]) - np.min(waves[node][before]))))
            print(f"{label}: {len(time)} points in {clock.time() - started:.0f} s")
            session.command("destroy all")
        print(f"chain {power_dbm:g} dBm: largest change of an RF node's extreme from cycles "
              f"{CHAIN_CYCLES - 2 * KEPT_CYCLES} to {CHAIN_CYCLES - KEPT_CYCLES} to the last {KEPT_CYCLES}: "
              f"{result.drift * 1e3:.1f} mV")
        return result


LABELS = {"length": "the length rule", "vgs": "VGS", "vgd": "VGD", "vds": "VDS", "forward": "forward bias"}


def magnitude(quantity, value):
    return value if quantity == "forward" else abs(value)


def on_vds_of(switch_vds, name):
    return switch_vds[name][0] if name in switch_vds else None


def beyond(records, switch_vds):
    """Limits each device is beyond over the runs: "length" and the quantities."""
    found = {}
    for name, record in records.items():
        limits = (["length"] if RATING.length_breach(record.device, on_vds_of(switch_vds, name)) else []) \
            + RATING.beyond(record.device, record.worst)
        if limits:
            found[name] = limits
    return found


def input_breaches(run, rf):
    """Devices of the RF path that the input takes beyond a limit they hold with no input."""
    found = {}
    for name, record in run.records.items():
        quantities = soa.input_breaches(record.device, record.worst, run.quiet[name].worst, RATING, rf)
        if quantities:
            found[name] = quantities
    return found


def report(found, records, indent="  "):
    """One line for each cell and limit: how many devices, and the worst of them."""
    groups = {}
    for name, limits in found.items():
        for limit in limits:
            groups.setdefault((records[name].device.cell, limit), []).append(name)
    for (cell, limit), names in sorted(groups.items()):
        count = f"{len(names)} device{'s' if len(names) != 1 else ''}"
        if limit == "length":
            lengths = sorted({records[name].device.length_um for name in names})
            print(f"{indent}{cell}: {count} beyond the length rule, L "
                  f"{', '.join(f'{length:g}' for length in lengths)} um, {sorted(names)[0]} the first")
            continue
        worst = max(names, key=lambda name: magnitude(limit, records[name].worst[limit]))
        record = records[worst]
        print(f"{indent}{cell}: {count} beyond {LABELS[limit]} "
              f"{RATING.limit(record.device, limit):g} V, worst {record.worst[limit]:.3f} V at {worst}, "
              f"{record.where[limit]}")


def search(corner, low_dbm, high_dbm):
    """Highest input, in 0.5 dB steps, at which the chain adds no breach to the no-input state.

    Bisection: the RF nodes' swing rises with the input, so a breach at one power stands at
    every higher one.
    """
    grid = np.arange(low_dbm, high_dbm + 0.25, 0.5)
    results = {}
    bench = ChainBench(corner, "soa_search.log")

    def holds(index):
        power = float(grid[index])
        if power not in results:
            run = bench.run(power)
            found = input_breaches(run, bench.rf)
            results[power] = not found
            print(f"search {power:g} dBm: {len(found)} devices beyond a limit with the input; attenuator "
                  f"{run.low['atten'][0]:.3f} to {run.high['atten'][0]:.3f} V, "
                  f"line {run.low['line'][0]:.3f} to {run.high['line'][0]:.3f} V")
            report(found, run.records)
        return results[power]

    if not holds(0):
        raise MeasurementError(f"the chain is beyond its rating already at {grid[0]:g} dBm")
    if holds(len(grid) - 1):
        return float(grid[-1]), True
    good, bad = 0, len(grid) - 1
    while bad - good > 1:
        middle = (good + bad) // 2
        good, bad = (middle, bad) if holds(middle) else (good, middle)
    return float(grid[good]), False


def write_table(path, records, switch_vds):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["device", "cell", "model", "w_um", "l_um"]
                        + [column for quantity in soa.QUANTITIES for column in (f"{quantity}_v", f"{quantity}_where")]
                        + ["on_vds_v", "on_vds_where", "beyond"])
        for name in sorted(records):
            record = records[name]
            device = record.device
            on_vds = on_vds_of(switch_vds, name)
            writer.writerow([name, device.cell, device.model, f"{device.width_um:.4g}", f"{device.length_um:.4g}"]
                            + [item for quantity in soa.QUANTITIES
                               for item in (f"{record.worst[quantity]:.4f}", record.where[quantity])]
                            + ["" if on_vds is None else f"{on_vds:.4f}", switch_vds.get(name, (0, ""))[1]]
                            + ["; ".join(RATING.breaches(device, record.worst, on_vds))])


def report_exemptions(exemptions, records):
    """Each switch the length rule would take: exempt with its figure and where, or denied."""
    counts = {verdict: sum(entry[0] == verdict for entry in exemptions.values())
              for verdict in ("exempt", "over", "never on")}
    print(f"length exemption of the RF switches, on-state |VDS| under {SWITCH_ON_VDS_MAX_V:g} V over every run: "
          f"{counts['exempt']} exempt, {counts['over']} denied at or over it, {counts['never on']} denied with no "
          f"figure")
    for name in sorted(exemptions, key=lambda name: (exemptions[name][0] != "exempt", name)):
        verdict, value, where = exemptions[name]
        if verdict == "exempt":
            print(f"  exempt  {describe(records[name])}: {value:.4f} V at {where}")
        elif verdict == "over":
            print(f"  denied  {describe(records[name])}: {value:.4f} V at {where}")
        else:
            print(f"  denied  {describe(records[name])}: never on in any run, no figure")


def describe(record):
    device = record.device
    return f"{device.name} ({device.cell}, {device.model}, L {device.length_um:g} um)"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--power-dbm", type=float, default=p1db.ABSOLUTE_MAX_INPUT_DBM,
                        help="input of the chain run in place of the absolute maximum")
    parser.add_argument("--search-dbm", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="chain runs only: highest input, in 0.5 dB steps, that adds no breach")
    args = parser.parse_args()
    corner = chain.Corner()

    if args.search_dbm:
        power, top = search(corner, *args.search_dbm)
        if top:
            print(f"no breach up to the top of the search, {power:g} dBm")
        chain.print_figures({"rf_max_input_dbm": power})
        return

    # ---- chain at the absolute maximum input --------------------------------
    totals, switch_vds = {}, {}
    started = clock.time()
    bench = ChainBench(corner, "soa.log")
    run = bench.run(args.power_dbm, totals, switch_vds)
    print(f"chain: one {p1db.FREQUENCY / 1e9:g} GHz tone at {args.power_dbm:g} dBm, {len(bench.devices)} MOS "
          f"devices, {CHAIN_CYCLES} cycles a state, the last {KEPT_CYCLES} kept, {clock.time() - started:.0f} s")
    for group, words in (("atten", "attenuator"), ("line", "line")):
        print(f"chain {words} nodes: lowest {run.low[group][0]:.3f} V at {run.low[group][1]}, "
              f"highest {run.high[group][0]:.3f} V at {run.high[group][1]}")
    loud = input_breaches(run, bench.rf)
    print(f"chain: {len(loud)} devices of the RF path beyond a limit with the input that they hold without it")
    report(loud, run.records)

    # ---- main transient with the decoder --------------------------------------
    started = clock.time()
    macro = macro_run(bench.core, corner, totals, bench.thresholds, switch_vds)
    bench.core.session.close()
    print(f"main: {clock.time() - started:.0f} s")
    unmatched = {macro_name(device) for device in bench.devices} - {device.name for device in macro}
    if unmatched:
        raise MeasurementError(f"{len(unmatched)} devices of the chain deck are not in the macro deck, "
                               f"for example {sorted(unmatched)[0]}")

    # ---- verdict --------------------------------------------------------------
    if not switch_vds:
        raise MeasurementError("no RF switch was on in any run")
    over = beyond(totals, switch_vds)
    path = corner.folder / "soa_devices.csv"
    write_table(path, totals, switch_vds)
    print(f"{len(totals)} devices, table in {path}")
    for quantity in soa.QUANTITIES:
        worst = max(totals.values(), key=lambda record: magnitude(quantity, record.worst[quantity]))
        print(f"worst {LABELS[quantity]}: {worst.worst[quantity]:.3f} V at {describe(worst)}, {worst.where[quantity]}")
    print(f"{len(over)} devices beyond a limit over both runs:")
    report(over, totals)
    exemptions = soa.length_exemptions({name: record.device for name, record in totals.items()}, switch_vds, RATING)
    report_exemptions(exemptions, totals)
    exempt_count, exempt_vds_max = soa.exempt_summary(exemptions)
    widest = max(switch_vds, key=lambda name: switch_vds[name][0])
    print(f"largest |VDS| of an RF switch while its VGS is over its threshold: {switch_vds[widest][0]:.4f} V "
          f"at {describe(totals[widest])}, {switch_vds[widest][1]}")
    cells = {}
    for name, (value, where) in switch_vds.items():
        cell = totals[name].device.cell
        if value > cells.get(cell, (0.0,))[0]:
            cells[cell] = (value, name, where)
    for cell, (value, name, where) in sorted(cells.items()):
        print(f"  {cell}: {value:.4f} V at {name}, {where}")

    figures = {
        "devices_over_rating": len(over),
        "rf_over_rating": len(loud),
        "vgs_worst_v": max(abs(record.worst["vgs"]) for record in totals.values()),
        "vgd_worst_v": max(abs(record.worst["vgd"]) for record in totals.values()),
        "vds_worst_v": max(abs(record.worst["vds"]) for record in totals.values()),
        "forward_worst_v": max(record.worst["forward"] for record in totals.values()),
        "switch_on_vds_max_v": switch_vds[widest][0],
        "switch_exempt_count": exempt_count,
        "switch_exempt_vds_max_v": exempt_vds_max,
        "chain_input_dbm": args.power_dbm,
        "chain_atten_node_min_v": run.low["atten"][0],
        "chain_atten_node_max_v": run.high["atten"][0],
        "chain_line_node_min_v": run.low["line"][0],
        "chain_line_node_max_v": run.high["line"][0],
    }
    chain.print_figures(figures)


if __name__ == "__main__":
    chain.run_bench("soa", main)
