#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# line_design.py  grading and placement of the delay line units
# ---------------------------------------------------------------------------

import argparse
import itertools
import os
import pathlib
import pickle
import re
import shutil
import subprocess
import sys

import numpy as np
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from aligner import chain, fault_patch, ladder, model  # noqa: E402
from aligner.errors import MeasurementError  # noqa: E402
from aligner.session import Session  # noqa: E402

CONFIG = "signoff/aligner.toml"
OUT = ROOT / "build" / "line_design"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
PRODUCTION = ("--at", "temp=27", "--at", "vdd=3.3")
SWEEP = "lin 41 1e9 3e9"
OFF_LEVELS = np.round(np.arange(0.40, 1.2001, 0.01), 3)
STATES = 32
TARGET_PS = 68.0
FLOOR_PS = 60.0
PORT_C = 1e-9
TRIM_CODES = 8

# search space
INDUCTANCES = (2.8e-9,)
MARGINS = (0.10,)
L0_SLICES = (0,)
LEVEL_TT = 0.76
REFINED = 4
UNIT_MAX = 16
Z_FLOOR = 41.0
Z_CEILING = 59.0

LEVELS = ["build/xschem/dl_var.spice", "build/xschem/dl_var4.spice", "build/xschem/trim.spice",
          "build/xschem/tsel_drv.spice", "spice/trim_top.spice"]


# ===========================================================================
# ngspice inputs
# ===========================================================================

def signoff_run(corner, production):
    """The attenuator's own bench at the corner, which leaves its header and extracted core."""
    label = f"{corner}_production" if production else corner
    folder = OUT / label
    command = ["signoff", "sim", CONFIG, "atten_sp", "--corner", corner, "-j", "1", "--out", str(folder)]
    if production:
        command += list(PRODUCTION)
    environment = dict(os.environ, PATH=f"{ROOT / '.venv' / 'bin'}:{os.environ['PATH']}")
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (OUT / f"{label}.log").write_text(done.stdout + done.stderr)
    runs = sorted((folder / "spec" / "atten_sp").glob("*/run.sp"))
    if done.returncode != 0 or len(runs) != 1:
        raise MeasurementError(f"signoff sim atten_sp at {label} failed, see {OUT / (label + '.log')}")
    return runs[0].parent


def header_of(run_folder):
    """The corner's model lines and condition, as the sign-off tool wrote them."""
    lines = []
    for line in (run_folder / "run.sp").read_text().splitlines():
        if line.startswith(".include cells.spice"):
            break
        lines.append(line)
    if not any(line.startswith(".temp") for line in lines) or not any(".lib" in line for line in lines):
        raise MeasurementError(f"{run_folder / 'run.sp'} has no corner header")
    text = "\n".join(lines)
    temp = float(re.search(r"^\.temp\s+(\S+)", text, re.M).group(1))
    vdd = float(re.search(r"^\.param vdd=(\S+)", text, re.M).group(1))
    return lines, temp, vdd


# drive rail as the regulator holds it (the core testbenches' source)
RAIL = f"bvdrv vdrv 0 v = min(v(vdd), {chain.RAIL_GAIN:.6f} * {{vref}})"


def attenuator_deck(header, cells, vcma):
    lines = ["* attenuator core, 32 states", *header[1:], f".include {cells}",
             *[f"v{k} p{k} 0 dc 0 ac 1 portnum {k} z0 50" for k in range(1, 5)],
             f"cc1 p1 inp {PORT_C}", f"cc2 p2 outp {PORT_C}", f"cc3 p3 inn {PORT_C}", f"cc4 p4 outn {PORT_C}",
             "vdd vdd 0 {vdd}", "vddl vddl 0 {vddl}", RAIL, f"vcm vcms 0 {vcma:.5g}", "rcm vcms vcma 500",
             "ccm vcma 0 20p", *[f"va{k} a{k} 0 0" for k in range(5)],
             "xdut inp inn outp outn a0 a1 a2 a3 a4 vcma vdrv vddl 0 at_core",
             ".option method=gear reltol=1e-4", ".end"]
    return "\n".join(lines)


def attenuator_sweeps(session, header, cells, vcma, vddl):
    """Half-circuit ABCD of the core in each state, its 1 nF port capacitors taken off."""
    session.command("remcirc", check=False)
    session.load(attenuator_deck(header, cells, vcma))
    found = {}
    for state in range(STATES):
        for k in range(5):
            session.command(f"alter va{k} dc={vddl if state >> k & 1 else 0}")
        session.run(f"sp {SWEEP}")
        frequency = session.vector("frequency").real
        s = np.zeros((len(frequency), 4, 4), complex)
        for i in range(4):
            for j in range(4):
                s[:, i, j] = session.vector(f"s_{i + 1}_{j + 1}")
        session.command("destroy all")
        # differential mode of INP/INN to OUTP/OUTN, 100 ohm, which is the 50 ohm half circuit
        p = [0, 2, 1, 3]
        s = s[:, p][:, :, p]
        sdd = 0.5 * np.array([[s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1],
                               s[:, 0, 2] - s[:, 0, 3] - s[:, 1, 2] + s[:, 1, 3]],
                              [s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1],
                               s[:, 2, 2] - s[:, 2, 3] - s[:, 3, 2] + s[:, 3, 3]]]).transpose(2, 0, 1)
        port = ladder.series(1 / (1j * 2 * np.pi * frequency * PORT_C))
        inverse = np.linalg.inv(port)
        found[state] = inverse @ ladder.from_s(sdd) @ inverse
    return frequency, found


