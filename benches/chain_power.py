#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chain_power.py  static power after reset, clock stopped, no RF
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from aligner import chain  # noqa: E402
from aligner.errors import MeasurementError  # noqa: E402

STOP_US = 5.0
# Supplies are read over the last microsecond, long after the reset edge.
AVERAGE_FROM_US = 4.0
TERMINATIONS = [
    "csp inp inp_port 50p", "csn inn inn_port 50p", "rsp inp_port 0 50", "rsn inn_port 0 50",
    "cop outp outp_port 50p", "con outn outn_port 50p", "rlp outp_port 0 50", "rln outn_port 0 50",
]


def deck(corner):
    schedule = chain.Schedule(corner.vddl)
    schedule.set("RST_N", 20.0, 1)
    pins = " ".join(pin.lower() for pin in chain.INPUTS[:3] + chain.DCODE + chain.ACODE + chain.TCODE)
    return "\n".join([
        "* aligner static power",
        chain.includes(corner, control=True),
        *chain.supplies(corner),
        *[schedule.source(pin) for pin in chain.INPUTS],
        *TERMINATIONS,
        f"xdut inp inn outp outn vdd vddl 0 vref {pins} code_err aligner",
        "cerr code_err 0 10f",
        ".option method=gear reltol=1e-4",
        ".end",
    ])


def average(time, values, start):
    keep = time >= start
    if keep.sum() < 2:
        raise MeasurementError("the transient does not reach the averaging interval")
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def main():
    corner = chain.Corner()
    session = chain.open_session(corner, "chain_power.log")
    session.load(deck(corner))
    session.command("save v(vdd) v(vddl) v(vrefs) i(vdd) i(vddl) i(vrefs)")
    session.run(f"tran 1n {STOP_US}u")
    time = session.vector("time").real
    start = AVERAGE_FROM_US * 1e-6
    figures = {}
    total = 0.0
    for name, source in (("vdd", "vdd"), ("vddl", "vddl"), ("vref", "vrefs")):
        current = -average(time, session.vector(f"i({source})").real, start)
        power = current * average(time, session.vector(f"v({source})").real, start)
        figures[f"{name}_ua"] = current * 1e6
        total += power
    figures["static_uw"] = total * 1e6
    chain.print_figures(figures)
    session.close()


if __name__ == "__main__":
    chain.run_bench("chain_power", main)
