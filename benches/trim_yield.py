#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_yield.py  production trim of one mismatch sample
# ---------------------------------------------------------------------------

import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from aligner import chain, model, trim  # noqa: E402
from aligner.errors import MeasurementError  # noqa: E402

REFERENCE_ATTEN = 0
UNIT_FIELDS = ("c_on", "r_on", "c_off", "r_off")
KIT_MISMATCH = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim"}


class TrimmedChain(model.ModelChain):
    """Model chain whose deck is reloaded for each trim code; the compiled models stay loaded."""

    def reload(self, cells):
        self.session.command("remcirc")
        self.session.load(cells.deck())
        self.state = None


# ===========================================================================
# one fixture a varactor unit
# ===========================================================================

def unit_fixtures(cells, level):
    """Each unit with its own leaf instances, so each gets its own draw, on one S/D node."""
    lines = []
    for k, (name, nodes, unit_control, leaves) in enumerate(cells.units):
        lines += [f"* {name}: " + ", ".join(f"{count} {leaf}" for leaf, count in leaves.items()),
                  f"vu{k}p u{k}p 0 dc {level['vcmd']:.6g} ac 1",
                  f"vu{k}n u{k}n 0 dc {level['vcmd']:.6g} ac 1 180",
                  f"vu{k}s u{k}s 0 dc 0"]
        index = 0
        for leaf, count in leaves.items():
            for _ in range(count):
                lines.append(f"xu{k}_{index} u{k}p u{k}n u{k}s 0 {leaf}")
                index += 1
    return lines


def nominal(lines):
    """Fixture lines with the kit's mismatch turned off in every kit device placed directly.

    A two-port fixture measures each end on its own instance, so under mismatch
    the two columns of its Y matrix come from different draws and the terminal
    conductances of a 7.8 ohm switch come out at hundreds of uS either sign.
    Those parts are kept nominal; the varactor units carry the sample.
    """
    out = []
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] == "x" and KIT_MISMATCH & set(tokens) and "mm_ok" not in line:
            line += " mm_ok=0"
        out.append(line)
    return out


def unit_admittances(session, count):
    """Admittance a line of each unit, the mean of its P and N halves, at the model's three frequencies."""
    session.run(f"ac lin 3 {model.F0 - model.HALF_SPAN:g} {model.F0 + model.HALF_SPAN:g}")
    frequency = session.vector("frequency").real
    if not np.allclose(frequency, [model.F0 - model.HALF_SPAN, model.F0, model.F0 + model.HALF_SPAN]):
        raise MeasurementError(f"unit fixtures ran at {frequency} Hz")
    found = []
    for k in range(count):
        into_p = -np.asarray(session.vector(f"vu{k}p#branch"), complex)
        into_n = -np.asarray(session.vector(f"vu{k}n#branch"), complex)
        found.append((into_p - into_n) / 2)
    session.command("destroy all")
    return found


def measure_units(session, cells, levels):
    """Series RC of each unit on and off, at the held levels of each trim code."""
    count = len(cells.units)
    values = {}
    for trim_code, level in levels.items():
        for k in range(count):
            session.command(f"alter vu{k}p dc={level['vcmd']:.6g}")
            session.command(f"alter vu{k}n dc={level['vcmd']:.6g}")
        by_state = {}
        for state, sd_level in (("on", 0.0), ("off", level["vtrim"])):
            for k in range(count):
                session.command(f"alter vu{k}s dc={sd_level:.6g}")
            by_state[state] = unit_admittances(session, count)
        values[trim_code] = {}
        for k, (name, _, _, _) in enumerate(cells.units):
            unit = {}
            for state in ("on", "off"):
                found = model.series_rc(by_state[state][k])
                unit[f"c_{state}"], unit[f"r_{state}"] = found["c"], found["r"]
            values[trim_code][name] = unit
    return values


# ===========================================================================
# bench
# ===========================================================================