def fixture_deck(header):
    """Slices on and over a grid of off levels under V_CMD, the kit's capacitors and the string."""
    lines = ["* line part fixtures", *header[1:], *[f".include {ROOT / name}" for name in LEVELS],
             "vdd vdd 0 dc {vdd}", "vrefs vrefs 0 dc {vref}", "rref vrefs vref 1k", RAIL,
             "vt0 t0 0 dc 0", "vt0b t0b vdrv dc 0", "vt1 t1 0 dc 0", "vt1b t1b vdrv dc 0",
             "vt2 t2 vdrv dc 0", "vt2b t2b 0 dc 0",
             "xtop vref vcmd vcma vtrim t0 t0b t1 t1b t2 t2b vdrv 0 trim_top"]
    probes = {}

    def varactor(name, leaf, level):
        # gates at V_CMD, S/D at V_CMD - level, driven differentially
        lines.extend([f"e{name}g {name}g 0 vcmd 0 1",
                      f"v{name}p {name}g {name}p dc 0 ac 1",
                      f"v{name}n {name}g {name}n dc 0 ac 1 180",
                      f"e{name}s {name}e 0 vcmd 0 1"])
        if level is None:
            lines.append(f"v{name}o {name}s 0 dc 0")
        else:
            lines.append(f"v{name}o {name}e {name}s dc {level:.4f}")
        lines.append(f"x{name} {name}p {name}n {name}s 0 {leaf}")
        probes[(leaf, level)] = f"v{name}p"

    for leaf in ladder.LEAVES:
        varactor(f"{leaf}on", leaf, None)
        for k, level in enumerate(OFF_LEVELS):
            varactor(f"{leaf}off{k}", leaf, level)

    for name, element in (("ma", "cap_cmim w=20e-6 l=20e-6"), ("mb", "cap_cmim w=60e-6 l=60e-6"),
                          ("cp", "cparasitic c=100e-15")):
        lines += [f"v{name} {name} 0 dc 0 ac 1", f"x{name} {name} 0 {element}"]
        probes[name] = f"v{name}"
    lines += ["e_b bdc 0 vcmd 0 1", "v_b bdc bp dc 0 ac 1", "xbias bp bdc 0 rppd w=0.5e-6 l=10e-6 b=0"]
    probes["bias"] = "v_b"
    lines += [".option method=gear reltol=1e-4", ".end"]
    return "\n".join(lines), probes


def fixtures(session, header):
    deck, probes = fixture_deck(header)
    session.command("remcirc", check=False)
    session.load(deck)
    session.run("op")
    string = {"vcmd": float(session.vector("vcmd").real[0]), "vcma": float(session.vector("vcma").real[0])}
    string["taps"] = [string["vcmd"] - float(session.vector(f"xtop.xtrim.tap{k}").real[0])
                      for k in range(TRIM_CODES)]
    session.command("destroy all")
    session.run(f"ac {SWEEP}")
    frequency = session.vector("frequency").real
    current = {key: -np.asarray(session.vector(f"{probe}#branch"), complex) for key, probe in probes.items()}
    session.command("destroy all")
    w = 2 * np.pi * frequency
    k = ladder.index_of(frequency, ladder.F0)
    # MIM area and perimeter terms from two squares
    ca, cb = (current[name][k].imag / w[k] for name in ("ma", "mb"))
    sa, sb = 20e-6, 60e-6
    perimeter = (ca * sb ** 2 - cb * sa ** 2) / (4 * sa * sb ** 2 - 4 * sb * sa ** 2)
    area = (ca - 4 * sa * perimeter) / sa ** 2
    # a side of the differential drive is the line's admittance to the virtual ground
    slice_on = {leaf: current[(leaf, None)] for leaf in ladder.LEAVES}
    slice_off = {leaf: np.array([current[(leaf, level)] for level in OFF_LEVELS]) for leaf in ladder.LEAVES}
    # the bias resistor's far end sits on V_CMD, an AC ground
    return frequency, slice_on, slice_off, (area, perimeter), current["cp"][k].imag / w[k] / 100e-15, \
        current["bias"], string


class Condition:
    def __init__(self, corner, production, session):
        self.corner = corner
        self.production = production
        run = signoff_run(corner, production)
        header, self.temp, self.vdd = header_of(run)
        vddl = float(re.search(r"^\.param vddl=(\S+)", "\n".join(header), re.M).group(1))
        frequency, on, off, mim, cpar, bias, self.string = fixtures(session, header)
        f_att, attenuator = attenuator_sweeps(session, header, run / "cells.spice", self.string["vcma"], vddl)
        if not np.allclose(frequency, f_att):
            raise MeasurementError("the fixtures and the attenuator ran on different sweeps")
        self.parts = ladder.Parts(frequency, on, off, OFF_LEVELS, mim, cpar, bias, attenuator, 15e-15 * cpar)

    @property
    def label(self):
        return f"{self.corner} at 27 C, 3.3 V" if self.production else f"{self.corner} at {self.temp:g} C, {self.vdd:g} V"

    def tap_level(self, tap):
        """Off level at a trim position; fractional positions interpolate between taps."""
        taps = self.string["taps"]
        k = min(int(tap), TRIM_CODES - 2)
        t = tap - k
        return (1 - t) * taps[k] + t * taps[k + 1] + getattr(self, "shift", 0.0)


# ===========================================================================
# reading and writing the line
# ===========================================================================

