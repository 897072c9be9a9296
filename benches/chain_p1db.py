#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chain_p1db.py  input 1 dB compression of the chain at 2 GHz
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from aligner import chain, p1db, trim  # noqa: E402

FREQUENCY = 2e9
POWERS_DBM = [-10, 0, 6, 9, 11, 12, 13, 14, 15, 16, 17, 18, 20]
PORTS = """
* 2 GHz source, 50 ohm a line, and 50 ohm loads, all AC-coupled
vsp sp 0 dc 0 sin(0 0.1 2e9)
vsn sn 0 dc 0 sin(0 -0.1 2e9)
rsp sp inp_port 50
rsn sn inn_port 50
csp inp_port inp 50p
csn inn_port inn 50p
cop outp outp_port 50p
con outn outn_port 50p
rlp outp_port 0 50
rln outn_port 0 50
"""


def main():
    corner = chain.Corner()
    # At code 16 every unit is on and V_TRIM reaches no varactor, so the trim
    # code does not bear on the figure: the reset code is held, with no search.
    power = chain.Core(corner, chain.core_deck(corner, ports=False, extra=PORTS), "chain_p1db.log")
    session = power.session
    power.at_corner()
    power.set_codes(16, 0, trim.RESET_TRIM)
    session.command("save v(inp_port) v(inn_port) v(outp_port) v(outn_port)")
    pout = []
    for pin in POWERS_DBM:
        # available power of a 100 ohm differential source: a^2 / 200 with a the amplitude a line
        amplitude = np.sqrt(200 * 1e-3 * 10 ** (pin / 10))
        session.command(f"alter @vsp[sin] = [ 0 {amplitude:.6g} {FREQUENCY:g} ]")
        session.command(f"alter @vsn[sin] = [ 0 {-amplitude:.6g} {FREQUENCY:g} ]")
        session.run("tran 5p 6n 0 5p")
        time = session.vector("time").real
        v_out = session.vector("v(outp_port)").real - session.vector("v(outn_port)").real
        last = time >= 4e-9
        pout.append(float(p1db.tone_power_dbm(v_out[last], time[last], FREQUENCY, 100.0)))
        session.command("destroy all")
    print("power sweep (dBm in, dBm out): " + ", ".join(f"{a}: {b:.2f}" for a, b in zip(POWERS_DBM, pout)))
    point = p1db.input_p1db(POWERS_DBM, pout)
    figures = {"trim_code": trim.RESET_TRIM, "gain_db": pout[0] - POWERS_DBM[0],
               "p1db_in_dbm": point if point is not None else POWERS_DBM[-1]}
    if point is None:
        print(f"no 1 dB compression up to {POWERS_DBM[-1]} dBm; the figure is the top of the sweep")
    chain.print_figures(figures)
    session.close()


if __name__ == "__main__":
    chain.run_bench("chain_p1db", main)
