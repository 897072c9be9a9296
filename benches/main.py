#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# main.py  whole macro with the decoder acting, delay from tones
# ---------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from aligner import chain, twotone  # noqa: E402
from aligner.errors import MeasurementError  # noqa: E402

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
TWO_TONES = "(sin(2 * pi * 1.95e9 * time) + sin(2 * pi * 2.05e9 * time))"
THERMOMETER = [f"xdut.th{k}" for k in range(16)]


def tone_amplitude(power_dbm):
    """Open-circuit amplitude a line of one tone with this available power from 100 ohm differential."""
    return math.sqrt(200 * 10 ** (power_dbm / 10) / 1000)


def search_trim(corner):
    """Production search at 27 C and 3.3 V, then the string's levels at the corner's own condition."""
    core = chain.Core(corner, chain.core_deck(corner), "main_trim.log")
    chosen, _, _ = core.production_trim(0)
    core.at_corner()
    core.set_codes(0, 0, chosen)
    # The decoder's outputs are unknown in the first operating point, and the string's
    # nodes settle over microseconds, so their levels at the held code are preset.
    preset = {f"xdut.xcore.{node}": core.node(f"xdut.{node}") for node in ("vtrim", "vcmd", "vcma")}
    return core, chosen, preset


def one_tone(deck, frequency_hz, phase_deg):
    """The macro deck with its two tones replaced by one, behind the same source, coupling and gate."""
    if deck.count(TWO_TONES) != 2:
        raise MeasurementError("the macro deck's tone sources are not in the expected form")
    return deck.replace(TWO_TONES, f"sin(2 * pi * {frequency_hz:.9g} * time + {math.radians(phase_deg):.9g})")


def check_thermometer(time, wave, windows, codes, vddl):
    """Every window must see the decoder's outputs at its code's thermometer."""
    if len(windows) != len(codes):
        raise MeasurementError(f"{len(windows)} windows for {len(codes)} codes")
    for end, code in zip(windows, codes):
        inside = (time >= (end - chain.WINDOW_NS) * 1e-9) & (time <= end * 1e-9)
        if not inside.any():
            raise MeasurementError(f"no time point in the window ending at {end:g} ns")
        wrong = [k for k, node in enumerate(THERMOMETER)
                 if not (np.all(wave[node][inside] > 0.9 * vddl) if k < code
                         else np.all(wave[node][inside] < 0.1 * vddl))]
        if wrong:
            raise MeasurementError(f"window ending at {end:g} ns: outputs TH{', TH'.join(map(str, wrong))} "
                                   f"do not match code {code}")


def small_signal(core, chosen, frequency_hz):
    """Group delay at 2 GHz in ps and the S21 phase at the tone in degrees, at codes 0 and 16."""
    found = {}
    for code in (0, 16):
        delay, network = core.delay_ps(code, 0, chosen)
        index = int(np.argmin(np.abs(network.f - frequency_hz)))
        if abs(network.f[index] - frequency_hz) > 1e-6 * frequency_hz:
            raise MeasurementError(f"no point at {frequency_hz / 1e9:g} GHz in the sweep")
        found[code] = (float(delay), math.degrees(np.angle(network.s[index, 1, 0])))
    return found


def fundamental(time, signal, frequency_hz, end_ns):
    """Phasor of the tone over the whole periods that fit in the window ending at end_ns."""
    length = math.floor(chain.WINDOW_NS * 1e-9 * frequency_hz) / frequency_hz
    end = end_ns * 1e-9
    if time[0] > end - length or time[-1] < end:
        raise MeasurementError(f"the transient does not cover the window ending at {end_ns:g} ns")
    grid = np.linspace(end - length, end, round(length / twotone.GRID_S) + 1)
    return twotone.phasors(grid, np.interp(grid, time, signal), (frequency_hz,))[0]


def phase_lag_turns(ratio, frequency_hz, delay_ps):
    """Phase lag from input to output in turns, unwrapped about a known delay."""
    # The lag is known only modulo a turn, and code 16 sits near half a turn at 2 GHz.
    # Whole turns are taken from the small-signal group delay, which the phase delay
    # follows to well within half a period (244 ps).
    lag = -np.angle(ratio) / (2 * np.pi)
    return lag + round(frequency_hz * delay_ps * 1e-12 - lag)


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


