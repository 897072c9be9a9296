# ---------------------------------------------------------------------------
# chain.py  chain testbench: deck, control states and sweeps
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil
import sys

import numpy as np

from . import rf, touchstone, trim, twotone
from .errors import MeasurementError
from .session import Session

ROOT = pathlib.Path(__file__).resolve().parents[2]
LEVELS = ["spice/coil_pair.spice", "spice/dl_cell.spice", "spice/dl.spice",
          "spice/trim_top.spice", "spice/chain.spice"]
CONTROL = ["spice/ctrl.spice"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Bench fixtures: 50 ohm a line behind 50 pF coupling capacitors, as the neighbouring
# blocks are AC-coupled; VREF through 1 kohm.
COUPLING = "50p"
SWEEP = "sp lin 41 1e9 3e9"
# 2 GHz group delay alone: the two points of its central difference and the centre
GROUP_DELAY_SWEEP = "sp lin 3 1.95e9 2.05e9"
PORTS = ("INP", "OUTP", "INN", "OUTN")
TOP = "xdut"
# the input coil pair's instance in aligner_core, which is no cell of the line
INPUT_COIL = "xcin"
PRODUCTION = {"temp": 27.0, "vdd": 3.3, "vddl": 1.2}


class Corner:
    """The corner a command bench runs at, from the sign-off tool's environment."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vddl = float(os.environ["SIGNOFF_VDDL"])
            self.vref = float(os.environ["SIGNOFF_VREF"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.pdk_root = os.environ["PDK_ROOT"]
        except KeyError as missing:
            raise MeasurementError(f"not run by the sign-off tool: {missing} is not set") from missing
        self.seed = os.environ.get("SIGNOFF_SEED") or ""


def decoder(corner):
    """Copy of the decoder's .vvp in the run folder, where the control netlist looks for it."""
    built = ROOT / "build" / "rtl" / "ctrl.vvp"
    if not built.is_file():
        raise MeasurementError(f"missing {built}: run make rtl")
    if any(source.stat().st_mtime > built.stat().st_mtime for source in (ROOT / "rtl").glob("*.sv")):
        raise MeasurementError(f"{built} is older than the RTL: run make rtl")
    shutil.copyfile(built, corner.folder / "ctrl.vvp")


def includes(corner, control=False):
    stdcells = [os.path.join(corner.pdk_root, STDCELLS)] if control else []
    if control:
        decoder(corner)
    files = [corner.header, corner.netlist] + stdcells + [str(ROOT / name) for name in LEVELS + (CONTROL if control else [])]
    for name in files:
        if not os.path.isfile(name):
            raise MeasurementError(f"missing netlist {name}")
    return "\n".join(f".include {name}" for name in files)


def supplies(corner):
    return [f".param vdd={corner.vdd} vddl={corner.vddl} vref={corner.vref}", "", "* supplies",
            "vdd vdd 0 dc {vdd}", "vddl vddl 0 dc {vddl}", "vrefs vrefs 0 dc {vref}", "rref vrefs vref 1k"]


# The core's drive rail as the regulator vdrv_reg holds it: 17/14 of VREF, or
# VDD less its dropout at the low supply. Each operating point with the
# regulator's loop in the deck falls back to gmin stepping, so the core
# testbenches take this source and the macro's own testbenches the regulator;
# the vdrv_dc row vdrv_fixture_error bounds the difference.
RAIL_GAIN = 17 / 14


def rail_fixture():
    return ["", "* drive rail, as the regulator holds it",
            f"bvdrv vdrv 0 v = min(v(vdd), {RAIL_GAIN:.6f} * v(vref))"]


def open_session(corner, log_name):
    """An ngspice session in the run folder, where the decoder's .vvp is copied, with the kit's models."""
    os.chdir(corner.folder)
    session = Session(str(corner.folder / log_name))
    session.kit(corner.pdk_root)
    return session


def run_bench(name, body):
    """Run a command bench; any failure is printed on one line and exits non-zero."""
    try:
        body()
    except Exception as error:  # noqa: BLE001 - every failure must fail the bench
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)


def print_figures(figures):
    """Figures in the "name = value" form that the sign-off tool reads, and nothing else in that form."""
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def core_nodes():
    """Connections of the core instance in the core testbench, in the order of its ports."""
    return (["inp", "inn", "outp", "outn"] + [f"th{k}" for k in range(16)] + [f"at{k}" for k in range(5)]
            + [f"ts{k}" for k in range(3)] + ["vdrv", "vddl", "0", "vref"])


