import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import root

MODELS = {"sg13_hv_nmos": ("nmos", 1.0), "sg13_hv_pmos": ("pmos", -1.0)}
SMALL_SIGNAL = ("gm", "gds", "gmb")


class CircuitError(Exception):
    pass


@dataclass
class Mos:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float
    ng: int = 1

    @property
    def kind(self):
        return MODELS[self.model][0]

    @property
    def polarity(self):
        return MODELS[self.model][1]

    @classmethod
    def from_json(cls, entry):
        pins = entry["pins"]
        if entry["model"] not in MODELS:
            raise CircuitError(f"device {entry['name']}: unknown model {entry['model']}")
        return cls(entry["name"], entry["model"], pins["d"], pins["g"], pins["s"], pins["b"],
                   float(entry["w_um"]), float(entry["l_um"]), int(entry["ng"]))

    def to_json(self):
        return {"name": self.name, "model": self.model,
                "pins": {"d": self.d, "g": self.g, "s": self.s, "b": self.b},
                "w_um": self.w_um, "l_um": self.l_um, "ng": self.ng}


@dataclass
class Bias:
    """Terminal voltages of one device, as magnitudes in the table's frame."""
    vgs: float
    vds: float
    vsb: float
    reversed: bool = False


def stamps(device, values, with_caps=True):
    """Small-signal entries of one MOS from its table values.

    Returns the conductance entries as (row node, column node, siemens), with the current
    leaving the row node, and the capacitor branches as (node, node, farads), none without caps.
    """
    d, s = (device.s, device.d) if values["reversed"] else (device.d, device.s)
    gm, gds, gmb = (values[k] for k in SMALL_SIGNAL)
    entries = []
    # current d to s = gm vgs + gds vds + gmb vbs, the same form for both polarities
    for row, sign in ((d, 1.0), (s, -1.0)):
        entries += [(row, device.g, sign * gm), (row, d, sign * gds), (row, device.b, sign * gmb),
                    (row, s, -sign * (gm + gds + gmb))]
    if not with_caps:
        return entries, []
    branches = [(a, b, abs(values[name])) for a, b, name in
                ((device.g, s, "cgs"), (device.g, d, "cgd"), (device.g, device.b, "cgb"),
                 (d, device.b, "cjd"), (s, device.b, "cjs"))]
    return entries, branches


@dataclass
class OperatingPoint:
    voltages: dict
    devices: dict = field(default_factory=dict)

    def __getitem__(self, node):
        return self.voltages[node]


class Circuit:
    """MOS devices, fixed node voltages and ideal current sources, solved with gm/ID tables."""

    def __init__(self, devices, fixed, sources=()):
        self.devices = list(devices)
        self.fixed = dict(fixed)
        self.sources = list(sources)           # (amps, node the current leaves, node it enters)
        nodes = []
        for device in self.devices:
            for node in (device.d, device.g, device.s, device.b):
                if node not in self.fixed and node not in nodes:
                    nodes.append(node)
        for _, leaves, enters in self.sources:
            for node in (leaves, enters):
                if node not in self.fixed and node not in nodes:
                    nodes.append(node)
        self.nodes = nodes

    # TERMINAL VOLTAGES

    @staticmethod
    def bias(device, voltages):
        p = device.polarity
        vd, vg, vs, vb = (voltages[n] for n in (device.d, device.g, device.s, device.b))
        reversed_ = p * (vd - vs) < 0
        if reversed_:
            vd, vs = vs, vd
        return Bias(p * (vg - vs), p * (vd - vs), p * (vs - vb), reversed_)

    def _current(self, tables, device, voltages, clip):
        """Current into the drain pin (NMOS convention), from the table."""
        bias = self.bias(device, voltages)
        table = tables[device.kind]
        vgs, vds, vsb = bias.vgs, bias.vds, bias.vsb
        if clip:
            vgs = min(max(vgs, table.vgs[0]), table.vgs[-1])
            vds = min(max(vds, table.vds[0]), table.vds[-1])
            vsb = min(max(vsb, table.vsb[0]), table.vsb[-1])
        current = table.at(device.w_um, device.l_um, vgs, vds, vsb)["id"]
        # below the table's lowest VDS the device is taken as a resistor to keep the solver moving
        if clip and bias.vds < table.vds[0]:
            current *= max(bias.vds, 0.0) / table.vds[0]
        current *= device.polarity
        return -current if bias.reversed else current

    # DC SOLUTION

    def residual(self, tables, values, clip=True):
        voltages = dict(self.fixed)
        voltages.update(zip(self.nodes, values))
        leaving = dict.fromkeys(self.nodes, 0.0)
        for device in self.devices:
            current = self._current(tables, device, voltages, clip)
            if device.d in leaving:
                leaving[device.d] += current
            if device.s in leaving:
                leaving[device.s] -= current
        for amps, leaves, enters in self.sources:
            if leaves in leaving:
                leaving[leaves] += amps
            if enters in leaving:
                leaving[enters] -= amps
        return np.array([leaving[n] for n in self.nodes])

    def solve(self, tables, guess, tolerance=1e-11):
        missing = [n for n in self.nodes if n not in guess]
        if missing:
            raise CircuitError(f"no starting voltage for nodes {missing}")
        start = np.array([guess[n] for n in self.nodes], dtype=float)
        scale = 1e6
        result = root(lambda v: self.residual(tables, v) * scale, start, method="hybr",
                      options={"xtol": 1e-10, "maxfev": 4000})
        error = np.max(np.abs(self.residual(tables, result.x, clip=False))) if result.success else math.inf
        if not result.success or error > tolerance:
            raise CircuitError(f"DC solution did not converge ({result.message.strip()}, residual {error:.3g} A)")
        voltages = dict(self.fixed)
        voltages.update(zip(self.nodes, result.x.tolist()))
        op = OperatingPoint(voltages)
        for device in self.devices:
            bias = self.bias(device, voltages)
            table = tables[device.kind]
            values = table.at(device.w_um, device.l_um, bias.vgs, bias.vds, bias.vsb)
            op.devices[device.name] = {"vgs": bias.vgs, "vds": bias.vds, "vsb": bias.vsb,
                                       "reversed": bias.reversed, **values}
        return op

    # SMALL SIGNAL

    def admittance(self, op, frequency=0.0, with_caps=False):
        """Nodal admittance matrix over the free nodes; fixed nodes are AC ground."""
        index = {n: i for i, n in enumerate(self.nodes)}
        size = len(self.nodes)
        y = np.zeros((size, size), dtype=complex if with_caps else float)

        def add(row, column, value):
            if row in index and column in index:
                y[index[row], index[column]] += value

        for device in self.devices:
            entries, branches = stamps(device, op.devices[device.name], with_caps)
            for row, column, value in entries:
                add(row, column, value)
            if with_caps:
                omega = 2j * math.pi * frequency
                for a, b, farads in branches:
                    c = farads * omega
                    add(a, a, c)
                    add(b, b, c)
                    add(a, b, -c)
                    add(b, a, -c)
        return y

    def impedance(self, op, node, frequency=0.0, with_caps=False):
        """Driving-point impedance at node, all fixed nodes grounded."""
        if node not in self.nodes:
            raise CircuitError(f"node {node} is fixed or absent")
        y = self.admittance(op, frequency, with_caps)
        excitation = np.zeros(len(self.nodes), dtype=y.dtype)
        excitation[self.nodes.index(node)] = 1.0
        try:
            response = np.linalg.solve(y, excitation)
        except np.linalg.LinAlgError as error:
            raise CircuitError(f"singular admittance matrix: {error}") from None
        return response[self.nodes.index(node)]
