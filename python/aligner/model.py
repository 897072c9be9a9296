# ---------------------------------------------------------------------------
# model.py  Verilog-A model chain: cell parameters, netlist, sweeps
# ---------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np

from . import chain, rf
from .errors import MeasurementError

ROOT = chain.ROOT
SOURCES = sorted((ROOT / "model").glob("*.va"))
BUILT = ROOT / "build" / "model"
F0 = 2e9
OMEGA = 2 * math.pi * F0
# The group delay is taken from the phase at F0 -+ HALF_SPAN.
HALF_SPAN = 50e6

# Nets that are an AC ground for the differential mode: supplies, the
# decoupled common modes and the trim level.
GROUND = {"0", "vss", "vdd", "vdrv", "vddl", "vref", "vcmd", "vcma", "vtrim"}

# Blocks of aligner_core off the RF path: the trim string and the level
# shifters meet it only at nets that are AC grounds.
OFF_PATH = {"ls", "trim_top"}

# Varactor leaves; a unit is a number of them on one S/D node
VARACTORS = ("dl_var", "dl_var4")
COIL_FIELDS = ("lcoil", "kcoil", "rcoil", "cside")

# ---- attenuator leaf cells, as drawn ----------------------------------------
# Switches are (gate, a, b), resistors and MIMs (a, b), in the leaf's own net
# names; the first pair of each resistor and MIM is measured, and the rest
# must be drawn the same. The extraction names a cell's inner nets by its
# instance and these names (x8_gsp).
PI_CELL = {
    "ports": ("inp", "inn", "outp", "outn", "ser", "shu", "vss"),
    "switches": {"ser": ("gsp", "inp", "outp"), "arm": ("grp", "inp", "mp"),
                 "shin": ("gha", "xa", "ya"), "shout": ("ghb", "xb", "yb")},
    "mirrors": {"ser": ("gsn", "inn", "outn"), "arm": ("grn", "inn", "mn")},
    "resistors": {"r1": [("inp", "xa"), ("ya", "inn"), ("outp", "xb"), ("yb", "outn")],
                  "r2": [("mp", "outp"), ("mn", "outn")]},
    "mims": {"cmim": [("inp", "xa"), ("ya", "inn"), ("outp", "xb"), ("yb", "outn")]},
    "nodes": ("inp", "inn", "outp", "outn", "mp", "mn", "xa", "ya", "xb", "yb"),
    "module": "at_pi",
}
BRIDGED_CELL = {
    "ports": ("inp", "inn", "outp", "outn", "ser", "shu", "vss"),
    "switches": {"ser": ("gsp", "inp", "outp"), "shin": ("gha", "xa", "ya"), "shout": ("ghb", "xb", "yb")},
    "mirrors": {"ser": ("gsn", "inn", "outn")},
    "resistors": {"r1": [("inp", "xa"), ("ya", "inn"), ("outp", "xb"), ("yb", "outn")],
                  "r2": [("inp", "outp"), ("inn", "outn")]},
    "mims": {"cmim": [("inp", "xa"), ("ya", "inn"), ("outp", "xb"), ("yb", "outn")]},
    "nodes": ("inp", "inn", "outp", "outn", "xa", "ya", "xb", "yb"),
    "module": "at_pi_bridged",
}
SHUNT_CELL = {
    "ports": ("p", "n", "shu", "vss"),
    "switches": {"sw": ("gh", "x", "y")},
    "mirrors": {},
    "resistors": {"r": [("p", "x"), ("y", "n")]},
    "mims": {"cmim": [("p", "x"), ("y", "n")]},
    "nodes": ("p", "n", "x", "y"),
    "module": "at_shunt",
}
AT_CELLS = {"at_pi8": PI_CELL, "at_pi4": PI_CELL, "at_pi2": BRIDGED_CELL, "at_sh1": SHUNT_CELL, "at_sh05": SHUNT_CELL}
AT_MODELS = {"at_pi": "atpi", "at_pi_bridged": "atbridged", "at_shunt": "atshunt"}
SWITCH_FIELDS = ("ron", "con", "coff", "ca_on", "ga_on", "ca_off", "ga_off", "cb_on", "gb_on", "cb_off", "gb_off")
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}


# ===========================================================================
# reading SPICE
# ===========================================================================

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
TOKEN = re.compile(r"\S+=\{[^}]*\}|\{[^}]*\}|\S+")