def read_line():
    """The line as spice/dl.spice and its cells have it."""
    dl = model.subckt(model.read_spice(ROOT / "spice" / "dl.spice"), "dl")
    coil = model.subckt(model.read_spice(ROOT / "spice" / "coil_pair.spice"), "coil_pair")
    cell = model.subckt(model.read_spice(ROOT / "spice" / "dl_cell.spice"), "dl_cell")
    lcoil, kcoil = (model.value(coil.params[name], {}) for name in ("lcoil", "kcoil"))
    cside = model.value(coil.params["cside"], {})

    def node(net):
        name = net.lower()
        if name in ("inp", "inn"):
            return "in"
        return name[:-1] if name[-1] in "pn" else name

    fixed, units, order, bottom_on_line = {}, {}, {}, None
    for element in dl.elements:
        if element.model == "dl_cell":
            params = {**cell.params, **element.params}
            side = model.value(params["wfix"], {}) if "wfix" in params else 0.0
            fixed[node(element.nodes[2])] = side
        elif element.model in ladder.LEAVES:
            sd = element.nodes[2]
            unit = units.setdefault(sd, {})
            where = node(element.nodes[0])
            unit[where] = unit.get(where, 0) + (4 if element.model == "dl_var4" else 1)
        elif element.model == "dl_drv":
            order[element.nodes[1]] = int(re.sub(r"\D", "", element.nodes[0]))
        elif element.model == "cparasitic" and "bot" in element.name:
            if element.nodes[0].startswith("inp"):
                bottom_on_line = False
            elif element.nodes[0].startswith("l0"):
                bottom_on_line = True
    if sorted(order.values()) != list(range(16)) or set(order) != set(units):
        raise MeasurementError("dl.spice does not hold 16 units with one driver each")
    ordered = [units[sd] for sd in sorted(units, key=lambda sd: order[sd])]
    return ladder.Line(lcoil, kcoil, fixed, ordered, cside=cside, bottom_on_line=bool(bottom_on_line))


def read_input_coil(inductance=None):
    """The input coil pair's values as aligner_core places it, its defaults from the coil model.

    With inductance given (L(1+k), henry), the pair is scaled to it at the same Q and winding
    capacitance a henry, for a screening run that does not write the line.
    """
    coil = model.subckt(model.read_spice(ROOT / "spice" / "coil_pair.spice"), "coil_pair")
    top = model.subckt(model.read_spice(ROOT / "spice" / "chain.spice"), "aligner_core")
    placed = [element for element in top.elements if element.name == chain.INPUT_COIL]
    if len(placed) != 1 or placed[0].model != "coil_pair":
        raise MeasurementError(f"aligner_core holds no coil_pair {chain.INPUT_COIL}")
    params = {**coil.params, **placed[0].params}
    values = {name: model.value(params[name], {}) for name in ("lcoil", "kcoil", "rcoil", "cside")}
    if inductance is not None:
        scale = inductance / (values["lcoil"] * (1 + values["kcoil"]))
        values.update(lcoil=values["lcoil"] * scale, rcoil=values["rcoil"] * scale, cside=values["cside"] * scale)
    return values


# ===========================================================================
# evaluation
# ===========================================================================

class Result:
    pass


def narrow(parts):
    """The parts at the group delay's two points and F0 alone, kept with the parts."""
    if getattr(parts, "narrowed", None) is None:
        f = parts.frequency
        keep = [ladder.index_of(f, ladder.F0 - ladder.HALF_SPAN), ladder.index_of(f, ladder.F0),
                ladder.index_of(f, ladder.F0 + ladder.HALF_SPAN)]
        parts.narrowed = ladder.Parts(
            f[keep], {leaf: y[keep] for leaf, y in parts.slice_on.items()},
            {leaf: y[:, keep] for leaf, y in parts.slice_off.items()}, parts.off_levels, parts.mim,
            parts.cparasitic, parts.bias[keep], {state: parts.entry(state)[keep] for state in parts.attenuator},
            parts.wire)
        parts.narrowed.stack = np.array([parts.narrowed.entry(state) for state in range(STATES)])
    return parts.narrowed


def delays(parts, line, atten_states, off_level):
    """Group delay in ps at every code for each state, shaped (states, 17)."""
    small = narrow(parts)
    f = small.frequency
    ends = [0, 2]
    port = ladder.coupling(f[ends])
    wire = ladder.shunt(1j * small.omega[ends] * small.wire)
    line_m = line.abcd_codes(small, off_level)[:, ends]
    atten = small.stack[list(atten_states)][:, ends]
    total = port @ atten[:, None] @ wire @ line_m[None] @ port
    s21 = ladder.to_s(total)[..., 1, 0]
    return -np.angle(s21[..., 1] / s21[..., 0]) / (2 * np.pi * (f[2] - f[0])) * 1e12


def discrete_trim(line, production):
    """Trim code as the production procedure picks it, from the string's own taps."""
    ranges = []
    for code in range(TRIM_CODES):
        d = delays(production.parts, line, [0], production.tap_level(code))[0]
        ranges.append(d[16] - d[0])
    above = [code for code in range(TRIM_CODES) if ranges[code] >= FLOOR_PS]
    if not above:
        return int(np.argmax(ranges)), ranges
    return min(above, key=lambda code: (abs(ranges[code] - TARGET_PS), code)), ranges


def evaluate(line, production, corner_condition, tap):
    """Figures of the line at one corner at a trim code, over every attenuation state."""
    r = Result()
    r.tap = tap
    parts = corner_condition.parts
    level = corner_condition.tap_level(tap)
    r.level = level
    states = list(range(STATES))
    d = delays(parts, line, states, level)
    r.delays = d
    r.range = float((d[:, 16] - d[:, 0]).min())
    steps = np.diff(d, axis=1)
    r.step_max = float(steps.max())
    r.step_min = float(steps.min())
    r.step_ratio = float((steps.max(axis=1) / steps.mean(axis=1)).max())
    r.reference_steps = steps[0]
    # match: every code at reference, every state at codes 0 and 16
    f = parts.frequency
    band = (f >= 1e9 * (1 - 1e-9)) & (f <= 3e9 * (1 + 1e-9))
    worst = [(-np.inf, None), (-np.inf, None)]
    keys = [(code, 0) for code in range(17)] + [(code, a) for code in (0, 16) for a in range(1, STATES)]
    for code, atten in keys:
        s = ladder.chain_s(parts, line, code, atten, level)
        for port in (0, 1):
            trace = ladder.db(s[band, port, port])
            if trace.max() > worst[port][0]:
                worst[port] = (float(trace.max()), (code, atten, float(f[band][np.argmax(trace)])))
    (r.s11, r.s11_at), (r.s22, r.s22_at) = worst
    k = ladder.index_of(f, ladder.F0)
    r.loss = float(-ladder.db(ladder.chain_s(parts, line, 16, 0, level)[k, 1, 0]))
    line_alone = ladder.to_s(line.abcd(parts, 16, level))
    r.line_loss = float(-ladder.db(line_alone[k, 1, 0]))
    r.nodes = {}
    r.window_miss = 0.0
    for node in ladder.NODES:
        low, high = ladder.window(line.inductance, node)
        pair = []
        for code in (0, 16):
            c = line.capacitance(parts, node, code, level)
            pair.append((c, ladder.impedance(line.inductance, node, c)))
            r.window_miss = max(r.window_miss, (low - c) / low, (c - high) / high)
        r.nodes[node] = pair
    impedances = [z for pair in r.nodes.values() for _, z in pair]
    r.z_min, r.z_max = min(impedances), max(impedances)
    return r