def core_deck(corner, ports=True, extra=""):
    """The analog core with every control held by a DC source at VDDL or VSS."""
    controls = [f"vth{k} th{k} 0 dc 0" for k in range(16)] + [f"vat{k} at{k} 0 dc 0" for k in range(5)] + \
               [f"vts{k} ts{k} 0 dc 0" for k in range(3)]
    lines = [
        "* aligner core testbench",
        includes(corner),
        *supplies(corner),
        *rail_fixture(),
        "",
        "* controls",
        *controls,
        "",
        f"{TOP} {' '.join(core_nodes())} aligner_core",
    ]
    if ports:
        lines += ["", "* ports: " + ", ".join(PORTS)]
        lines += [f"vp{k} p{k} 0 dc 0 ac 1 portnum {k} z0 50" for k in range(1, 5)]
        lines += [f"cc{k} p{k} {name.lower()} {COUPLING}" for k, name in enumerate(PORTS, start=1)]
    lines += [extra, ".option method=gear reltol=1e-4", ".end"]
    return "\n".join(lines)


def settled(session, analysis, state):
    """Run an analysis whose operating point Newton's method found.

    When gmin and source stepping both fail, ngspice takes a transient operating point without an
    error, and that point can hold the trim string on another solution (V_CMD 1.39 V in place of
    2.11 V at tt, code 3 in state 17, 2.2 ps of delay lost). The analysis is then run once more,
    which converged each time it was seen; a second fallback fails.
    """
    for _ in range(2):
        output = session.command(analysis)
        if not any("transient op started" in line.lower() for line in output):
            return
    raise MeasurementError(f"{state}: the operating point came from a transient op twice")


def four_port(session, corner, analysis, state, name=None):
    """Four-port sweep of a loaded circuit, returned as the differential two-port."""
    settled(session, analysis, state)
    frequency = session.vector("frequency").real
    s = np.zeros((len(frequency), 4, 4), complex)
    for i in range(4):
        for j in range(4):
            s[:, i, j] = session.vector(f"s_{i + 1}_{j + 1}")
    session.command("destroy all")
    if not np.all(np.isfinite(s)):
        raise MeasurementError(f"non-finite S-parameters in {state}")
    if name:
        touchstone.write(str(corner.folder / name), frequency, s, PORTS)
    return rf.differential(rf.network(frequency, s))