def number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise MeasurementError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def value(text, params):
    """A parameter value: a number, or {name} of a parameter given to the subcircuit."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip().lower()
        if name not in params:
            raise MeasurementError(f"cannot evaluate {text}")
        return value(params[name], {})
    return number(text)


class Element:
    def __init__(self, name, nodes, model, params, text):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params
        self.text = text


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.params = {}
        self.elements = []

    def of(self, model):
        return [element for element in self.elements if element.model == model]


def read_spice(path):
    """Subcircuits of a SPICE file, with names and nodes in lower case."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing netlist {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = re.sub(r"\s\$.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}: continuation with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts, current = {}, None
    for line in lines:
        tokens = TOKEN.findall(line)
        head = tokens[0].lower()
        params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        bare = [token.lower() for token in tokens[1:] if "=" not in token]
        if head == ".subckt":
            current = Subckt(bare[0], bare[1:])
            current.params.update(params)
            subckts[current.name] = current
        elif head == ".ends":
            current = None
        elif head == ".param" and current is not None:
            current.params.update(params)
        elif head.startswith(".") or current is None:
            continue
        elif head[0] == "x":
            current.elements.append(Element(head, bare[:-1], bare[-1], params, line))
        elif head[0] in "crlk":
            current.elements.append(Element(head, bare[:2], head[0], {"value": bare[2], **params}, line))
        else:
            raise MeasurementError(f"{path}: cannot read '{line}'")
    return subckts


def subckt(library, name):
    if name not in library:
        raise MeasurementError(f"no subcircuit {name}")
    return library[name]


def control(levels, net, consumers):
    """Port of the top level that switches a net.

    levels runs from the top subcircuit down, each with the instance that places it. The net is
    followed back through its driver, whose first port is its input, and up through ports.
    """
    depth = len(levels) - 1
    for _ in range(16):
        block, instance = levels[depth]
        if net in block.ports:
            if depth == 0:
                return net
            net = instance.nodes[block.ports.index(net)]
            consumers = {instance.name}
            depth -= 1
            continue
        drivers = [element for element in block.elements
                   if element.name[0] == "x" and net in element.nodes and element.name not in consumers]
        if len(drivers) != 1:
            raise MeasurementError(f"net {net} of {block.name} has {len(drivers)} drivers, not one")
        consumers = {drivers[0].name}
        net = drivers[0].nodes[0]
    raise MeasurementError(f"no top-level port switches net {net}")


# ===========================================================================
# fixtures: every part measured at 2 GHz in one AC run
# ===========================================================================

class Fixtures:
    """Test fixtures of one AC deck; each part is a two-port, or a varactor driven differentially."""

    def __init__(self):
        self.lines = []
        self.parts = {}

    def two_port(self, key, body, level):
        """body(a, b, prefix) gives the part's lines between nodes a and b at DC level."""
        if key in self.parts:
            return key
        prefix = f"t{len(self.parts)}"
        self.parts[key] = ("two_port", prefix)
        self.lines.append(f"* {' '.join(str(item) for item in key)}")
        for drive in ("a", "b"):
            a, b = f"{prefix}{drive}_a", f"{prefix}{drive}_b"
            self.lines += [f"v{prefix}{drive}a {a} 0 dc {level:.6g} ac {1 if drive == 'a' else 0}",
                           f"v{prefix}{drive}b {b} 0 dc {level:.6g} ac {1 if drive == 'b' else 0}",
                           *body(a, b, f"{prefix}{drive}_")]
        return key

    def varactor(self, key, leaf, line_level, sd_level):
        if key in self.parts:
            return key
        prefix = f"t{len(self.parts)}"
        self.parts[key] = ("varactor", prefix)
        self.lines += [f"* {' '.join(str(item) for item in key)}",
                       f"v{prefix}p {prefix}p 0 dc {line_level:.6g} ac 1",
                       f"v{prefix}n {prefix}n 0 dc {line_level:.6g} ac 1 180",
                       f"v{prefix}s {prefix}s 0 dc {sd_level:.6g}",
                       f"x{prefix} {prefix}p {prefix}n {prefix}s 0 {leaf}"]
        return key

    def measure(self, session):
        """Y matrix of each two-port, and each varactor's admittance a line, at F0 - HALF_SPAN, F0
        and F0 + HALF_SPAN."""
        session.run(f"ac lin 3 {F0 - HALF_SPAN:g} {F0 + HALF_SPAN:g}")
        frequency = session.vector("frequency").real
        if not np.allclose(frequency, [F0 - HALF_SPAN, F0, F0 + HALF_SPAN]):
            raise MeasurementError(f"fixtures ran at {frequency} Hz")
        current = {}

        def into(source):
            return -np.asarray(session.vector(f"{source}#branch"), complex)

        for key, (kind, prefix) in self.parts.items():
            if kind == "varactor":
                current[key] = into(f"v{prefix}p")
            else:
                current[key] = np.moveaxis(np.array([[into(f"v{prefix}aa"), into(f"v{prefix}ba")],
                                                     [into(f"v{prefix}ab"), into(f"v{prefix}bb")]]), 2, 0)
        session.command("destroy all")
        return current