def report(label, r, out=print):
    out(f"{label}: trim position {r.tap:.2f}, off level {r.level * 1e3:.1f} mV, least range {r.range:.2f} ps, "
        f"steps {r.step_min:.2f} to {r.step_max:.2f} ps (largest/mean {r.step_ratio:.2f}), "
        f"S11 {r.s11:.2f} dB, S22 {r.s22:.2f} dB, chain loss {r.loss:.2f} dB, line loss {r.line_loss:.2f} dB")
    for name, (code, atten, frequency) in (("S11", r.s11_at), ("S22", r.s22_at)):
        out(f"  worst {name} at code {code}, attenuation state {atten}, {frequency / 1e9:.2f} GHz")
    out("  reference delays (ps): " + " ".join(f"{x:.2f}" for x in r.delays[0]))
    out("  node  C code 0 (fF)  Z (ohm)   C code 16 (fF)  Z (ohm)")
    for node, ((c0, z0), (c16, z16)) in r.nodes.items():
        out(f"  {node:4s}  {c0 * 1e15:13.1f}  {z0:7.1f}   {c16 * 1e15:14.1f}  {z16:7.1f}")


# ===========================================================================
# the search
# ===========================================================================

def plan_nodes(parts, inductance, level, margin, l0_slices):
    """Slices and fixed MIM side of each node, so that it spans its window less a margin at each end."""
    k = ladder.index_of(parts.frequency, ladder.F0)
    w = parts.omega[k]
    swing = (parts.slice_on["dl_var4"][k] - parts.off("dl_var4", level)[k]).imag / w / 4
    c_off = parts.off("dl_var4", level)[k].imag / w / 4
    slices, fixed = {"l0": l0_slices}, {"l0": 0.0}
    for node in ladder.NODES[1:]:
        low, high = ladder.window(inductance, node)
        c0, c16 = low * (1 + margin), high * (1 - margin)
        n = int(round((c16 - c0) / swing))
        own = 20e-15 * (1 if node in ladder.ENDS else 2) + parts.cparasitic * 10e-15 + n * c_off
        area, perimeter = parts.mim
        extra = max(c0 - own, 0.0)
        side = (-4 * perimeter + np.sqrt(16 * perimeter ** 2 + 4 * area * extra)) / (2 * area)
        slices[node], fixed[node] = n, round(float(side) * 1e8) / 1e8
    return slices, fixed


def split(total, weights):
    """Integer shares of total in proportion to weights, largest remainders first."""
    raw = np.asarray(weights, float) / np.sum(weights) * total
    share = np.floor(raw).astype(int)
    for k in np.argsort(-(raw - share))[:total - share.sum()]:
        share[k] += 1
    return [int(x) for x in share]


def units_of(slices, weights, cell_order):
    """Sixteen units in fill order. Unit u belongs to cell cell_order[u % 4], and each node's
    slices are shared among the units of its two cells in proportion to their weights."""
    cells = [cell_order[u % 4] for u in range(16)]
    units = [{} for _ in range(16)]
    for i, node in enumerate(ladder.NODES):
        touching = [u for u in range(16) if cells[u] in (i - 1, i)]
        for u, n in zip(touching, split(slices[node], [weights[u] for u in touching])):
            if n:
                units[u][node] = n
    return units


def state_gains(parts, line, level, probe=2):
    """Delay that switching one slice on adds at each node, code and attenuation state, shaped
    (nodes, states, 16): a probe unit on from code 1 against the same probe left off."""
    gains = np.zeros((len(ladder.NODES), STATES, 16))
    for i, node in enumerate(ladder.NODES):
        first = ladder.Line(line.lcoil, line.kcoil, line.fixed, [{node: probe}] + line.units, cside=line.cside,
                            bottom_on_line=line.bottom_on_line)
        last = ladder.Line(line.lcoil, line.kcoil, line.fixed, line.units + [{node: probe}], cside=line.cside,
                           bottom_on_line=line.bottom_on_line)
        on = delays(parts, first, range(STATES), level)
        off = delays(parts, last, range(STATES), level)
        gains[i] = (on[:, 1:17] - off[:, :16]) / probe
    return gains