def main():
    corner = chain.Corner()
    model.require_built()
    condition = (corner.temp, corner.vdd, corner.vddl)
    production = (chain.PRODUCTION["temp"], chain.PRODUCTION["vdd"], chain.PRODUCTION["vddl"])
    # One set of fixtures serves the search and the check, so the corner must
    # be the production condition itself.
    if condition != production:
        raise MeasurementError(f"corner {corner.name} is not at the production condition {production}")
    core = chain.Core(corner, chain.core_deck(corner), "trim_yield.log")
    core.at_production()

    # ---- transistor chain, its own draw -----------------------------------------
    t_chosen, t_ranges, t_search_misses = trim.search(lambda t, code: core.delay_ps(code, REFERENCE_ATTEN, t)[0])
    t_delays = [core.delay_ps(code, REFERENCE_ATTEN, t_chosen)[0] for code in trim.DELAY_CODES]
    t_steps, t_check_misses = trim.check(t_delays, t_chosen)
    t_misses = t_search_misses + t_check_misses
    print("transistor chain, its own draw:")
    trim.report(t_ranges, t_chosen, t_misses, lambda text: print("  " + text))

    # ---- held levels at every trim code ------------------------------------------
    levels = {code: model.held_levels(core, code, REFERENCE_ATTEN) for code in trim.TRIM_CODES}
    print("held levels by trim code: V_TRIM (V) " + ", ".join(f"{code}: {level['vtrim']:.4f}"
                                                            for code, level in levels.items()))
    vcmd = [level["vcmd"] for level in levels.values()]
    print(f"held levels by trim code: V_CMD {min(vcmd):.4f} to {max(vcmd):.4f} V")

    # ---- fixtures, the units under the sample's mismatch ----------------------------
    # The other parts are measured once, at the reset code's levels.
    cells = model.Model(corner, levels[trim.RESET_TRIM])
    deck = "\n".join(["* model parameter fixtures, one fixture a varactor unit", f".include {corner.header}",
                      f".include {corner.netlist}", "", *nominal(cells.fixtures.lines), "",
                      *unit_fixtures(cells, levels[trim.RESET_TRIM]), ".end"])
    core.reload(deck)
    core.session.command(f"option temp={corner.temp}")
    cells.measure(core.session)
    for text in cells.summary()[4:]:
        print(text)
    units = measure_units(core.session, cells, levels)

    print(f"unit off capacitance at trim {trim.RESET_TRIM} (fF): "
          + " ".join(f"{units[trim.RESET_TRIM][name]['c_off'] * 1e15:.2f}" for name, _, _, _ in cells.units))

    # ---- production procedure on the model ----------------------------------------
    loaded = {"trim": None, "chain": None}

    def at_trim(code):
        if loaded["trim"] == code:
            return loaded["chain"]
        for name in units[code]:
            cells.values[("unit", name)] = units[code][name]
        if loaded["chain"] is None:
            loaded["chain"] = TrimmedChain(corner, core.session, cells)
        else:
            loaded["chain"].reload(cells)
        loaded["trim"] = code
        return loaded["chain"]

    chosen, ranges, search_misses = trim.search(lambda t, code: at_trim(t).delay_ps(code, REFERENCE_ATTEN)[0])
    delays = [at_trim(chosen).delay_ps(code, REFERENCE_ATTEN)[0] for code in trim.DELAY_CODES]
    steps, check_misses = trim.check(delays, chosen)
    misses = search_misses + check_misses
    core.session.close()

    print(f"model, sample seed {corner.seed or 'none'}:")
    trim.report(ranges, chosen, misses, lambda text: print("  " + text))
    print("  delays (ps): " + " ".join(f"{value:.2f}" for value in delays))
    print("  steps (ps): " + " ".join(f"{value:.2f}" for value in steps))

    record = {
        "seed": corner.seed, "corner": corner.name,
        "model": {"trim_code": chosen, "ranges_ps": ranges, "delays_ps": delays, "steps_ps": steps,
                  "misses": misses},
        "transistors": {"trim_code": t_chosen, "ranges_ps": t_ranges, "delays_ps": t_delays, "steps_ps": t_steps,
                        "misses": t_misses},
        "vtrim_v": {code: level["vtrim"] for code, level in levels.items()},
        "units": {code: {name: {field: unit[field] for field in UNIT_FIELDS} for name, unit in by_name.items()}
                  for code, by_name in units.items()},
    }
    (corner.folder / "trim_yield.json").write_text(json.dumps(record, indent=1))

    chain.print_figures({
        "trim_code": chosen,
        "untrimmed_range_ps": ranges[trim.RESET_TRIM],
        "trimmed_range_ps": delays[-1] - delays[0],
        "step_max_ps": max(steps),
        "misses": len(misses),
        "transistor_trim_code": t_chosen,
        "transistor_untrimmed_range_ps": t_ranges[trim.RESET_TRIM],
        "transistor_trimmed_range_ps": t_delays[-1] - t_delays[0],
        "transistor_step_max_ps": max(t_steps),
        "transistor_misses": len(t_misses),
    })


if __name__ == "__main__":
    chain.run_bench("trim_yield", main)