# Two-ports are read at F0, the middle of the three frequencies.

def series(y):
    return -(y[1, 0, 1] + y[1, 1, 0]) / 2


def shunts(y):
    """Admittance to ground at each end of a two-port."""
    return y[1, 0, 0] + y[1, 0, 1], y[1, 1, 1] + y[1, 1, 0]


def resistor(y):
    r = (1 / series(y)).real
    ya, yb = shunts(y)
    return {"r": r, "cbody": (ya.imag + yb.imag) / (2 * OMEGA)}


def capacitor(y):
    return -1 / (OMEGA * (1 / series(y)).imag)


def switch(y_on, y_off):
    found = {"ron": 1 / series(y_on).real, "con": series(y_on).imag / OMEGA, "coff": series(y_off).imag / OMEGA}
    for state, y in (("on", y_on), ("off", y_off)):
        for end, admittance in zip("ab", shunts(y)):
            found[f"c{end}_{state}"] = admittance.imag / OMEGA
            found[f"g{end}_{state}"] = admittance.real
    return found


def series_rc(y):
    """Capacitance and series resistance whose susceptance is the varactor's at both F0 -+ HALF_SPAN.

    A fit of the complex admittance at F0 alone keeps the varactor's loss, but its susceptance
    then falls more slowly with frequency than the device's, and the modelled line came out
    0.4 ps slow at code 0 at tt. The group delay is set by the susceptance at the two outer
    frequencies, so the fit is made there, and the modelled loss is only approximate.
    """
    omega = 2 * np.pi * np.array([F0 - HALF_SPAN, F0 + HALF_SPAN])
    per_omega = np.array([y[0].imag, y[2].imag]) / omega
    tau_squared = (per_omega[0] - per_omega[1]) / (per_omega[1] * omega[1] ** 2 - per_omega[0] * omega[0] ** 2)
    if not tau_squared > 0:
        raise MeasurementError("a varactor's capacitance does not fall with frequency: no series RC fits it")
    tau = math.sqrt(tau_squared)
    c = per_omega[0] * (1 + (omega[0] * tau) ** 2)
    return {"c": c, "r": tau / c}


# ===========================================================================
# the model, read from the design and measured at one corner
# ===========================================================================