def minimax_allocate(slices, cells, gains, current=None, reach=None, floor=1.0, seconds=20):
    """Slices of each unit on its cell's two nodes, node totals held, the largest linearised step
    over every state at every judge made least: a mixed-integer program in whole slices, each
    unit's count kept within reach of the current one where both are given."""
    variables = [(u, i) for u in range(16) for i in (cells[u], cells[u] + 1)]
    count = len(variables) + 1
    rows = []
    for g in gains:
        for u in range(16):
            block = np.zeros((STATES, count))
            for k, (v, i) in enumerate(variables):
                if v == u:
                    block[:, k] = g[i, :, u]
            rows.append(block)
    steps = np.vstack(rows)
    below = steps.copy()
    below[:, -1] = -1.0
    equal = np.array([[1.0 if j == i else 0.0 for _, j in variables] + [0.0] for i in range(len(ladder.NODES))])
    # the driver bench drives the heaviest unit the line may hold
    heaviest = np.array([[1.0 if v == u else 0.0 for v, _ in variables] + [0.0] for u in range(16)])
    totals = np.array([slices[node] for node in ladder.NODES], float)
    constraints = [optimize.LinearConstraint(below, -np.inf, 0.0),
                   optimize.LinearConstraint(steps[:, :-1] @ np.eye(count)[:-1], floor, np.inf),
                   optimize.LinearConstraint(equal, totals, totals),
                   optimize.LinearConstraint(heaviest, 0.0, UNIT_MAX)]
    objective = np.zeros(count)
    objective[-1] = 1.0
    integrality = np.ones(count)
    integrality[-1] = 0
    low, high = np.zeros(count), np.full(count, np.inf)
    if current is not None and reach is not None:
        for k, (u, i) in enumerate(variables):
            held = current[u].get(ladder.NODES[i], 0)
            low[k], high[k] = max(0, held - reach), held + reach
    found = optimize.milp(objective, constraints=constraints, integrality=integrality,
                          bounds=optimize.Bounds(low, high), options={"time_limit": seconds})
    if found.x is None:
        return None
    units = [{} for _ in range(16)]
    for k, (u, i) in enumerate(variables):
        n = int(round(found.x[k]))
        if n:
            units[u][ladder.NODES[i]] = n
    return units


def grade_minimax(judges, inductance, fixed, slices, cell_order, rounds=8):
    """Units of a fill order of the cells, graded on the linearised step profile over every state
    at every judge. The first round is free; later ones move each unit by a few slices at most
    around the best line so far, and the reach shrinks when a round does not improve it."""
    cells = [cell_order[u % 4] for u in range(16)]
    line = ladder.Line(inductance / 1.6, 0.6, fixed, units_of(slices, [1.0] * 16, cell_order))
    best = (step_score(line, judges), line)
    reach = None
    for _ in range(rounds):
        gains = [state_gains(parts, best[1], level) for parts, level, _ in judges]
        units = minimax_allocate(slices, cells, gains, best[1].units, reach)
        if units is not None and all(units):
            line = ladder.Line(line.lcoil, line.kcoil, fixed, units)
            score = step_score(line, judges)
            if score < best[0] - 1e-3:
                best = (score, line)
                reach = 3 if reach is None else reach
                continue
        reach = 3 if reach is None else reach - 1
        if reach < 1:
            break
    return best[1]


def match_codes(parts, line, level, atten=0):
    """Worst S11 and S22 over 1 to 3 GHz at each code in one attenuation state, in dB."""
    f = parts.frequency
    port = ladder.coupling(f)
    wire = ladder.shunt(1j * parts.omega * parts.wire)
    s = ladder.to_s(port @ parts.entry(atten) @ wire @ line.abcd_codes(parts, level) @ port)
    return ladder.db(s[..., 0, 0]).max(axis=1), ladder.db(s[..., 1, 1]).max(axis=1)


def step_score(line, judges, soft=0.15):
    """Soft largest step over every state and code at each judge, worst judge first. A judge is
    (parts, off level, floor): the intermediate codes' match at reference may not rise above the
    floor, which is the end codes' match over every state or -10.5 dB, whichever is higher."""
    scores = []
    for parts, level, floor in judges:
        steps = np.diff(delays(parts, line, range(STATES), level), axis=1)
        top = steps.max()
        smooth = top + soft * np.log(np.exp((steps - top) / soft).sum())
        s11, s22 = match_codes(parts, line, level)
        smooth += 10 * max(0.0, s11.max() - floor[0]) + 10 * max(0.0, s22.max() - floor[1])
        scores.append(smooth + 30 * max(0.0, 1.0 - steps.min()))
    return max(scores) + 0.2 * sum(scores)


def judge(line, production, corner_condition):
    """A refine judge at one corner: its parts, the trimmed off level and the match floor."""
    tap, _ = discrete_trim(line, production)
    parts, level = corner_condition.parts, corner_condition.tap_level(tap)
    ends = [match_codes(parts, line, level, atten) for atten in range(STATES)]
    floor = [max(-10.5, max(float(m[which][[0, 16]].max()) for m in ends)) for which in (0, 1)]
    return parts, level, floor


def with_units(line, units):
    """The line with another grading of its units, every other part kept."""
    return ladder.Line(line.lcoil, line.kcoil, line.fixed, units, cside=line.cside,
                       bottom_on_line=line.bottom_on_line)


def anneal(line, cells, judges, moves=3000, start=0.3, end=0.005, seed=7):
    """Annealing on the grading with the moves of refine, drawn at random with a fixed seed; the
    best line met is returned."""
    random = np.random.default_rng(seed)
    units = [dict(unit) for unit in line.units]
    cells = list(cells)

    score = step_score(with_units(line, units), judges)
    best = (score, units, list(cells))
    for move in range(moves):
        temperature = start * (end / start) ** (move / moves)
        trial, trial_cells = [dict(unit) for unit in units], list(cells)
        if random.random() < 0.7:
            a = int(random.integers(16))
            node = ladder.NODES[cells[a] + int(random.integers(2))]
            if not trial[a].get(node, 0):
                continue
            i = ladder.NODES.index(node)
            sharing = [u for u in range(16) if u != a and i in (cells[u], cells[u] + 1)]
            b = sharing[int(random.integers(len(sharing)))]
            trial[a][node] -= 1
            if not trial[a][node]:
                del trial[a][node]
            if not trial[a]:
                continue
            trial[b][node] = trial[b].get(node, 0) + 1
            if sum(trial[b].values()) > UNIT_MAX:
                continue
        else:
            a, b = (int(x) for x in random.choice(16, 2, replace=False))
            trial[a], trial[b] = trial[b], trial[a]
            trial_cells[a], trial_cells[b] = trial_cells[b], trial_cells[a]
        value = step_score(with_units(line, trial), judges)
        if value < score or random.random() < np.exp((score - value) / temperature):
            score, units, cells = value, trial, trial_cells
            if score < best[0]:
                best = (score, units, list(cells))
    return with_units(line, best[1]), best[2]


