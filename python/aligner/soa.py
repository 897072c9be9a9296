# ---------------------------------------------------------------------------
# soa.py  safe operating area: devices, stress and ratings
# ---------------------------------------------------------------------------

import dataclasses
import re

import numpy as np

from .chain import read_netlist
from .errors import MeasurementError

# ===========================================================================
# devices of the netlist
# ===========================================================================

# the kit's MOS subcircuits: polarity and oxide
MOS_MODELS = {
    "sg13_lv_nmos": ("n", "thin"),
    "sg13_lv_pmos": ("p", "thin"),
    "sg13_hv_nmos": ("n", "thick"),
    "sg13_hv_pmos": ("p", "thick"),
}
# kit subcircuits with no gate and no junction to the circuit's nodes
PASSIVE_MODELS = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic", "rparasitic"}
# SPICE elements that carry no gate and no junction
QUIET_ELEMENTS = set("abcefghiklrv")
SUBSTRATE = "0"
# cells that hold the attenuator's RF switches
SWITCH_CELLS = ("at_pi8", "at_pi4", "at_pi2", "at_sh1", "at_sh05")


@dataclasses.dataclass
class Device:
    """One kit MOS of the flattened netlist, named as ngspice names its instance."""

    name: str
    model: str
    cells: tuple
    local: tuple
    nodes: tuple
    length_um: float = float("nan")
    width_um: float = float("nan")
    part: str = ""

    @property
    def polarity(self):
        return MOS_MODELS[self.model][0]

    @property
    def oxide(self):
        return MOS_MODELS[self.model][1]

    @property
    def cell(self):
        return self.part or (self.cells[-1] if self.cells else "")


def flatten(subcircuits, top):
    """Every kit MOS under the top level, with its terminals (d, g, s, b) as ngspice names the nodes.

    An instance of a model that is neither a subcircuit that was read, a kit MOS nor a kit passive,
    and an element of a kind that could hold a gate or a junction, fail the walk.
    """
    devices = []
    _walk(subcircuits, top, [], {}, (), devices)
    if not devices:
        raise MeasurementError("no MOS device found in the netlist")
    return devices


def _walk(subcircuits, subcircuit, path, ports, cells, devices):
    def where(node):
        if node in ports:
            return ports[node]
        return node if node == SUBSTRATE or not path else ".".join(path + [node])

    for name, _ in subcircuit.elements:
        if name[0] not in QUIET_ELEMENTS:
            raise MeasurementError(f"element {'.'.join(path + [name])} of {subcircuit.name or 'the top level'} "
                                   f"is of a kind the bench does not read")
    for name, connections, model in subcircuit.instances:
        flat = ".".join(path + [name])
        if model in MOS_MODELS:
            if len(connections) != 4:
                raise MeasurementError(f"{flat}: {len(connections)} terminals for the MOS {model}")
            devices.append(Device(flat, model, cells, tuple(connections), tuple(map(where, connections))))
        elif model in subcircuits:
            child = subcircuits[model]
            if len(connections) != len(child.ports):
                raise MeasurementError(f"{flat}: {len(connections)} connections for {len(child.ports)} ports of {model}")
            _walk(subcircuits, child, path + [name], dict(zip(child.ports, map(where, connections))),
                  cells + (model,), devices)
        elif model not in PASSIVE_MODELS:
            raise MeasurementError(f"{flat}: model {model} is not a subcircuit of the netlist nor a kit device")


def deck_devices(deck, models=()):
    """Devices of a deck's text, with the files that it includes read for their subcircuits.

    The files named in models hold the kit's device models alone and are not read. Any other
    file that includes a further one, or holds a conditional, fails: the walk would miss it.
    """
    texts = []
    for path in re.findall(r"(?im)^\s*\.include\s+(\S+)", deck):
        if path in models:
            continue
        with open(path) as stream:
            text = stream.read()
        if re.search(r"(?im)^\s*\.(include|inc|lib|if)\b", text):
            raise MeasurementError(f"{path} includes a file or holds a conditional, which the walk does not follow")
        texts.append(text)
    subcircuits, top = read_netlist(texts + [deck])
    return subcircuits, flatten(subcircuits, top)


def deck_parts(deck, schematics, models=()):
    """Devices of a deck, each flat extraction's devices named by the cells of its schematic."""
    subcircuits, devices = deck_devices(deck, models)
    drawn, _ = read_netlist([open(path).read() for path in schematics])
    for name, schematic in drawn.items():
        if name in subcircuits:
            assign_parts(devices, schematic)
    return devices