class Model:
    """Structure of the model chain, read from the design's netlists, with its measured values.

    After measure(), values holds every parameter and deck() writes the model chain's netlist.
    """

    def __init__(self, corner, levels):
        self.corner = corner
        self.levels = levels
        self.fixtures = Fixtures()
        self.values = {}
        self.elements = []     # (kind, nodes, part key)
        self.cells = []        # attenuator cells: (name, module, nodes, control, keys)
        self.line_cells = []   # (name, nodes, fixed part keys)
        self.units = []        # (name, nodes, control, count of each varactor leaf)
        self.wiring = []       # (a, b, farad)
        self.coil = {}
        self.input_coils = []  # (name, nodes, coil values)

        self.netlist = read_spice(corner.netlist)
        top = subckt(read_spice(ROOT / "spice" / "chain.spice"), "aligner_core")
        for element in top.elements:
            nodes = [self.top_node(node) for node in element.nodes]
            if element.model in OFF_PATH:
                continue
            if element.model == "at_core":
                self.attenuator([(top, None), (subckt(read_spice(ROOT / "spice" / "at_core.spice"), "at_core"),
                                               element)])
            elif element.model == "dl":
                self.line([(top, None), (subckt(read_spice(ROOT / "spice" / "dl.spice"), "dl"), element)])
            elif element.model == "coil_pair":
                self.input_coil(element, nodes)
            else:
                self.passive(element, nodes, {}, self.levels["vcma"])

    @staticmethod
    def top_node(net):
        return "0" if net in GROUND else net

    # ---- kit parts ----------------------------------------------------------

    def passive(self, element, nodes, params, level):
        """A MIM, wire load or rppd between model nodes."""
        a, b = nodes[0], nodes[1]
        if element.model in ("cap_cmim", "cparasitic"):
            self.elements.append(("c", (a, b), self.capacitor(element, params)))
        elif element.model == "rppd":
            self.elements.append(("r", (a, b), self.rppd(element, params, level)))
        else:
            raise MeasurementError(f"no model for {element.name} ({element.model})")

    def capacitor(self, element, params):
        """A MIM or an estimated wire load, as the kit scales it at the corner."""
        if element.model == "cap_cmim":
            w, l = value(element.params["w"], params), value(element.params["l"], params)
            return self.fixtures.two_port(("cap_cmim", w, l), lambda x, y, p: [
                f"x{p}c {x} {y} cap_cmim w={w:.6e} l={l:.6e}"], 0.0)
        c = value(element.params["c"], params)
        return self.fixtures.two_port(("cparasitic", c), lambda x, y, p: [
            f"x{p}c {x} {y} cparasitic c={c:.6e}"], 0.0)

    def rppd(self, element, params, level):
        w, l = value(element.params["w"], params), value(element.params["l"], params)
        bends = value(element.params.get("b", "0"), params)
        return self.fixtures.two_port(("rppd", w, l, bends, level), lambda x, y, p: [
            f"x{p}r {x} {y} 0 rppd w={w:.6e} l={l:.6e} b={bends:g}"], level)

    # ---- input coil pair ----------------------------------------------------

    def input_coil(self, element, nodes):
        """A coil pair of aligner_core itself, its instance's values over the coil model's defaults.
        The model takes it as a line cell with no fixed capacitance."""
        coil = subckt(read_spice(ROOT / "spice" / "coil_pair.spice"), "coil_pair")
        params = {**coil.params, **element.params}
        if len(nodes) != 5 or nodes[4] != "0":
            raise MeasurementError(f"{element.name}: a coil pair has four line ends and VSS, not {nodes}")
        self.input_coils.append((element.name, nodes[:4], {name: value(params[name], {}) for name in COIL_FIELDS}))

    # ---- delay line ---------------------------------------------------------

    def line(self, levels):
        dl, instance = levels[-1]
        cell_lib = read_spice(ROOT / "spice" / "dl_cell.spice")
        coil_lib = read_spice(ROOT / "spice" / "coil_pair.spice")
        coil = subckt(coil_lib, "coil_pair")
        self.coil = {name: value(coil.params[name], {}) for name in COIL_FIELDS}

        def node(net):
            if net in dl.ports:
                return self.top_node(instance.nodes[dl.ports.index(net)])
            return "0" if net in GROUND else f"dl_{net}"

        units = {}
        for element in dl.elements:
            if element.model == "dl_cell":
                self.line_cell(element, [node(net) for net in element.nodes[:4]], subckt(cell_lib, "dl_cell"))
            elif element.model in VARACTORS:
                units.setdefault(element.nodes[2], []).append(element)
            elif element.model == "dl_drv":
                # The driver holds the units' S/D, a virtual ground of the differential mode.
                continue
            elif all(node(net) == "0" for net in element.nodes[:2]):
                # decoupling between AC grounds
                continue
            else:
                self.passive(element, [node(net) for net in element.nodes], {}, self.levels["vcmd"])

        # A unit may sit on two adjacent nodes under one driver: each node's share is a model
        # unit of its own on the same control.
        for sd, group in units.items():
            lines = sorted({(element.nodes[0], element.nodes[1]) for element in group})
            if len(lines) > 2:
                raise MeasurementError(f"unit on {sd} spans nodes {lines}, more than two")
            unit_control = control(levels, sd, {element.name for element in group})
            for k, (p, n) in enumerate(lines):
                members = [element for element in group if (element.nodes[0], element.nodes[1]) == (p, n)]
                leaves = {leaf: sum(element.model == leaf for element in members) for leaf in VARACTORS}
                name = f"unit_{sd}" if len(lines) == 1 else f"unit_{sd}_{k}"
                self.units.append((name, (node(p), node(n)), unit_control, leaves))
        for leaf in VARACTORS:
            for state, sd_level in (("on", 0.0), ("off", self.levels["vtrim"])):
                self.fixtures.varactor(("varactor", leaf, state), leaf, self.levels["vcmd"], sd_level)

    def line_cell(self, element, nodes, cell):
        params = {**cell.params, **element.params}
        if not cell.of("coil_pair"):
            raise MeasurementError("dl_cell has no coil pair")
        fixed = {"bp": [], "bn": []}
        for part in cell.elements:
            if part.model == "coil_pair":
                continue
            if part.model not in ("cap_cmim", "cparasitic") or part.nodes[0] not in fixed or part.nodes[1] != "vss":
                raise MeasurementError(f"dl_cell: no model for {part.name}")
            fixed[part.nodes[0]].append(self.capacitor(part, params))
        if sorted(fixed["bp"]) != sorted(fixed["bn"]):
            raise MeasurementError(f"{element.name}: the fixed capacitance differs between the lines")
        self.line_cells.append((element.name, nodes, fixed["bp"]))

    # ---- attenuator ---------------------------------------------------------

    def attenuator(self, levels):
        schematic, instance = levels[-1]
        flat = subckt(self.netlist, "at_core")
        if flat.ports != schematic.ports:
            raise MeasurementError("the extracted at_core and its schematic have different ports")

        def node(net):
            if net in flat.ports:
                return self.top_node(instance.nodes[flat.ports.index(net)])
            return f"at_{net}"

        claimed, gates, model_nets = set(), set(), {"inp", "inn", "outp", "outn"}
        for cell in schematic.elements:
            if cell.model not in AT_CELLS:
                continue
            leaf = AT_CELLS[cell.model]
            prefix = cell.name + "_"

            def net(name, leaf=leaf, cell=cell, prefix=prefix):
                return cell.nodes[leaf["ports"].index(name)] if name in leaf["ports"] else prefix + name

            keys = {}
            for role, (gate, a, b) in leaf["switches"].items():
                keys[role] = self.switch(flat, net(gate), net(a), net(b), claimed)
                gates.add(net(gate))
                model_nets |= {net(a), net(b)}
                if role in leaf["mirrors"]:
                    mirror = leaf["mirrors"][role]
                    self.same_switch(flat, (net(gate), net(a), net(b)), tuple(net(name) for name in mirror), claimed)
                    gates.add(net(mirror[0]))
                    model_nets |= {net(mirror[1]), net(mirror[2])}
            for role, pairs in leaf["resistors"].items():
                found = [self.find(flat, "rppd", net(a), net(b), claimed) for a, b in pairs]
                self.same_geometry(found)
                keys[role] = self.rppd(found[0], {}, self.levels["vcma"])
                model_nets |= {net(name) for pair in pairs for name in pair}
            for role, pairs in leaf["mims"].items():
                found = [self.find(flat, "cap_cmim", net(a), net(b), claimed) for a, b in pairs]
                self.same_geometry(found)
                keys[role] = self.capacitor(found[0], {})

            cell_control = control(levels, cell.nodes[leaf["ports"].index("shu")], {cell.name})
            self.cells.append((cell.name, leaf["module"], [node(net(name)) for name in leaf["nodes"]], cell_control,
                               keys))

        # line bias and anything else on the RF nets
        for element in flat.elements:
            if element.name in claimed or element.name[0] != "x":
                continue
            touched = set(element.nodes) & model_nets
            if not touched:
                continue
            if element.model != "rppd" or len(touched) != 1 or (set(element.nodes[:2]) - touched).pop() not in GROUND:
                raise MeasurementError(f"the attenuator model has no place for {element.name} ({element.model})")
            claimed.add(element.name)
            self.elements.append(("r", tuple(node(n) if n in model_nets else "0" for n in element.nodes[:2]),
                                  self.rppd(element, {}, self.levels["vcma"])))

        self.wiring += [(node(a) if a != "0" else "0", node(b) if b != "0" else "0", farad)
                        for a, b, farad in reduce_wiring(flat, model_nets, gates)]

    @staticmethod
    def find(flat, model, a, b, claimed):
        found = [element for element in flat.of(model) if set(element.nodes[:2]) == {a, b}]
        if len(found) != 1:
            raise MeasurementError(f"at_core has {len(found)} {model} between {a} and {b}, not one")
        claimed.add(found[0].name)
        return found[0]

    @staticmethod
    def same_geometry(elements):
        shapes = {(value(e.params["w"], {}), value(e.params["l"], {})) for e in elements}
        if len(shapes) != 1:
            raise MeasurementError(f"{', '.join(e.name for e in elements)} are drawn differently; "
                                   f"the model's cell is symmetric")

    def fingers(self, flat, gate, a, b):
        fingers = [element for element in flat.elements if element.model in MOS and element.nodes[1] == gate]
        if not fingers:
            raise MeasurementError(f"no switch on gate {gate}")
        for finger in fingers:
            if {finger.nodes[0], finger.nodes[2]} != {a, b} or finger.nodes[3] != "vss":
                raise MeasurementError(f"{finger.name} on gate {gate} is not between {a} and {b}")
        return fingers

    def same_switch(self, flat, side, mirror, claimed):
        def shape(fingers):
            return sorted((value(f.params["w"], {}), value(f.params["l"], {})) for f in fingers)
        if shape(self.fingers(flat, *side)) != shape(self.fingers(flat, *mirror)):
            raise MeasurementError(f"switches on {side[0]} and {mirror[0]} are drawn differently")
        claimed |= {finger.name for finger in self.fingers(flat, *mirror)}
        claimed |= {resistor.name for resistor in flat.of("rppd") if mirror[0] in resistor.nodes[:2]}

    def switch(self, flat, gate, a, b, claimed):
        """A switch as drawn: its fingers, gate resistor and the gate's wiring, on and off."""
        fingers = self.fingers(flat, gate, a, b)
        feeds = [element for element in flat.of("rppd") if gate in element.nodes[:2]]
        if len(feeds) != 1:
            raise MeasurementError(f"gate {gate} has {len(feeds)} gate resistors, not one")
        claimed |= {finger.name for finger in fingers} | {feeds[0].name}
        wires = [element for element in flat.of("c") if gate in element.nodes]
        for state, gate_level in (("on", self.corner.vdd), ("off", 0.0)):
            def body(x, y, p, gate_level=gate_level):
                where = {a: x, b: y, gate: f"{p}g", "vss": "0"}
                lines = [f"v{p}drv {p}drv 0 dc {gate_level:.6g}"]
                for k, finger in enumerate(fingers):
                    d, g, s, bulk = (where[n] for n in finger.nodes)
                    params = finger.text.split(finger.model, 1)[1]
                    lines.append(f"x{p}m{k} {d} {g} {s} {bulk} {finger.model}{params}")
                feed = feeds[0]
                rest = feed.text.split(feed.model, 1)[1]
                lines.append(f"x{p}rg {p}g {p}drv 0 rppd{rest}")
                for k, wire in enumerate(wires):
                    ends = [where.get(n, "0") for n in wire.nodes]
                    lines.append(f"c{p}w{k} {ends[0]} {ends[1]} {wire.params['value']}")
                return lines
            self.fixtures.two_port(("switch", gate, state), body, self.levels["vcma"])
        return ("switch", gate)

    # ---- values -------------------------------------------------------------

    def measure(self, session):
        """Every part's values from one AC run of the fixtures in the session."""
        measured = self.fixtures.measure(session)
        for key, y in measured.items():
            kind = key[0]
            if kind == "varactor":
                self.values[key] = series_rc(y)
            elif kind in ("cap_cmim", "cparasitic"):
                self.values[key] = capacitor(y)
            elif kind == "rppd":
                self.values[key] = resistor(y)
        for key in measured:
            if key[0] == "switch" and key[2] == "on":
                self.values[("switch", key[1])] = switch(measured[key], measured[("switch", key[1], "off")])

        # A unit's leaves in parallel, as one capacitance and series resistance a state.
        for name, nodes, unit_control, leaves in self.units:
            unit = {}
            for state in ("on", "off"):
                found = series_rc(sum(count * measured[("varactor", leaf, state)] for leaf, count in leaves.items()))
                unit[f"c_{state}"], unit[f"r_{state}"] = found["c"], found["r"]
            self.values[("unit", name)] = unit
        for key, found in self.values.items():
            numbers = found.values() if isinstance(found, dict) else [found]
            if not all(math.isfinite(number) for number in numbers):
                raise MeasurementError(f"part {key} measured as {found}")

    # ---- netlist ------------------------------------------------------------

    def deck(self):
        v = self.values
        lines = [f"* aligner model chain, corner {self.corner.name}",
                 ".model dlcell dl_cell", ".model dlunit dl_unit",
                 *[f".model {name} {module}" for module, name in AT_MODELS.items()],
                 "", "* controls, 1 V for on",
                 *[f"vth{k} th{k} 0 dc 0" for k in range(16)], *[f"vat{k} at{k} 0 dc 0" for k in range(5)],
                 "", "* attenuator cells"]
        for name, module, nodes, cell_control, keys in self.cells:
            params = []
            for role, key in keys.items():
                found = v[key]
                if key[0] == "switch":
                    params += [f"{role}_{field}={found[field]:.6e}" for field in SWITCH_FIELDS]
                elif key[0] == "rppd":
                    params += [f"{role}={found['r']:.6e}", f"{role}_cbody={found['cbody']:.6e}"]
                else:
                    params.append(f"{role}={found:.6e}")
            lines.append(f"n{name} {' '.join(nodes)} {cell_control} {AT_MODELS[module]} " + " ".join(params))

        lines += ["", "* input coil pair"]
        for name, nodes, coil in self.input_coils:
            lines.append(f"n{name} {' '.join(nodes)} dlcell "
                         + " ".join(f"{field}={number:.6e}" for field, number in coil.items()) + " cfix=0")

        lines += ["", "* attenuator wiring"]
        lines += [f"cw{k} {a} {b} {farad:.6e}" for k, (a, b, farad) in enumerate(self.wiring)]

        lines += ["", "* line cells"]
        coil = " ".join(f"{name}={number:.6e}" for name, number in self.coil.items())
        for name, nodes, keys in self.line_cells:
            lines.append(f"n{name} {' '.join(nodes)} dlcell {coil} cfix={sum(v[key] for key in keys):.6e}")

        lines += ["", "* varactor units"]
        for name, nodes, unit_control, leaves in self.units:
            unit = v[("unit", name)]
            lines.append(f"n{name} {' '.join(nodes)} {unit_control} dlunit "
                         + " ".join(f"{field}={unit[field]:.6e}" for field in ("c_on", "r_on", "c_off", "r_off")))

        lines += ["", "* DC block, wire loads and bias"]
        for k, (kind, (a, b), key) in enumerate(self.elements):
            if kind == "c":
                lines.append(f"cp{k} {a} {b} {v[key]:.6e}")
            else:
                lines.append(f"rp{k} {a} {b} {v[key]['r']:.6e}")
                lines += [f"cp{k}{end} {node} 0 {v[key]['cbody']:.6e}" for end, node in (("a", a), ("b", b))
                          if node != "0"]

        lines += ["", "* ports: INP, OUTP, INN, OUTN",
                  *[f"vp{k} p{k} 0 dc 0 ac 1 portnum {k} z0 50" for k in range(1, 5)],
                  f"cc1 p1 inp {chain.COUPLING}", f"cc2 p2 outp {chain.COUPLING}",
                  f"cc3 p3 inn {chain.COUPLING}", f"cc4 p4 outn {chain.COUPLING}", ".end"]
        return "\n".join(lines)

    def summary(self):
        """Lines that state the measured parameters, in no figure's form."""
        v = self.values
        out = []
        for leaf in VARACTORS:
            for state in ("on", "off"):
                found = v[("varactor", leaf, state)]
                out.append(f"{leaf} {state}: {found['c'] * 1e15:.3f} fF, {found['r']:.2f} ohm a line")
        for name, module, nodes, cell_control, keys in self.cells:
            for role, key in keys.items():
                if key[0] == "switch":
                    found = v[key]
                    out.append(f"{name} {role}: ron {found['ron']:.2f} ohm, coff {found['coff'] * 1e15:.2f} fF, "
                               f"terminals on {found['ca_on'] * 1e15:.2f}/{found['cb_on'] * 1e15:.2f} fF, "
                               f"off {found['ca_off'] * 1e15:.2f}/{found['cb_off'] * 1e15:.2f} fF")
        for name, nodes, coil in self.input_coils:
            out.append(f"input coil pair {name}: L(1+k) {coil['lcoil'] * (1 + coil['kcoil']) * 1e9:.3f} nH, "
                       f"{coil['rcoil']:.3f} ohm a coil, winding {coil['cside'] * 1e15:.2f} fF a side")
        out.append(f"attenuator wiring: {len(self.wiring)} capacitors, "
                   f"{sum(farad for _, _, farad in self.wiring) * 1e15:.1f} fF in all")
        return out