def tone_windows(frequency_hz, time, v_in, v_out, windows, codes, reference, chosen):
    """Phase, phase delay and gain of the one tone in each window."""
    lags, gains = [], []
    for end, code in zip(windows, codes):
        source, output = fundamental(time, v_in, frequency_hz, end), fundamental(time, v_out, frequency_hz, end)
        if abs(source) < 1e-9 or abs(output) < 1e-6 * abs(source):
            raise MeasurementError(f"no tone in the window ending at {end:g} ns")
        ratio = output / source
        lags.append(phase_lag_turns(ratio, frequency_hz, reference[code][0]))
        # transducer gain: twice the output over the open-circuit source, S21 when matched
        gains.append(20 * math.log10(2 * abs(ratio)))
    delays = [1e12 * lag / frequency_hz for lag in lags]
    print(f"window phases at {frequency_hz / 1e9:g} GHz: " + ", ".join(
        f"code {c}: {-360 * lag:.3f} deg, {d:.2f} ps, {g:.3f} dB" for c, lag, d, g in zip(codes, lags, delays, gains)))

    # Phases go out to 0.1 mdeg, finer than the usual four digits: a group delay taken
    # over 100 MHz from two runs reads 0.1 deg as 2.8 ps.
    fine = {
        "phase_code0_deg": -360 * lags[0],
        "phase_code16_deg": -360 * lags[1],
        "phase_return_deg": -360 * (lags[2] - lags[0]),
        "phase_delay_code0_ps": delays[0],
        "phase_delay_code16_ps": delays[1],
    }
    for name, value in fine.items():
        print(f"{name} = {value:.4f}")
    chain.print_figures({"trim_code": chosen, "gain_code0_db": gains[0], "gain_code16_db": gains[1]})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--walk", action="store_true", help="sixteen single-code updates")
    parser.add_argument("--power-dbm", type=float, help="available power of each tone, in place of -10 dBm")
    parser.add_argument("--tone-ghz", type=float, help="one tone at this frequency in place of the two")
    parser.add_argument("--tone-phase-deg", type=float, default=0.0, help="start phase of the one tone")
    args = parser.parse_args()
    walk = args.walk
    if walk and args.tone_ghz is not None:
        parser.error("--tone-ghz runs the codes 0 and 16 strobes only, not --walk")
    if args.tone_phase_deg and args.tone_ghz is None:
        parser.error("--tone-phase-deg needs --tone-ghz")
    amplitude = AMPLITUDE if args.power_dbm is None else tone_amplitude(args.power_dbm)
    corner = chain.Corner()
    if args.tone_ghz is not None:
        power = -10 if args.power_dbm is None else args.power_dbm
        print(f"tone: {args.tone_ghz:g} GHz alone at {power:g} dBm, {amplitude:.4g} V open-circuit a line, "
              f"start phase {args.tone_phase_deg:g} deg")
    elif args.power_dbm is not None:
        print(f"tones: {args.power_dbm:g} dBm each, {amplitude:.4g} V open-circuit a line")

    core, chosen, preset = search_trim(corner)
    schedule, strobes, windows, stop = plan(corner, chosen, walk)
    deck = chain.macro_deck(corner, schedule, windows, amplitude, preset)
    if args.tone_ghz is not None:
        reference = small_signal(core, chosen, args.tone_ghz * 1e9)
        for code, (delay, phase) in reference.items():
            print(f"small signal at code {code}: group delay {delay:.2f} ps, "
                  f"S21 phase at {args.tone_ghz:g} GHz {phase:.3f} deg")
        deck = one_tone(deck, args.tone_ghz * 1e9, args.tone_phase_deg)
    probes = PROBES + THERMOMETER
    core.reload(deck)
    session = core.session
    session.command("save " + " ".join(f"v({node})" for node in probes))
    session.run(f"tran 10p {stop}n 0 1n")
    time = session.vector("time").real
    wave = {node: session.vector(f"v({node})").real for node in probes}
    v_in, v_out = wave["sp1"] - wave["sn1"], wave["outp_port"] - wave["outn_port"]
    print(f"transient: {len(time)} time points to {stop:.0f} ns")

    # A lost co-simulation output must fail the run rather than bend a delay.
    codes = [0] + [code for _, code in strobes]
    check_thermometer(time, wave, windows, codes, corner.vddl)
    print(f"decoder outputs match the code in all {len(windows)} windows")
    if args.tone_ghz is not None:
        tone_windows(args.tone_ghz * 1e9, time, v_in, v_out, windows, codes, reference, chosen)
        session.close()
        return

    # ---- delay in each window ----------------------------------------------
    delays = [chain.window_delay_ps(time, v_in, v_out, end) for end in windows]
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