# ===========================================================================
# ngspice's expanded listing
# ===========================================================================

LISTING_DEVICE = re.compile(r"^\s*(?:\d+\s*:\s*)?(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([-+0-9.eE]+)")


def read_listing(lines):
    """Kit MOS instances of ngspice's "listing expand": name, terminals, model, W and L in um."""
    found = {}
    for line in lines:
        match = LISTING_DEVICE.match(line)
        if not match:
            continue
        name, *terminals, model, rest = match.groups()
        if ":" not in model or not re.search(r"_(nmos|pmos)_psp", model, re.I):
            continue
        sizes = dict(SIZE.findall(rest.lower()))
        if "w" not in sizes or "l" not in sizes:
            raise MeasurementError(f"listing line without W or L: {line.strip()[:120]}")
        found[name.lower()] = (tuple(node.lower() for node in terminals), model.lower(),
                               float(sizes["w"]) * 1e6, float(sizes["l"]) * 1e6)
    return found


def listing_name(device):
    return f"n.{device.name}.n{device.model}"


def check_listing(devices, listing):
    """Each device must stand in ngspice's listing with the same terminals, and no other kit MOS there.

    Takes each device's W and L from the listing, as ngspice evaluated them.
    """
    expected = {listing_name(device): device for device in devices}
    missing = sorted(set(expected) - set(listing))
    extra = sorted(set(listing) - set(expected))
    if missing or extra:
        raise MeasurementError(f"{len(missing)} devices of the netlist are not in ngspice's listing "
                               f"({', '.join(missing[:3])}) and {len(extra)} of the listing are not found "
                               f"in the netlist ({', '.join(extra[:3])})")
    for name, device in expected.items():
        terminals, model, width, length = listing[name]
        if terminals != device.nodes:
            raise MeasurementError(f"{device.name}: terminals {' '.join(device.nodes)} in the netlist, "
                                   f"{' '.join(terminals)} in ngspice's listing")
        if not model.split(":")[-1].startswith(device.model.replace("sg13_", "sg13g2_")):
            raise MeasurementError(f"{device.name}: model {device.model} in the netlist, {model} in the listing")
        device.width_um, device.length_um = width, length


# ===========================================================================
# cells of a flat extraction
# ===========================================================================

def assign_parts(devices, schematic):
    """Cell of each device of a flat extraction, from the schematic of the same subcircuit.

    A device of the extraction belongs to a schematic instance when each of its nets is a net of
    that instance's connections or one of its own (named with the instance's name and "_", as
    Magic names the nets of a child). Only a single such instance names the device's part; any
    other device keeps its extracted cell.
    """
    instances = [(name, {node for node in connections}, model) for name, connections, model in schematic.instances]
    for device in devices:
        if device.cells[-1:] != (schematic.name,):
            continue
        fits = [(name, model) for name, nets, model in instances
                if all(net in nets or net.startswith(name + "_") for net in device.local)]
        if len(fits) == 1:
            device.part = fits[0][1]


# ===========================================================================
# stress of one device over time
# ===========================================================================

def stress(polarity, drain, gate, source, bulk, substrate=0.0):
    """VGS, VGD, VDS and the largest forward bias of the device's junctions, at every time point.

    The source is the lower of the two channel terminals for an nmos and the higher for a pmos, so
    VDS is never negative for an nmos and never positive for a pmos. An nmos's junctions are S/D to
    its p bulk; a pmos's are S/D to its n-well and the n-well to the substrate.
    """
    drain, gate, source, bulk = (np.asarray(value, float) for value in (drain, gate, source, bulk))
    if polarity == "n":
        low, high = np.minimum(drain, source), np.maximum(drain, source)
        vgs, vgd = gate - low, gate - high
        forward = np.maximum(bulk - drain, bulk - source)
        return vgs, vgd, high - low, forward
    if polarity == "p":
        high, low = np.maximum(drain, source), np.minimum(drain, source)
        vgs, vgd = gate - high, gate - low
        forward = np.maximum(np.maximum(drain - bulk, source - bulk), substrate - bulk)
        return vgs, vgd, low - high, forward
    raise MeasurementError(f"unknown polarity {polarity}")