class Core:
    """A loaded core testbench with its controls, supplies and temperature under program control."""

    def __init__(self, corner, deck, log_name):
        self.corner = corner
        self.session = open_session(corner, log_name)
        self.session.load(deck)
        self.state = None
        self.condition = None

    def reload(self, deck):
        """Another deck in the same session: ngspice's shared library is set up once a process."""
        self.session.command("remcirc")
        self.session.load(deck)
        self.state = None
        self.condition = None

    def set_condition(self, temp, vdd, vddl):
        if self.condition == (temp, vdd, vddl):
            return
        self.session.command(f"option temp={temp}")
        self.session.command(f"alter vdd dc={vdd}")
        self.session.command(f"alter vddl dc={vddl}")
        self.condition = (temp, vdd, vddl)
        self.state = None

    def at_corner(self):
        self.set_condition(self.corner.temp, self.corner.vdd, self.corner.vddl)

    def at_production(self):
        self.set_condition(PRODUCTION["temp"], PRODUCTION["vdd"], PRODUCTION["vddl"])

    def set_codes(self, delay, atten, trim):
        if not 0 <= delay <= 16 or not 0 <= atten <= 31 or not 0 <= trim <= 7:
            raise MeasurementError(f"codes out of range: delay {delay}, attenuation {atten}, trim {trim}")
        high = self.condition[2]
        for k in range(16):
            self.session.command(f"alter vth{k} dc={high if k < delay else 0}")
        for k in range(5):
            self.session.command(f"alter vat{k} dc={high if atten >> k & 1 else 0}")
        for k in range(3):
            self.session.command(f"alter vts{k} dc={high if trim >> k & 1 else 0}")
        self.state = (delay, atten, trim)

    def sweep(self, name=None, analysis=SWEEP):
        return four_port(self.session, self.corner, analysis, f"state {self.state}", name)

    def production_trim(self, atten=0):
        """Trim code searched at 27 C and 3.3 V for the process, as a shipped part is; the
        session is left at that condition."""
        self.at_production()
        chosen, ranges, misses = trim.search(
            lambda code, delay: self.delay_ps(delay, atten, code, analysis=GROUP_DELAY_SWEEP)[0])
        trim.report(ranges, chosen, misses, print)
        return chosen, ranges, misses

    def delay_ps(self, delay, atten, trim, name=None, analysis=SWEEP):
        self.set_codes(delay, atten, trim)
        network = self.sweep(name, analysis)
        return rf.group_delay(network) * 1e12, network

    def parameter(self, expression):
        self.session.command(f"let probe = {expression}")
        value = float(self.session.vector("probe").real[0])
        self.session.command("destroy all")
        if not np.isfinite(value):
            raise MeasurementError(f"{expression} is not a number")
        return value

    def node_capacitance(self, line, states, f0=2e9):
        """Capacitance a side of each line node and each coil's inductance a side, in given states.

        Every coil of the line is raised to 1 H for the run, so each node stands alone at f0 on its
        own DC path, and its differential admittance is read from a one-point AC run with all the
        node probes driven at once. The bench's coupling capacitors are raised to 1 uF, so that the
        ports load the end nodes as plain 50 ohm without reactance of their own. Everything is
        restored afterwards. Returns {state: {label: farad}} and the inductances in line order.

        The input coil pair keeps its value. It joins the input port to the attenuator and touches
        no line node, so L0 sees the attenuator's output with the source behind the coil, as in
        operation and as the design script's cascade has it.
        """
        if not states:
            raise MeasurementError("no state to measure the line nodes in")
        inductors = [name for _, names, _ in line.coils for name in names]
        saved = {name: self.parameter(f"@{name}[inductance]") for name in inductors}
        coupling = {f"cc{k}": self.parameter(f"@cc{k}[capacitance]") for k in range(1, len(PORTS) + 1)}
        found = {}
        try:
            for name in inductors:
                self.session.command(f"alter {name} inductance=1")
            for k in range(1, len(PORTS) + 1):
                self.session.command(f"alter cc{k} capacitance=1e-6")
                self.session.command(f"alter vp{k} acmag=0")
            for k in range(len(line.nodes)):
                self.session.command(f"alter iline{k} acmag=1")
            omega = 2 * np.pi * f0
            for state in states:
                self.set_codes(*state)
                self.session.run(f"ac lin 1 {f0:g} {f0:g}")
                found[state] = {}
                for label, positive, negative in line.nodes:
                    voltage = self.session.vector(positive)[0] - self.session.vector(negative)[0]
                    if not np.isfinite(voltage) or voltage == 0:
                        raise MeasurementError(f"node {label} in state {state}: voltage {voltage}")
                    found[state][label] = 2 * (1 / voltage).imag / omega
                # with every coil at 1 H the coupling's mutual inductance equals its coefficient
                coefficients = [self.parameter(f"@{name}[k]") for _, _, name in line.coils]
                self.session.command("destroy all")
        finally:
            for name, value in saved.items():
                self.session.command(f"alter {name} inductance={value:.9g}")
            for name, value in coupling.items():
                self.session.command(f"alter {name} capacitance={value:.9g}")
            for k in range(1, len(PORTS) + 1):
                self.session.command(f"alter vp{k} acmag=1")
            for k in range(len(line.nodes)):
                self.session.command(f"alter iline{k} acmag=0")
            self.state = None
        side = []
        for (path, (first, second), _), k in zip(line.coils, coefficients):
            if not 0 < k < 1:
                raise MeasurementError(f"coil pair {path}: coupling {k} is not between 0 and 1")
            # the N coil is wound against the P coil, so the differential mode adds the mutual inductance
            side.append((saved[first] + saved[second]) / 2 + k * np.sqrt(saved[first] * saved[second]))
        return found, side

    def node(self, name):
        """DC voltage of a node from an operating point."""
        settled(self.session, "op", f"state {self.state}")
        value = float(self.session.vector(name).real[0])
        self.session.command("destroy all")
        return value


# ===========================================================================
# line nodes from the netlist
# ===========================================================================