def refine(line, cells, judges, sweeps=12, out=print):
    """Local search on the grading: one slice moved between two units on a node they share, or two
    units swapped in the fill order, kept where the score over every state at every judge falls.
    The moves keep each node's total, so codes 0 and 16, the range, the match and the trim stay."""
    units = [dict(unit) for unit in line.units]
    cells = list(cells)

    best = step_score(with_units(line, units), judges)
    for sweep in range(sweeps):
        improved = False
        for i, node in enumerate(ladder.NODES):
            sharing = [u for u in range(16) if i in (cells[u], cells[u] + 1)]
            for a, b in itertools.permutations(sharing, 2):
                if units[a].get(node, 0) == 0:
                    continue
                trial = [dict(unit) for unit in units]
                trial[a][node] -= 1
                if not trial[a][node]:
                    del trial[a][node]
                trial[b][node] = trial[b].get(node, 0) + 1
                if not trial[a] or sum(trial[b].values()) > UNIT_MAX:
                    continue
                score = step_score(with_units(line, trial), judges)
                if score < best - 1e-4:
                    best, units, improved = score, trial, True
        for a, b in itertools.combinations(range(16), 2):
            trial = list(units)
            trial[a], trial[b] = trial[b], trial[a]
            score = step_score(with_units(line, trial), judges)
            if score < best - 1e-4:
                best, units, improved = score, trial, True
                cells[a], cells[b] = cells[b], cells[a]
        out(f"    refine sweep {sweep + 1}: score {best:.3f}", flush=True)
        if not improved:
            break
    return with_units(line, units), cells


def design(conditions, inductances, margins, l0_options, level_tt, out=print):
    """Search of coil, node margins, L0 slices, fill order of the cells and grading.

    Every fill order of the cells is graded by the mixed-integer program at every corner; the
    best few are annealed and refined on the exact step profile over every attenuation state at
    every corner, and judged at every corner after trim.
    """
    production, typical = conditions["tt"]
    parts = typical.parts
    candidates = []
    for inductance, margin, l0_slices in itertools.product(inductances, margins, l0_options):
        slices, fixed = plan_nodes(parts, inductance, level_tt, margin, l0_slices)
        out("node slices: " + ", ".join(f"{node} {n}" for node, n in slices.items()), flush=True)
        graded = []
        for cell_order in itertools.permutations(range(4)):
            start = ladder.Line(inductance / 1.6, 0.6, fixed, units_of(slices, [1.0] * 16, cell_order))
            # the trim and the end codes do not move with the grading, so one set of judges serves
            judges = [judge(start, *conditions[corner]) for corner in conditions]
            line = grade_minimax(judges, inductance, fixed, slices, cell_order)
            graded.append((step_score(line, judges), cell_order, line, judges))
        graded.sort(key=lambda item: item[0])
        for score, cell_order, line, judges in graded[:REFINED]:
            cells = [cell_order[u % 4] for u in range(16)]
            line, cells = anneal(line, cells, judges)
            line, _ = refine(line, cells, judges, out=lambda *a, **k: None)
            results = [evaluate(line, production_of, at_corner, tap=discrete_trim(line, production_of)[0])
                       for production_of, at_corner in conditions.values()]
            key = (inductance, margin, l0_slices, cell_order)
            candidates.append((cost(results), line, key, results))
            worst = {name: max(getattr(r, name) for r in results) for name in ("step_max", "s11", "s22", "loss")}
            out(f"  cost {candidates[-1][0]:7.2f}  L(1+k) {inductance * 1e9:.2f} nH margin {margin:.2f} "
                f"L0 slices {l0_slices} cells {cell_order} (graded {score:.2f}, annealed "
                f"{step_score(line, judges):.2f}): least range {min(r.range for r in results):.2f}, "
                f"largest step {worst['step_max']:.2f}, smallest {min(r.step_min for r in results):.2f}, "
                f"S11 {worst['s11']:.2f}, S22 {worst['s22']:.2f}, loss {worst['loss']:.2f}, "
                f"nodes {min(r.z_min for r in results):.1f} to {max(r.z_max for r in results):.1f} ohm", flush=True)
    candidates.sort(key=lambda item: item[0])
    return candidates[0]


def cost(results):
    """Scalar to minimise over the corners; the window and the rows come first."""
    total = 0.0
    for r in results:
        total += 20 * max(0.0, Z_FLOOR - r.z_min) + 20 * max(0.0, r.z_max - Z_CEILING)
        total += 10 * max(0.0, 64.0 - r.range)
        total += r.step_max + 20 * max(0.0, r.step_max - 5.5) + 100 * max(0.0, r.step_max - 6.0)
        total += 50 * max(0.0, 0.5 - r.step_min)
        total += 5 * max(0.0, r.s11 + 10.5) + 5 * max(0.0, r.s22 + 10.5) + 20 * max(0.0, r.loss - 5.5)
        total += 1.0 * r.line_loss
    return total