def largest(values):
    """Signed value of largest magnitude and its index."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("a stress waveform is empty or not finite")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


# ===========================================================================
# ratings
# ===========================================================================

QUANTITIES = ("vgs", "vgd", "vds", "forward")


@dataclasses.dataclass(frozen=True)
class Rating:
    """Limits in volts and um; gate[(polarity, oxide)] holds |VGS| and |VGD|, drain[oxide] |VDS|."""

    gate: dict
    drain: dict
    forward: float
    length_min_um: dict
    switch_cells: tuple
    switch_length_min_um: float
    switch_on_vds_max_v: float

    def limit(self, device, quantity):
        if quantity in ("vgs", "vgd"):
            return self.gate[(device.polarity, device.oxide)]
        if quantity == "vds":
            return self.drain[device.oxide]
        return self.forward

    def is_switch(self, device):
        return is_switch(device, self.switch_cells)

    def length_verdict(self, device, on_vds=None):
        """Where a device stands against the length rule, given its on-state |VDS| figure if it is a switch.

        "held" where the rule is met or names no length for the device, "exempt" for an RF switch at
        the switches' length whose figure is under the on-state limit, "over" for one whose figure is
        at or over it, "never on" for one with no figure, and "short" for any other device.
        """
        if not np.isfinite(device.length_um):
            raise MeasurementError(f"{device.name}: no length")
        least = self.length_min_um.get((device.polarity, device.oxide))
        # lengths from the listing carry rounding of a few parts in 1e12
        if least is None or device.length_um >= least - 1e-6:
            return "held"
        if not self.is_switch(device) or device.length_um < self.switch_length_min_um - 1e-6:
            return "short"
        if on_vds is None:
            return "never on"
        if not np.isfinite(on_vds):
            raise MeasurementError(f"{device.name}: on-state |VDS| {on_vds} is not a number")
        return "exempt" if on_vds < self.switch_on_vds_max_v else "over"

    def length_breach(self, device, on_vds=None):
        """Words on a device beyond the length rule, or "" where it holds or the device is exempt."""
        verdict = self.length_verdict(device, on_vds)
        if verdict in ("held", "exempt"):
            return ""
        words = f"L {device.length_um:g} um under {self.length_min_um[(device.polarity, device.oxide)]:g} um"
        if verdict == "over":
            return f"{words}, on-state |VDS| {on_vds:.3f} V not under {self.switch_on_vds_max_v:g} V"
        if verdict == "never on":
            return f"{words}, no on-state |VDS| figure"
        return words

    def beyond(self, device, worst):
        """Quantities whose worst value is beyond the device's limit."""
        return [quantity for quantity in QUANTITIES
                if (worst[quantity] if quantity == "forward" else abs(worst[quantity])) > self.limit(device, quantity)]

    def breaches(self, device, worst, on_vds=None):
        """Words on each limit the device is beyond, given its worst value of each quantity."""
        found = []
        length = self.length_breach(device, on_vds)
        if length:
            found.append(length)
        for quantity in self.beyond(device, worst):
            name = "forward bias" if quantity == "forward" else quantity.upper()
            found.append(f"{name} {worst[quantity]:.3f} V beyond {self.limit(device, quantity):g} V")
        return found


def rf_nodes(devices, rating, line_nodes):
    """Nodes that carry the input: the line's, the RF switches' terminals, and the channel
    terminals of every device whose gate sits on one of those (the varactors' S/D)."""
    nodes = set(line_nodes)
    for device in devices:
        if rating.is_switch(device):
            nodes |= set(device.nodes[:3])
    for device in devices:
        if device.nodes[1] in nodes:
            nodes |= {device.nodes[0], device.nodes[2]}
    return nodes - {SUBSTRATE}


def input_breaches(device, loud, quiet, rating, rf):
    """Quantities the input takes beyond their limit on a device of the RF path.

    A quantity counts where the device holds it with no input and not with the input. VGS and
    VGD count only where the gate itself carries the input, so a gate at its drive level is left
    to the drive's own rating.
    """
    if not rf & set(device.nodes[:3]):
        return []
    calm = set(rating.beyond(device, quiet))
    found = []
    for quantity in rating.beyond(device, loud):
        if quantity in calm or (quantity in ("vgs", "vgd") and device.nodes[1] not in rf):
            continue
        found.append(quantity)
    return found