class Subcircuit:
    """Ports, instances (name, connections, model) and other elements of one .subckt."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []
        self.elements = []


def spice_lines(text):
    """Logical lines of a SPICE file in lower case, comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(texts):
    """Subcircuits of SPICE texts by name, and the top level outside them as a subcircuit named ""."""
    top = Subcircuit("", [])
    subcircuits, current = {}, top
    for text in texts:
        for line in spice_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                if words[1] in subcircuits:
                    raise MeasurementError(f"subcircuit {words[1]} is defined twice")
                current = Subcircuit(words[1], ports)
                subcircuits[current.name] = current
            elif words[0] == ".ends":
                current = top
            elif words[0].startswith("x"):
                connections = [word for word in words[1:] if "=" not in word]
                current.instances.append((words[0], connections[:-1], connections[-1]))
            elif not words[0].startswith("."):
                current.elements.append((words[0], words[1:]))
    return subcircuits, top


def read_subcircuits(paths):
    texts = []
    for path in paths:
        with open(path) as stream:
            texts.append(stream.read())
    return read_netlist(texts)[0]


class Line:
    """Nodes and coils of the delay line, in flattened ngspice names, in order from input to output.

    The line is found as the chain of subcircuits that hold inductors (the coil pairs), each with its
    ports in the order A+, A-, B+, B-. nodes holds (label, positive, negative); coils holds, for
    each coil pair, the names of its inductors and of their coupling.

    Coil pairs placed in the top model by an instance named in outside (the input coil pair) are
    no cells of the line: they are kept in outside, in the form of coils, and may not touch a line
    node. Each of them must be found, and any other coil pair off the line still fails.
    """

    def __init__(self, subcircuits, top_model, top_nodes, top=TOP, outside=()):
        found = []
        self._walk(subcircuits, top_model, [top], dict(zip(subcircuits[top_model].ports, top_nodes)), found)
        apart = {".".join([top, name.lower()]) for name in outside}
        self.outside = [entry for entry in found if ".".join(entry[0]) in apart]
        missing = apart - {".".join(entry[0]) for entry in self.outside}
        if missing:
            raise MeasurementError(f"no coil pair at {', '.join(sorted(missing))} in {top_model}")
        found = [entry for entry in found if ".".join(entry[0]) not in apart]
        if len(found) < 2:
            raise MeasurementError(f"found {len(found)} coil pairs in {top_model}, not a line")
        by_start = {}
        for path, ends, inductors, couplings in found:
            if len(inductors) != 2 or len(couplings) != 1:
                raise MeasurementError(f"coil pair {'.'.join(path)} holds {len(inductors)} inductors and "
                                       f"{len(couplings)} couplings, not two and one")
            if ends[:2] in by_start:
                raise MeasurementError(f"two coil pairs start at {ends[0]}")
            by_start[ends[:2]] = (path, ends, inductors, couplings[0])
        ends_b = {entry[1][2:] for entry in by_start.values()}
        starts = [start for start in by_start if start not in ends_b]
        if len(starts) != 1:
            raise MeasurementError(f"the coil pairs do not form one line: {len(starts)} free ends")
        pair, self.nodes, self.coils = starts[0], [], []
        while pair in by_start:
            path, ends, inductors, coupling = by_start.pop(pair)
            self.nodes.append((self._label(pair[0]), *pair))
            self.coils.append((".".join(path), inductors, coupling))
            pair = ends[2:]
        self.nodes.append((self._label(pair[0]), *pair))
        if by_start:
            raise MeasurementError(f"coil pairs off the line: {', '.join('.'.join(e[0]) for e in by_start.values())}")

        on_line = {node for _, positive, negative in self.nodes for node in (positive, negative)}
        kept = []
        for path, ends, inductors, couplings in self.outside:
            if set(ends) & on_line:
                raise MeasurementError(f"coil pair {'.'.join(path)} is kept off the line but touches a line node")
            if len(inductors) != 2 or len(couplings) != 1:
                raise MeasurementError(f"coil pair {'.'.join(path)} holds {len(inductors)} inductors and "
                                       f"{len(couplings)} couplings, not two and one")
            kept.append((".".join(path), inductors, couplings[0]))
        self.outside = kept

    @staticmethod
    def _label(node):
        leaf = node.split(".")[-1]
        return (leaf[:-1] if leaf.endswith("p") else leaf).upper()

    def _walk(self, subcircuits, model, path, ports, found):
        subcircuit = subcircuits[model]

        def where(node):
            return ports.get(node, node if node == "0" else ".".join(path + [node]))

        inductors = [name for name, _ in subcircuit.elements if name.startswith("l")]
        if inductors:
            if len(subcircuit.ports) < 4:
                raise MeasurementError(f"coil subcircuit {model} has fewer than four ports")
            ends = tuple(where(node) for node in subcircuit.ports[:4])
            flat = ".".join(path)
            found.append((path, ends, [f"l.{flat}.{name}" for name in inductors],
                          [f"k.{flat}.{name}" for name, _ in subcircuit.elements if name.startswith("k")]))
            return
        for name, connections, child in subcircuit.instances:
            if child not in subcircuits:
                continue
            if len(connections) != len(subcircuits[child].ports):
                raise MeasurementError(f"{'.'.join(path + [name])}: {len(connections)} connections for "
                                       f"{len(subcircuits[child].ports)} ports of {child}")
            self._walk(subcircuits, child, path + [name],
                       dict(zip(subcircuits[child].ports, map(where, connections))), found)


