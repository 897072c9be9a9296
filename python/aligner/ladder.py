# ---------------------------------------------------------------------------
# ladder.py  ABCD cascade of the attenuator and delay line
# ---------------------------------------------------------------------------

import math

import numpy as np

from .errors import MeasurementError

Z0 = 50.0
F0 = 2e9
HALF_SPAN = 50e6
NODES = ("l0", "l1", "l2", "l3", "out")
ENDS = ("l0", "out")
LEAVES = ("dl_var", "dl_var4")

# 40 to 60 ohm a side: an interior node carries L/Z^2, an end node half of it
Z_LOW = 40.0
Z_HIGH = 60.0


# ===========================================================================
# two-port algebra, arrays shaped (frequencies, 2, 2)
# ===========================================================================

def series(z):
    z = np.atleast_1d(np.asarray(z, complex))
    m = np.zeros(z.shape + (2, 2), complex)
    m[..., 0, 0] = m[..., 1, 1] = 1
    m[..., 0, 1] = z
    return m


def shunt(y):
    y = np.atleast_1d(np.asarray(y, complex))
    m = np.zeros(y.shape + (2, 2), complex)
    m[..., 0, 0] = m[..., 1, 1] = 1
    m[..., 1, 0] = y
    return m


def cascade(*stages):
    if not stages:
        raise MeasurementError("a cascade needs at least one stage")
    total = stages[0]
    for stage in stages[1:]:
        total = total @ stage
    return total


