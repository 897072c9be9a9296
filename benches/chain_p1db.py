#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chain_p1db.py  input 1 dB compression of the chain at 2 GHz
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from aligner import chain, p1db, soa, trim  # noqa: E402

# The sweep ends at the absolute maximum input, where no device leaves its rating.
TOP_DBM = p1db.ABSOLUTE_MAX_INPUT_DBM
POWERS_DBM = [pin for pin in (-10, 0, 6, 9, 11, 12, 13, 14, 15, 16, 17, 18, 20) if pin < TOP_DBM] + [TOP_DBM]
SCHEMATICS = ["spice/at_core.spice"]


def main():
    corner = chain.Corner()
    # At code 16 every unit is on and V_TRIM reaches no varactor, so the trim
    # code does not bear on the figure: the reset code is held, with no search.
    deck = chain.core_deck(corner, ports=False, extra=p1db.PORTS)
    power = chain.Core(corner, deck, "chain_p1db.log")
    session = power.session
    power.at_corner()
    power.set_codes(16, 0, trim.RESET_TRIM)

    # nodes of the attenuator's switches and of the line, for the extremes at the top
    devices = soa.deck_parts(deck, [chain.ROOT / name for name in SCHEMATICS], models=(corner.header,))
    line = chain.core_line(corner)
    groups = {"atten": soa.switch_nodes(devices),
              "line": sorted({node for _, positive, negative in line.nodes for node in (positive, negative)})}
    probes = ["inp_port", "inn_port", "outp_port", "outn_port"] + groups["atten"] + groups["line"]
    soa.save_nodes(session, sorted(set(probes)))

    pout = []
    for pin in POWERS_DBM:
        p1db.set_source(session, pin)
        session.run("tran 5p 6n 0 5p")
        time, waves = soa.node_waves(session, sorted(set(probes)))
        v_out = waves["outp_port"] - waves["outn_port"]
        last = time >= 4e-9
        pout.append(float(p1db.tone_power_dbm(v_out[last], time[last], p1db.FREQUENCY, 100.0)))
        if pin == TOP_DBM:
            extremes = {group: soa.extremes(waves, nodes, last) for group, nodes in groups.items()}
        session.command("destroy all")
    print("power sweep (dBm in, dBm out): " + ", ".join(f"{a:g}: {b:.2f}" for a, b in zip(POWERS_DBM, pout)))
    for group, words in (("atten", "attenuator"), ("line", "line")):
        (low, low_node), (high, high_node) = extremes[group]
        print(f"{words} nodes at {TOP_DBM:g} dBm, last 4 of 12 cycles: lowest {low:.3f} V at {low_node}, "
              f"highest {high:.3f} V at {high_node}")

    point = p1db.input_p1db(POWERS_DBM, pout)
    figures = {"trim_code": trim.RESET_TRIM, "gain_db": pout[0] - POWERS_DBM[0],
               "p1db_in_dbm": point if point is not None else POWERS_DBM[-1], "top_in_dbm": TOP_DBM,
               "atten_node_min_v": extremes["atten"][0][0], "atten_node_max_v": extremes["atten"][1][0],
               "line_node_min_v": extremes["line"][0][0], "line_node_max_v": extremes["line"][1][0]}
    if point is None:
        print(f"no 1 dB compression up to {POWERS_DBM[-1]:g} dBm, the absolute maximum input; "
              f"the figure is the top of the sweep")
    chain.print_figures(figures)
    session.close()


if __name__ == "__main__":
    chain.run_bench("chain_p1db", main)