def core_line(corner):
    """The delay line of the core testbench, read from the netlists that the deck includes."""
    return Line(read_subcircuits([corner.netlist] + [str(ROOT / name) for name in LEVELS]), "aligner_core",
                core_nodes(), outside=(INPUT_COIL,))


def line_probes(line):
    """Current sources across each line node, idle until node_capacitance drives them."""
    return "\n".join(["* line node probes"] + [f"iline{k} {negative} {positive} dc 0 ac 0"
                                                for k, (_, positive, negative) in enumerate(line.nodes)])


def node_impedance(line, side_inductance, capacitance):
    """sqrt(L/C) of each node, L being half of each neighbouring coil's inductance a side summed,
    so that an end node takes sqrt(L/2C)."""
    impedance = {}
    for k, (label, _, _) in enumerate(line.nodes):
        neighbours = [side_inductance[j] for j in (k - 1, k) if 0 <= j < len(side_inductance)]
        value = capacitance[label]
        if not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"node {label}: capacitance {value} is not positive")
        impedance[label] = float(np.sqrt(sum(neighbours) / 2 / value))
    return impedance


# ===========================================================================
# whole macro with the decoder acting
# ===========================================================================

CLOCK_NS = 20.0
EDGE_NS = 0.1


class Schedule:
    """Piecewise-linear logic inputs at VDDL, with 100 ps edges, built event by event."""

    def __init__(self, vddl):
        self.vddl = vddl
        self.points = {}

    def set(self, pin, time_ns, level):
        points = self.points.setdefault(pin, [(0.0, 0)])
        if points[-1][1] != level:
            if time_ns <= points[-1][0] + EDGE_NS:
                raise MeasurementError(f"{pin}: events at {points[-1][0]} and {time_ns} ns are too close")
            points += [(time_ns, points[-1][1]), (time_ns + EDGE_NS, level)]

    def code(self, pins, time_ns, value):
        for k, pin in enumerate(pins):
            self.set(pin, time_ns, value >> k & 1)

    def source(self, pin):
        pairs = " ".join(f"{time:.4f}n {level * self.vddl:g}" for time, level in self.points.get(pin, [(0.0, 0)]))
        # 50 ohm source resistance into the pin
        return f"v{pin.lower()} {pin.lower()}_s 0 pwl({pairs})\nr{pin.lower()} {pin.lower()}_s {pin.lower()} 50"


DCODE = [f"DCODE{k}" for k in range(5)]
ACODE = [f"ACODE{k}" for k in range(5)]
TCODE = [f"TCODE{k}" for k in range(3)]
INPUTS = ["CLK", "RST_N", "UPD"] + DCODE + ACODE + TCODE


def clock_edge(n):
    """Time of the n-th rising clock edge in ns (the first at 10 ns)."""
    return CLOCK_NS * (n + 0.5)


def clock(schedule, stop_ns):
    n = 0
    while clock_edge(n) + CLOCK_NS / 2 < stop_ns:
        schedule.set("CLK", clock_edge(n), 1)
        schedule.set("CLK", clock_edge(n) + CLOCK_NS / 2, 0)
        n += 1