def reduce_wiring(flat, model_nets, gates):
    """The extraction's wiring capacitors between model nets and ground.

    Capacitors on the switch gates go with the switches. Nets that reach no device only float
    between others, and are reduced out exactly; every other net is an AC ground.
    """
    device_nets = {node for element in flat.elements if element.name[0] == "x" for node in element.nodes}
    floating = set()
    branches = []
    for element in flat.of("c"):
        a, b = element.nodes
        if a in gates or b in gates:
            continue
        ends = []
        for net in (a, b):
            if net in model_nets:
                ends.append(net)
            elif net not in device_nets and net not in flat.ports:
                floating.add(net)
                ends.append(net)
            else:
                ends.append("0")
        if ends[0] != ends[1]:
            branches.append((ends[0], ends[1], value(element.params["value"], {})))

    kept = sorted(model_nets) + ["0"]
    floating = {net for net in floating if any(net in branch[:2] for branch in branches)}
    order = kept + sorted(floating)
    index = {net: k for k, net in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for a, b, farad in branches:
        i, j = index[a], index[b]
        matrix[i, i] += farad
        matrix[j, j] += farad
        matrix[i, j] -= farad
        matrix[j, i] -= farad
    k = len(kept)
    if len(order) > k:
        inner = matrix[k:, k:]
        if np.any(np.diag(inner) <= 0):
            raise MeasurementError("a floating net of the extraction has no capacitance")
        matrix = matrix[:k, :k] - matrix[:k, k:] @ np.linalg.solve(inner, matrix[k:, :k])
    else:
        matrix = matrix[:k, :k]
    wiring = []
    for i in range(k):
        for j in range(i + 1, k):
            if -matrix[i, j] > 1e-20:
                wiring.append((kept[i], kept[j], -matrix[i, j]))
    return wiring


# ===========================================================================
# the bench's steps
# ===========================================================================

def require_built():
    """The compiled models, no older than their sources."""
    if not SOURCES:
        raise MeasurementError("no Verilog-A source in model/")
    for source in SOURCES:
        built = BUILT / (source.stem + ".osdi")
        if not built.is_file():
            raise MeasurementError(f"missing {built}: run make model")
        if source.stat().st_mtime > built.stat().st_mtime:
            raise MeasurementError(f"{built} is older than {source.name}: run make model")
    return [BUILT / (source.stem + ".osdi") for source in SOURCES]


def held_levels(core, trim_code, atten):
    """Common modes and trim level of the transistor chain at the session's condition, units off."""
    core.set_codes(0, atten, trim_code)
    chain.settled(core.session, "op", f"state {core.state}")
    levels = {name: float(core.session.vector(f"xdut.{name}").real[0]) for name in ("vcmd", "vtrim", "vcma")}
    core.session.command("destroy all")
    return levels


def extract(core, levels):
    """The model of the corner: its parts measured in the core's session, which is reloaded."""
    corner = core.corner
    model = Model(corner, levels)
    for name in (corner.header, corner.netlist):
        if not pathlib.Path(name).is_file():
            raise MeasurementError(f"missing netlist {name}")
    deck = "\n".join(["* model parameter fixtures", f".include {corner.header}", f".include {corner.netlist}", "",
                      *model.fixtures.lines, ".end"])
    core.reload(deck)
    core.session.command(f"option temp={corner.temp}")
    model.measure(core.session)
    return model


class ModelChain:
    """The model chain loaded in a session, with its codes under program control."""

    def __init__(self, corner, session, model):
        self.corner = corner
        self.session = session
        # The circuit goes before the models load: ngspice crashes at the next
        # remcirc if a model library is loaded under a circuit.
        session.command("remcirc", check=False)
        for built in require_built():
            session.command(f"osdi {built}")
        session.load(model.deck())
        self.state = None

    def set_codes(self, delay, atten):
        if not 0 <= delay <= 16 or not 0 <= atten <= 31:
            raise MeasurementError(f"codes out of range: delay {delay}, attenuation {atten}")
        for k in range(16):
            self.session.command(f"alter vth{k} dc={1 if k < delay else 0}")
        for k in range(5):
            self.session.command(f"alter vat{k} dc={atten >> k & 1}")
        self.state = (delay, atten)

    def sweep(self, name=None, analysis=chain.SWEEP):
        return chain.four_port(self.session, self.corner, analysis, f"model state {self.state}", name)

    def delay_ps(self, delay, atten, name=None):
        self.set_codes(delay, atten)
        network = self.sweep(name)
        return rf.group_delay(network) * 1e12, network