def write_line(line, path, command):
    """spice/dl.spice from a line, with the units in fill order."""
    out = ["* ---------------------------------------------------------------------------",
           "* dl.spice  four-cell varactor delay line with its DC block",
           "* ---------------------------------------------------------------------------",
           "",
           f"* Generated by benches/line_design.py ({command}); edit the design script, not this file.",
           "* Unit k is switched by thermometer bit k. Each unit is a dl_drv and its 5 um",
           "* slices, laid as dl_var4 groups of four and single dl_var slices, on one or",
           "* two adjacent nodes of its cell. Groups are repeated rather than given m=,",
           "* which ngspice can drop on a subcircuit.",
           "",
           ".subckt dl INP INN OUTP OUTN " + " ".join(f"U{k}" for k in range(16)),
           "+ VCMD VTRIM VSS",
           "",
           "* ---- DC block, 30 pF a line -------------------------------------------------",
           "* The first terminal of cap_cmim is its top plate, so the bottom plate and its",
           "* estimated load to substrate sit on the line side.",
           f"xblkp  INP  L0P  cap_cmim    w={line.block_side * 1e6:g}u  l={line.block_side * 1e6:g}u  m=1",
           f"xblkn  INN  L0N  cap_cmim    w={line.block_side * 1e6:g}u  l={line.block_side * 1e6:g}u  m=1",
           f"xbotp  L0P  VSS  cparasitic  c={line.bottom_plate * 1e15:g}f",
           f"xbotn  L0N  VSS  cparasitic  c={line.bottom_plate * 1e15:g}f",
           "",
           "* ---- line common mode, 5 kohm from VCMD at both ends ----------------------",
           "xbias0p  L0P  VCMD  VSS  rppd  w=0.5e-6  l=10e-6  b=0  m=1",
           "xbias0n  L0N  VCMD  VSS  rppd  w=0.5e-6  l=10e-6  b=0  m=1",
           "xbias4p  OUTP  VCMD  VSS  rppd  w=0.5e-6  l=10e-6  b=0  m=1",
           "xbias4n  OUTN  VCMD  VSS  rppd  w=0.5e-6  l=10e-6  b=0  m=1",
           "",
           "* ---- V_TRIM decoupling beside the units ------------------------------------",
           "* MIM, because a long MOS decoupling capacitor has lost most of its",
           "* capacitance to channel resistance by 1 GHz. 50 x 50 um is about 3.8 pF,",
           "* twelve times a unit's 0.3 pF S/D MIM; the string's MOS capacitor holds the",
           "* level at low frequency.",
           "xdect  VTRIM  VSS  cap_cmim  w=50u  l=50u  m=1",
           "",
           "* ---- cells ------------------------------------------------------------------",
           "* Each cell carries the fixed MIM of its output node (wfix, the side of a",
           "* square cap_cmim), sized with the units so that the node sits between 41",
           "* and 59 ohm at codes 0 and 16 at every corner. L0 has none, since the",
           "* attenuator's output and the DC block's bottom plate already load it.",
           ]
    for k, node in enumerate(ladder.NODES[1:], start=1):
        a, b = ladder.NODES[k - 1].upper(), node.upper()
        side = line.fixed.get(node, 0.0)
        out.append(f"xcell{k}  {a}P  {a}N  {b}P  {b}N  VSS  dl_cell  wfix={side * 1e6:.2f}u")
    out += ["", "* ---- varactor units, in thermometer order ---------------------------------"]
    if not line.slices_on("l0"):
        out += ["* No unit reaches L0, because the attenuator's output seen through the DC block",
                "* already holds that node near the low end of its impedance window."]
    for k, unit in enumerate(line.units):
        where = ", ".join(f"{node.upper()} {n}" for node, n in sorted(unit.items(), key=lambda x: ladder.NODES.index(x[0])))
        out += ["", f"* unit {k}: {where} slices", f"xdrv{k}  U{k}  SD{k}  VTRIM  VSS  dl_drv"]
        j = 0
        for node, n in sorted(unit.items(), key=lambda x: ladder.NODES.index(x[0])):
            leaves = line.leaves(n)
            for leaf in ("dl_var4", "dl_var"):
                for _ in range(leaves[leaf]):
                    out.append(f"xvar{k}_{j}  {node.upper()}P  {node.upper()}N  SD{k}  VSS  {leaf}")
                    j += 1
    out.append(".ends dl")
    path.write_text("\n".join(out) + "\n")


def chain_agreement(line, conditions, corner="tt", out=print):
    """chain_sp on transistors at a corner against the ABCD, state by state and node by node."""
    folder = OUT / f"chain_sp_{corner}"
    # signoff refuses a folder it did not write, and a stale log must never be read
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "chain_sp", "--corner", corner, "-j", "1", "--out", str(folder)]
    environment = dict(os.environ, PATH=f"{ROOT / '.venv' / 'bin'}:{os.environ['PATH']}")
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (OUT / f"chain_sp_{corner}.log").write_text(done.stdout + done.stderr)
    log = folder / "spec" / "chain_sp" / corner / "command.log"
    if not log.is_file():
        raise MeasurementError(f"chain_sp at {corner} left no log, see {OUT / f'chain_sp_{corner}.log'}")
    text = log.read_text()
    chosen = re.search(r"chosen code (\d+)", text)
    match = {name: re.search(rf"^worst {name} (\S+) dB in delay code (\d+), attenuation state (\d+)", text, re.M)
             for name in ("S11", "S22")}
    loss = re.search(r"^il_db = (\S+)", text, re.M)
    rows = re.findall(r"^\s+state\s+(\d+)\s+range\s+(\S+)\s+largest\s+(\S+) at", text, re.M)
    nodes = re.findall(r"^\s+(L\d|OUT)\s+code\s+0:\s+(\S+) fF.*code 16:\s+(\S+) fF", text, re.M)
    if not chosen or len(rows) != STATES or len(nodes) != len(ladder.NODES) or not all(match.values()) or not loss:
        raise MeasurementError(f"{log} holds no trim code, state table, node table, match or loss")
    production, at_corner = conditions[corner]
    tap = int(chosen.group(1))
    level = at_corner.tap_level(tap)
    d = delays(at_corner.parts, line, range(STATES), level)
    ranges, largest = d[:, 16] - d[:, 0], np.diff(d, axis=1).max(axis=1)
    out(f"agreement with chain_sp on transistors at {corner}, trim code {tap}: range and largest step (ps), "
        "chain_sp / ABCD")
    worst_range, worst_step = 0.0, 0.0
    for state, chain_range, chain_step in rows:
        state, chain_range, chain_step = int(state), float(chain_range), float(chain_step)
        worst_range = max(worst_range, abs(chain_range - ranges[state]))
        worst_step = max(worst_step, abs(chain_step - largest[state]))
        out(f"  state {state:2d}  range {chain_range:6.2f} / {ranges[state]:6.2f}"
            f"  largest {chain_step:5.2f} / {largest[state]:5.2f}")
    out(f"  largest difference: range {worst_range:.2f} ps, step {worst_step:.2f} ps")
    ours = evaluate(line, production, at_corner, tap)
    for name, worst, where in (("S11", ours.s11, ours.s11_at), ("S22", ours.s22, ours.s22_at)):
        found = match[name]
        out(f"  worst {name} {float(found.group(1)):.2f} / {worst:.2f} dB, at code {found.group(2)} state "
            f"{found.group(3)} / code {where[0]} state {where[1]}")
    out(f"  loss at code 16, 2 GHz {float(loss.group(1)):.2f} / {ours.loss:.2f} dB")
    out("  node capacitance a side at codes 0 and 16 (fF), chain_sp / ABCD")
    for (label, c0, c16), node in zip(nodes, ladder.NODES):
        ours = [line.capacitance(at_corner.parts, node, code, level) * 1e15 for code in (0, 16)]
        out(f"  {label:4s}  {float(c0):7.1f} / {ours[0]:7.1f}   {float(c16):7.1f} / {ours[1]:7.1f}")