WINDOW_NS = 10.0      # one period of the tones' difference, see twotone
RF_SETTLE_NS = 5.0    # gate ramp and the line's own response before a window
GATE_RAMP_NS = 1.0


def gate_source(windows):
    """Gate of the RF tones at 0 or 1 V: on from RF_SETTLE_NS before each window until its end."""
    points = [(0.0, 0.0)]
    for end in sorted(windows):
        on = end - WINDOW_NS - RF_SETTLE_NS
        if on <= points[-1][0] + GATE_RAMP_NS:
            raise MeasurementError(f"window ending at {end} ns overlaps the one before it")
        points += [(on, 0.0), (on + GATE_RAMP_NS, 1.0), (end, 1.0), (end + GATE_RAMP_NS, 0.0)]
    pairs = " ".join(f"{time:.4f}n {level:g}" for time, level in points)
    return f"vgate gate 0 pwl({pairs})"


def macro_deck(corner, schedule, windows, amplitude, preset, extra=""):
    """The macro with its decoder, two tones at 1.95 and 2.05 GHz on both lines during each window.

    windows lists the end times in ns of the group-delay windows; amplitude is each tone's
    open-circuit amplitude a line; preset maps nodes to .ic values. The tones are gated off
    between windows, so the transient takes long steps while the decoder walks.
    """
    pins = " ".join(pin.lower() for pin in INPUTS[:3] + DCODE + ACODE + TCODE)
    ports = [gate_source(windows)]
    for side, sign in (("p", 1), ("n", -1)):
        tones = f"{sign * amplitude:g} * (sin(2 * pi * 1.95e9 * time) + sin(2 * pi * 2.05e9 * time))"
        ports += [f"bt{side} s{side}1 0 v = v(gate) * {tones}",
               f"rs{side} s{side}1 in{side}_port 50",
               f"cs{side} in{side}_port in{side} {COUPLING}",
               f"co{side} out{side} out{side}_port {COUPLING}",
               f"rl{side} out{side}_port 0 50"]
    lines = [
        "* aligner macro testbench with the decoder acting",
        includes(corner, control=True),
        *supplies(corner),
        "",
        "* logic inputs",
        *[schedule.source(pin) for pin in INPUTS],
        "",
        "* RF ports",
        *ports,
        "",
        f"xdut inp inn outp outn vdd vddl 0 vref {pins} code_err aligner",
        "cerr code_err 0 10f",
        "",
        *[f".ic v({node})={value:.5g}" for node, value in preset.items()],
        extra,
        # Trapezoidal steps under a tight truncation-error bound: about 10 ps while the
        # tones are on, long steps while they are gated off.
        ".option method=trap reltol=1e-4 trtol=1",
        ".end",
    ]
    return "\n".join(lines)


def window_delay_ps(time, v_in, v_out, end_ns):
    return twotone.group_delay(time, v_in, v_out, start=(end_ns - WINDOW_NS) * 1e-9, length=WINDOW_NS * 1e-9) * 1e12


def settling_ns(time, signal, event_ns, end_ns, tolerance):
    """Time from an event until the signal stays within tolerance of its mean over the last 10 ns."""
    t = np.asarray(time) * 1e9
    after = (t >= event_ns) & (t <= end_ns)
    if after.sum() < 10:
        raise MeasurementError(f"no samples between {event_ns} and {end_ns} ns")
    final = np.mean(np.asarray(signal)[(t >= end_ns - 10) & (t <= end_ns)])
    outside = np.nonzero(after & (np.abs(np.asarray(signal) - final) > tolerance))[0]
    return 0.0 if outside.size == 0 else float(t[outside[-1]] - event_ns)


def common_mode(time, p, n, period_ns=1.0):
    """(p + n) / 2 averaged over a sliding 1 ns window, about two periods of either tone.

    Only whole windows are kept, so the ends of the run carry no padding.
    """
    t = np.asarray(time) * 1e9
    grid = np.arange(t[0], t[-1], 0.05)
    cm = np.interp(grid, t, (np.asarray(p) + np.asarray(n)) / 2)
    width = int(round(period_ns / 0.05))
    smooth = np.convolve(cm, np.ones(width) / width, mode="valid")
    centre = grid[width // 2: width // 2 + len(smooth)]
    return centre * 1e-9, smooth