def to_s(abcd, z0=Z0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    den = a + b / z0 + c * z0 + d
    s = np.empty_like(abcd)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / den
    s[..., 0, 1] = 2 * (a * d - b * c) / den
    s[..., 1, 0] = 2 / den
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / den
    return s


def from_s(s, z0=Z0):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    if np.any(s21 == 0):
        raise MeasurementError("a two-port with S21 = 0 has no ABCD matrix")
    m = np.empty_like(s)
    m[..., 0, 0] = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    m[..., 0, 1] = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    m[..., 1, 0] = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    m[..., 1, 1] = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return m


def index_of(frequency, f):
    k = int(np.argmin(np.abs(frequency - f)))
    if abs(frequency[k] - f) > 1e-6 * f:
        raise MeasurementError(f"no point at {f / 1e9:g} GHz in the sweep")
    return k


def group_delay(frequency, s21, f0=F0, half_span=HALF_SPAN):
    """-d(phase)/d(omega) of S21 by central difference over f0 -+ half_span, in s."""
    frequency = np.asarray(frequency)
    low, high = index_of(frequency, f0 - half_span), index_of(frequency, f0 + half_span)
    turn = np.angle(s21[..., high] / s21[..., low])
    return -turn / (2 * np.pi * (frequency[high] - frequency[low]))


def db(x):
    return 20 * np.log10(np.abs(x))


# ===========================================================================
# impedance window of a node
# ===========================================================================

def window(inductance, node):
    """Least and largest capacitance a side of a node, farad."""
    share = 0.5 if node in ENDS else 1.0
    return share * inductance / Z_HIGH ** 2, share * inductance / Z_LOW ** 2


def impedance(inductance, node, capacitance):
    if capacitance <= 0:
        raise MeasurementError(f"node {node} carries no capacitance")
    share = 0.5 if node in ENDS else 1.0
    return math.sqrt(share * inductance / capacitance)


def in_window(inductance, node, capacitance):
    low, high = window(inductance, node)
    return low <= capacitance <= high


# ===========================================================================
# the line and the chain
# ===========================================================================

class Parts:
    """Measured admittances a side at the sweep frequencies, for one condition.

    slices[(leaf, state)] is one leaf's admittance a line; state is "on" or an off level
    (V_CMD - V_TRIM in volts) from the measured grid, interpolated between its points.
    """

    def __init__(self, frequency, slice_on, slice_off, off_levels, mim, cparasitic, bias, attenuator, wire,
                 front=None):
        self.frequency = np.asarray(frequency, float)
        self.slice_on = slice_on              # leaf -> Y(f)
        self.slice_off = slice_off            # leaf -> Y(level, f)
        self.off_levels = np.asarray(off_levels, float)
        self.mim = mim                        # (area F/m^2, perimeter F/m)
        self.cparasitic = cparasitic          # F per F asked
        self.bias = bias                      # Y(f) of one 5 kohm bias resistor
        self.attenuator = attenuator          # state -> ABCD (f, 2, 2), half circuit
        self.wire = wire                      # F a side between attenuator and DC block
        self.front = front                    # ABCD (f, 2, 2) of the input coil pair, or None
        for name, value in (("attenuator", attenuator), ("slice_on", slice_on), ("slice_off", slice_off)):
            if not value:
                raise MeasurementError(f"parts: no {name} measured")
        if len(self.off_levels) < 2 or np.any(np.diff(self.off_levels) <= 0):
            raise MeasurementError("parts: off levels must rise")

    @property
    def omega(self):
        return 2 * np.pi * self.frequency

    def set_front(self, abcd):
        """The input coil pair ahead of the attenuator; a cached narrow copy is dropped with it."""
        self.front = abcd
        self.narrowed = None

    def entry(self, atten):
        """Input coil pair and attenuator in one state, half circuit."""
        if atten not in self.attenuator:
            raise MeasurementError(f"no attenuator sweep for state {atten}")
        m = self.attenuator[atten]
        return m if self.front is None else self.front @ m

    def off(self, leaf, level):
        grid = self.off_levels
        if not grid[0] <= level <= grid[-1]:
            raise MeasurementError(f"off level {level:.3f} V outside the measured {grid[0]:.3f} to {grid[-1]:.3f} V")
        k = min(int(np.searchsorted(grid, level)), len(grid) - 1)
        k = max(k, 1)
        t = (level - grid[k - 1]) / (grid[k] - grid[k - 1])
        return (1 - t) * self.slice_off[leaf][k - 1] + t * self.slice_off[leaf][k]

    def mim_c(self, side):
        area, perimeter = self.mim
        return area * side * side + perimeter * 4 * side


class Line:
    """The line's structure: coil, fixed MIM sides and units in fill order.

    units is a list of {node: slices}; a unit touches one node or two adjacent ones.
    """

    def __init__(self, lcoil, kcoil, fixed, units, block_side=142e-6, bottom_plate=150e-15,
                 wire=10e-15, cside=40e-15, q=10.0, bottom_on_line=True):
        self.lcoil = lcoil
        self.kcoil = kcoil
        self.fixed = dict(fixed)
        self.units = [dict(unit) for unit in units]
        self.block_side = block_side
        self.bottom_plate = bottom_plate
        self.wire = wire
        self.cside = cside
        self.q = q
        self.bottom_on_line = bottom_on_line
        for unit in self.units:
            nodes = sorted(NODES.index(node) for node in unit)
            if len(nodes) > 2 or (len(nodes) == 2 and nodes[1] - nodes[0] != 1):
                raise MeasurementError(f"a unit spans nodes {sorted(unit)}, not one or two adjacent ones")

    @property
    def inductance(self):
        return self.lcoil * (1 + self.kcoil)

    @property
    def rcoil(self):
        return 2 * math.pi * F0 * self.inductance / self.q

    @staticmethod
    def leaves(slices):
        return {"dl_var4": slices // 4, "dl_var": slices % 4}

    def slices_on(self, node):
        return sum(unit.get(node, 0) for unit in self.units)

    def node_admittance(self, parts, node, code, off_level):
        """Admittance a side of a node's own parts at a delay code."""
        w = parts.omega
        y = np.zeros_like(w, complex)
        # the coil pair's winding capacitance is its own model's, not an estimated wire load
        c = self.cside / 2 * (1 if node in ENDS else 2)
        if node != "l0":
            c += parts.cparasitic * self.wire
        if node in self.fixed and self.fixed[node] > 0:
            c += parts.mim_c(self.fixed[node])
        if node == "l0" and self.bottom_on_line:
            c += parts.cparasitic * self.bottom_plate
        y += 1j * w * c
        if node in ENDS:
            y += parts.bias
        for k, unit in enumerate(self.units):
            slices = unit.get(node, 0)
            if not slices:
                continue
            for leaf, count in self.leaves(slices).items():
                if count:
                    y += count * (parts.slice_on[leaf] if k < code else parts.off(leaf, off_level))
        return y

    def open_admittance(self, parts, node, code, off_level, atten=0):
        """Admittance a side of a node with both of its coils open, as the chain bench measures it.

        L0 also carries the DC block in series with the attenuator's output (input port on Z0 behind
        the input coil pair, the state given) and OUT the output port's Z0.
        """
        w = parts.omega
        y = self.node_admittance(parts, node, code, off_level)
        if node == "l0":
            behind = attenuator_output(parts, atten) + 1j * w * parts.wire
            if not self.bottom_on_line:
                behind = behind + 1j * w * parts.cparasitic * self.bottom_plate
            y = y + 1 / (self.block_impedance(parts) + 1 / behind)
        elif node == "out":
            y = y + 1 / Z0
        return y

    def capacitance(self, parts, node, code, off_level, atten=0):
        """Capacitance a side of a node at F0 with its coils open."""
        k = index_of(parts.frequency, F0)
        return self.open_admittance(parts, node, code, off_level, atten)[k].imag / parts.omega[k]

    def block_impedance(self, parts):
        return 0.055 + 1 / (1j * parts.omega * parts.mim_c(self.block_side))

    def node_codes(self, parts, node, off_level):
        """Admittance a side of a node's own parts at every code, shaped (units + 1, frequencies)."""
        fixed = Line(self.lcoil, self.kcoil, self.fixed, [], self.block_side, self.bottom_plate, self.wire,
                     self.cside, self.q, self.bottom_on_line).node_admittance(parts, node, 0, off_level)
        on, off = [], []
        for unit in self.units:
            counts = self.leaves(unit.get(node, 0))
            on.append(sum(n * parts.slice_on[leaf] for leaf, n in counts.items()))
            off.append(sum(n * parts.off(leaf, off_level) for leaf, n in counts.items()))
        on = np.array(on, complex).reshape(len(self.units), -1) * np.ones_like(fixed)
        off = np.array(off, complex).reshape(len(self.units), -1) * np.ones_like(fixed)
        zero = np.zeros((1,) + fixed.shape, complex)
        switched = np.concatenate([zero, np.cumsum(on, axis=0)]) + \
            np.concatenate([np.cumsum(off[::-1], axis=0)[::-1], zero])
        return fixed + switched

    def cascade_with(self, parts, admittance):
        """DC block to OUT, half circuit, each node's own parts given by admittance(node)."""
        w = parts.omega
        stages = [series(self.block_impedance(parts))]
        if not self.bottom_on_line:
            stages.insert(0, shunt(1j * w * parts.cparasitic * self.bottom_plate))
        arm = series(1j * w * self.inductance + self.rcoil)
        for k, node in enumerate(NODES):
            if k:
                stages.append(arm)
            stages.append(shunt(admittance(node)))
        return cascade(*stages)

    def abcd_codes(self, parts, off_level):
        """DC block to OUT, half circuit, at every code, shaped (units + 1, frequencies, 2, 2)."""
        return self.cascade_with(parts, lambda node: self.node_codes(parts, node, off_level))

    def abcd(self, parts, code, off_level):
        """DC block to OUT, half circuit."""
        return self.cascade_with(parts, lambda node: self.node_admittance(parts, node, code, off_level))


def coil_pair(frequency, lcoil, kcoil, rcoil, cside):
    """Half circuit of a coupled coil pair as spice/coil_pair.spice draws it: L(1+k) and one coil's
    series resistance, and half of the winding capacitance a side at each end."""
    w = 2 * np.pi * np.asarray(frequency, float)
    end = shunt(1j * w * cside / 2)
    return cascade(end, series(1j * w * lcoil * (1 + kcoil) + rcoil), end)


def coupling(frequency, farad=50e-12):
    return series(1 / (1j * 2 * np.pi * np.asarray(frequency) * farad))


def chain_s(parts, line, code, atten, off_level):
    """S-parameters of the chain between the bench's 50 ohm ports, half circuit."""
    f = parts.frequency
    total = cascade(coupling(f), parts.entry(atten), shunt(1j * parts.omega * parts.wire),
                    line.abcd(parts, code, off_level), coupling(f))
    return to_s(total)


def attenuator_output(parts, atten=0):
    """Admittance a side looking back into the attenuator from its output, with Z0 behind the input
    coil pair."""
    m = parts.entry(atten)
    a, b, c, d = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
    return (a + c * Z0) / (b + d * Z0)