class Record:
    """Worst value of each quantity of one device over runs, with the run and time where it stood."""

    def __init__(self, device):
        self.device = device
        self.worst = {quantity: 0.0 for quantity in QUANTITIES}
        self.worst["forward"] = -np.inf
        self.where = {quantity: "" for quantity in QUANTITIES}

    def add(self, device, waves, time, label):
        """Take in one run of the device, whose nodes may be named as in another deck."""
        values = stress(device.polarity, *(waves[node] for node in device.nodes))
        for quantity, series in zip(QUANTITIES, values):
            if quantity == "forward":
                index = int(np.argmax(series))
                value = float(series[index])
                better = value > self.worst[quantity]
            else:
                value, index = largest(series)
                better = abs(value) > abs(self.worst[quantity])
            if better or not self.where[quantity]:
                self.worst[quantity] = value
                self.where[quantity] = f"{label} at {time[index] * 1e9:.3f} ns"
        return values


def on_state_vds(found, name, vgs, vds, threshold, time, label):
    """Keep in found[name] a switch's largest |VDS| while its VGS is over its threshold, with where it stood.

    A run in which the switch never conducts leaves its entry as it was.
    """
    vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
    if vgs.shape != vds.shape or vgs.shape != np.shape(time):
        raise MeasurementError(f"{name}: VGS, VDS and time of unequal lengths")
    if not np.all(np.isfinite(vgs)) or not np.all(np.isfinite(vds)) or not np.isfinite(threshold):
        raise MeasurementError(f"{name}: VGS, VDS or threshold not finite")
    on = np.nonzero(vgs > threshold)[0]
    if not on.size:
        return
    index = on[np.argmax(np.abs(vds[on]))]
    value = float(abs(vds[index]))
    if name not in found or value > found[name][0]:
        found[name] = (value, f"{label} at {time[index] * 1e9:.3f} ns")


def length_exemptions(devices, on_vds, rating):
    """Verdict, figure and where it stood for each RF switch at the switches' length under the length rule.

    devices maps names to devices, on_vds names to (|VDS|, where) as on_state_vds keeps them. A
    switch shorter than the switches' length is left out, since no figure can exempt it.
    """
    found = {}
    for name, device in devices.items():
        if not rating.is_switch(device):
            continue
        value, where = on_vds.get(name, (None, ""))
        verdict = rating.length_verdict(device, value)
        if verdict in ("exempt", "over", "never on"):
            found[name] = (verdict, value, where)
    return found


def exempt_summary(exemptions):
    """Number of exempt switches and the largest on-state |VDS| among them (0 where none is exempt)."""
    values = [value for verdict, value, _ in exemptions.values() if verdict == "exempt"]
    return len(values), max(values, default=0.0)


def save_nodes(session, nodes, width=400):
    """Save commands of a few hundred characters each: ngspice garbles a longer command line."""
    lines, line = [], []
    for node in nodes:
        if line and len(" ".join(line)) + len(node) > width:
            lines.append(line)
            line = []
        line.append(f"v({node})")
    lines += [line] if line else []
    for words in lines:
        output = session.command("save " + " ".join(words))
        if any("not saved" in text.lower() or "missing" in text.lower() for text in output):
            raise MeasurementError(f"ngspice refused a save: {' '.join(output).strip()[:160]}")


def node_waves(session, nodes, substrate=SUBSTRATE):
    """Voltage of every node after a run, the substrate as zeros; a missing vector fails."""
    time = session.vector("time").real
    waves = {substrate: np.zeros_like(time)}
    for node in nodes:
        waves[node] = np.zeros_like(time) if node == substrate else session.vector(f"v({node})").real
        if waves[node].shape != time.shape:
            raise MeasurementError(f"vector v({node}) has {waves[node].size} points for {time.size} times")
    return time, waves


def terminal_nodes(devices):
    return sorted({node for device in devices for node in device.nodes} - {SUBSTRATE})


def extremes(waves, nodes, keep):
    """Lowest and highest voltage over the kept time points, each with its node."""
    if not nodes:
        raise MeasurementError("no node to take extremes of")
    low = min(nodes, key=lambda node: float(np.min(waves[node][keep])))
    high = max(nodes, key=lambda node: float(np.max(waves[node][keep])))
    return (float(np.min(waves[low][keep])), low), (float(np.max(waves[high][keep])), high)


def is_switch(device, cells=SWITCH_CELLS):
    return device.polarity == "n" and device.oxide == "thick" and device.cell in cells


def switch_nodes(devices, cells=SWITCH_CELLS):
    """Channel nodes of the attenuator's RF switches."""
    return sorted({node for device in devices if is_switch(device, cells)
                   for node in (device.nodes[0], device.nodes[2])} - {SUBSTRATE})