def load_conditions(corners, reuse):
    """Both conditions of each corner, from ngspice or from the last run's record."""
    OUT.mkdir(parents=True, exist_ok=True)
    record = OUT / "conditions.pickle"
    if reuse:
        if not record.is_file():
            raise MeasurementError(f"no record of a previous run in {record}")
        conditions = pickle.loads(record.read_bytes())
        missing = [corner for corner in corners if corner not in conditions]
        if missing:
            raise MeasurementError(f"the record holds no run at {', '.join(missing)}")
        return conditions
    session = Session(str(OUT / "ngspice.log"))
    session.kit(os.environ.get("PDK_ROOT", "/opt/pdk"))
    conditions = {corner: (Condition(corner, True, session), Condition(corner, False, session))
                  for corner in corners}
    record.write_bytes(pickle.dumps(conditions))
    return conditions


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--check", action="store_true", help="figures of the line as it stands, no search")
    parser.add_argument("--reuse", action="store_true", help="the last run's ngspice inputs, no new runs")
    parser.add_argument("--write", action="store_true", help="write the chosen line to spice/dl.spice")
    parser.add_argument("--shift", type=float, default=0.0, help="offset of every trim tap's off level, V")
    parser.add_argument("--chain", action="store_true", help="run chain_sp at tt and print its agreement")
    parser.add_argument("--cin", type=float, help="input coil pair scaled to this L(1+k) in nH, no --write")
    args = parser.parse_args()
    if args.cin is not None and args.write:
        parser.error("--cin screens another input coil pair and cannot be written; change it in spice/chain.spice")
    corners = args.corners.split(",")
    cin = read_input_coil(None if args.cin is None else args.cin * 1e-9)
    print(f"input coil pair: L(1+k) {cin['lcoil'] * (1 + cin['kcoil']) * 1e9:.3f} nH, k {cin['kcoil']:g}, "
          f"{cin['rcoil']:.3f} ohm a coil, winding {cin['cside'] * 1e15:.2f} fF a side", flush=True)
    conditions = load_conditions(corners, args.reuse)
    for pair in conditions.values():
        for condition in pair:
            condition.parts.set_front(ladder.coil_pair(condition.parts.frequency, **cin))
    for corner in corners:
        for condition in conditions[corner]:
            s = condition.string
            print(f"{condition.label}: V_CMD {s['vcmd']:.4f} V, V_CMA {s['vcma']:.4f} V, off levels at taps (mV) "
                  + " ".join(f"{x * 1e3:.1f}" for x in s["taps"]), flush=True)

    for pair in conditions.values():
        for condition in pair:
            condition.shift = args.shift

    if args.check:
        line = read_line()
    else:
        cost_value, line, key, _ = design({corner: conditions[corner] for corner in corners},
                                          INDUCTANCES, MARGINS, L0_SLICES, LEVEL_TT)
        print(f"chosen: L(1+k) {key[0] * 1e9:.2f} nH, node margin {key[1]:.2f}, L0 slices {key[2]}, "
              f"cell fill order {key[3]}, cost {cost_value:.2f}")
        for k, unit in enumerate(line.units):
            print(f"  unit {k}: " + ", ".join(f"{node} {n}" for node, n in unit.items()))
        print("  fixed MIM sides (um): " + ", ".join(f"{node} {side * 1e6:.2f}" for node, side in line.fixed.items()))
        if args.write:
            write_line(line, ROOT / "spice" / "dl.spice", "make line-design")
            # the planted driver-well fault patches the generated line, so it follows it
            fault_patch.rebuild(ROOT)
            print(f"rebuilt {fault_patch.PATCH} on the new line")
    for corner in corners:
        production, at_corner = conditions[corner]
        tap, ranges = discrete_trim(line, production)
        print(f"{corner}: range at trim codes 0 to 7 (ps, production condition): "
              + " ".join(f"{x:.2f}" for x in ranges) + f", chosen code {tap}")
        report(corner, evaluate(line, production, at_corner, tap))
    if args.chain:
        chain_agreement(line, conditions)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"line_design failed: {error}", file=sys.stderr)
        sys.exit(1)
