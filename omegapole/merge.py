"""Parallel fingers of an extracted netlist merged back into multi-finger devices.

Magic extracts every gate finger as its own transistor, which makes a transient of the regulator
run about ten times slower than the schematic. Fingers of one model on the same gate, bulk and
pair of source/drain nets, with equal width and length, are written as one device with ng set to
their count and the sums of their widths, areas and perimeters, as netgen merges them for LVS.
Every other line, the wiring resistors and capacitors among them, passes through unchanged.

With resistance extraction each finger lands on its own piece of a net (NET__piece), and the
pieces are joined by wire resistors. The merged device is then tied to a centre piece of each net
by one added resistor, which gives the mean finger voltage for equal finger currents. Fingers
whose pieces are not joined, or whose spread is too wide for one device, are merged apart."""

import argparse
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field

import numpy as np

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)F?$")
OHMS = re.compile(r"^(\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|k|g)?$", re.IGNORECASE)

# The spread of a merged terminal is the worst error of the mean finger voltage per ampere through
# the terminal, over every piece where current can leave the net. On a source it moves the device
# current by gm times the spread, so 1 ohm holds 0.1 % up to a gm of 1 mS. Gate and bulk carry only
# charging current, and there the error is 2πf·C times the spread. At 25 MHz, the highest crossover
# of the regulator, 10 ohm holds 0.1 % for a gate of 0.64 pF and 100 ohm for 64 fF of junction.
SPREAD_LIMIT_OHM = 1.0
GATE_SPREAD_LIMIT_OHM = 10.0
BULK_SPREAD_LIMIT_OHM = 100.0
OPEN_OHM = 1e9               # Magic's leakage paths and Rfloat
TOLERANCE_OHM = 1e-9         # rounding of the resistance sums, for ties

CLASSES = ("channel", "gate", "bulk")
POSITIONS = ("channel", "gate", "channel", "bulk")  # drain, gate, source, bulk
LIMITS = {"channel": SPREAD_LIMIT_OHM, "gate": GATE_SPREAD_LIMIT_OHM, "bulk": BULK_SPREAD_LIMIT_OHM}


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter (f to m) and unit F, or None."""
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2)]


def value(text, where):
    found = number(text)
    if found is None:
        raise MergeError("%s: cannot read the number %r" % (where, text))
    return found


def ohms(text, where):
    found = number(text)
    match = OHMS.match(text)
    if found is None and match:
        found = float(match.group(1)) * {"meg": 1e6, "k": 1e3, "g": 1e9}[match.group(2).lower()]
    if found is None:
        raise MergeError("%s: cannot read the resistance %r" % (where, text))
    if not found > 0:
        raise MergeError("%s: resistance %r is not positive" % (where, text))
    return found


def parse_mos(line, number):
    """(name, nets, model, params) of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or words[5] not in MOS_MODELS:
        return None
    where = "line %d" % number
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError("%s: %r is not a parameter" % (where, word))
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError("%s: transistor %s has no %s" % (where, words[0], key))
    if "ng" in params or "m" in params or "nf" in params:
        raise MergeError("%s: transistor %s already has ng, nf or m" % (where, words[0]))
    return words[0], words[1:5], words[5], params


def base(node):
    """The net of a piece, the text before the first '__'."""
    return node.split("__", 1)[0]


def natural(name):
    return tuple(int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name))


@dataclass
class Finger:
    name: str
    nets: tuple  # drain, gate, source, bulk
    model: str
    params: dict
    line: int


@dataclass
class Device:
    fingers: list
    nets: tuple
    resistors: list = field(default_factory=list)  # (name, node, node, ohms)
    spreads: dict = field(default_factory=dict)  # class -> ohms


@dataclass
class Merged:
    text: str
    before: int
    after: int
    groups: int
    spreads: dict  # class -> largest over the merged devices, ohms


# WIRES OF ONE SUBCIRCUIT

class Wires:
    def __init__(self):
        self.links = []
        self.connections = Counter()  # terminals on a node other than wires
        self.nodes = set()
        self.component = {}
        self.members = {}
        self.matrices = {}

    def add(self, first, second, resistance):
        if first != second:
            self.links.append((first, second, resistance))

    def find_components(self):
        parent = {}

        def root(node):
            while parent.setdefault(node, node) != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for first, second, _ in self.links:
            parent[root(first)] = root(second)
        groups = defaultdict(list)
        for node in parent:
            groups[root(node)].append(node)
        for nodes in groups.values():
            key = min(nodes)
            self.members[key] = sorted(nodes)
            for node in nodes:
                self.component[node] = key

    def resistances(self, key):
        """Nodes of a component, their index, and the effective resistance between every pair."""
        if key not in self.matrices:
            nodes = self.members[key]
            index = {node: position for position, node in enumerate(nodes)}
            laplacian = np.zeros((len(nodes), len(nodes)))
            for first, second, resistance in self.links:
                if first in index and second in index:
                    a, b = index[first], index[second]
                    laplacian[a, a] += 1 / resistance
                    laplacian[b, b] += 1 / resistance
                    laplacian[a, b] -= 1 / resistance
                    laplacian[b, a] -= 1 / resistance
            impedance = np.zeros_like(laplacian)
            impedance[1:, 1:] = np.linalg.inv(laplacian[1:, 1:])
            diagonal = np.diag(impedance)
            self.matrices[key] = nodes, index, diagonal[:, None] + diagonal[None, :] - 2 * impedance
        return self.matrices[key]


def read(text):
    """Lines and fingers in order, and the wires of each subcircuit."""
    entries, scopes = [], [Wires()]
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            raise MergeError("line %d: continuation lines are not read" % number)
        words = line.split()
        wires = scopes[-1]
        where = "line %d" % number
        found = parse_mos(line, number)
        if found is not None:
            name, nets, model, params = found
            entries.append((len(scopes) - 1, Finger(name, tuple(nets), model, params, number)))
            wires.connections.update(nets)
            wires.nodes.update(nets)
            continue
        entries.append((len(scopes) - 1, line))
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            scopes.append(Wires())
            scopes[-1].connections.update(words[2:])
            scopes[-1].nodes.update(words[2:])
        elif head == ".ends":
            scopes.append(Wires())
        elif head[0] == "x":
            terminals = []
            for word in words[1:]:
                if "=" in word:
                    break
                terminals.append(word)
            wires.connections.update(terminals[:-1])
            wires.nodes.update(terminals[:-1])
        elif head[0] == "r":
            if len(words) != 4:
                raise MergeError("%s: resistor %s has %d fields, not 4" % (where, words[0], len(words)))
            resistance = ohms(words[3], where)
            wires.nodes.update(words[1:3])
            if resistance >= OPEN_OHM:
                continue
            if head.startswith("rw"):
                wires.add(words[1], words[2], resistance)
            else:
                wires.connections.update(words[1:3])
        elif head[0] == "c" and not head.startswith("cw") and len(words) > 2:
            wires.connections.update(words[1:3])
    for wires in scopes:
        wires.find_components()
    return entries, scopes


# CENTRE OF A NET

@dataclass
class Lump:
    node: str = None
    resistance: float = None  # None where every finger lands on node
    spread: float = 0.0
    farthest: Finger = None
    unreachable: list = field(default_factory=list)


def centre(landings, wires, group):
    """The piece that the fingers' landings (node, finger) on one net are lumped at.

    Terminals of the group, the fingers merged apart among them, are not taken as exits, since
    they draw current the same way as the landings."""
    landings = sorted(landings, key=lambda landing: (landing[0], natural(landing[1].name)))
    nodes = [node for node, _ in landings]
    if len(set(nodes)) == 1:
        return Lump(nodes[0])

    # The component with most landings is kept, and fingers landing elsewhere are merged apart.
    counts = Counter(wires.component.get(node, node) for node in nodes)
    kept = min(counts, key=lambda key: (-counts[key], key))
    unreachable = [finger for node, finger in landings if wires.component.get(node, node) != kept]
    if unreachable:
        return Lump(unreachable=unreachable)

    names, index, resistance = wires.resistances(kept)
    landed = np.array([index[node] for node in nodes])
    count = len(landed)
    mean = resistance[landed].mean(axis=0)
    exits = [index[node] for node in names if wires.connections[node] > group[node]]
    if exits:
        spread = mean + (resistance[:, exits] - mean[exits]).max(axis=1)
        spread = np.maximum(spread, 0.0)
    else:
        spread = np.zeros(len(names))

    # Least spread, then least mean distance, then the first name.
    chosen = np.flatnonzero(spread <= spread.min() + TOLERANCE_OHM)
    chosen = chosen[mean[chosen] <= mean[chosen].min() + TOLERANCE_OHM]
    node = chosen[0]

    # Mean landing voltage for a unit current in each finger, drawn out at the centre.
    distance = resistance[landed, node]
    lumped = distance.mean() - resistance[np.ix_(landed, landed)].sum() / (2 * count * count)
    far = distance.max()
    farthest = max((finger for (_, finger), each in zip(landings, distance) if each >= far - TOLERANCE_OHM),
                   key=lambda finger: natural(finger.name))
    return Lump(names[node], max(lumped, 0.0), float(spread[node]), farthest)


# PLACEMENT OF A GROUP

def landings_of(fingers):
    """{(class, net): [(node, finger)]} of a set of fingers."""
    found = defaultdict(list)
    for finger in fingers:
        for position, node in enumerate(finger.nets):
            found[POSITIONS[position], base(node)].append((node, finger))
    return found


def arrange(fingers, wires, group):
    """A device of the fingers, or the fingers that must be merged apart."""
    if len(fingers) == 1:
        return Device(fingers, fingers[0].nets), []
    lumps, worst = {}, None
    for key, landings in sorted(landings_of(fingers).items(), key=lambda item: (CLASSES.index(item[0][0]), item[0][1])):
        lump = centre(landings, wires, group)
        if lump.unreachable:
            return None, lump.unreachable
        ratio = lump.spread / LIMITS[key[0]]
        if ratio > 1 and (worst is None or ratio > worst[0]):
            worst = ratio, lump.farthest
        lumps[key] = lump
    if worst is not None:
        return None, [worst[1]]

    first = fingers[0]
    device = Device(fingers, ())
    pieces, nets = {}, []
    for position, node in enumerate(first.nets):
        key = (POSITIONS[position], base(node))
        lump = lumps[key]
        device.spreads[key[0]] = max(device.spreads.get(key[0], 0.0), lump.spread)
        if lump.resistance is None:
            nets.append(lump.node)
            continue
        if key not in pieces:
            tag = first.name + "dgsb"[position]
            piece = "%s__lump%s" % (key[1], tag)
            while piece in wires.nodes:
                piece += "_"
            wires.nodes.add(piece)
            device.resistors.append(("Rlump" + tag, piece, lump.node, lump.resistance))
            pieces[key] = piece
        nets.append(pieces[key])
    device.nets = tuple(nets)
    return device, []


def place(group, wires):
    devices = []
    terminals = Counter(node for finger in group for node in finger.nets)
    pending = [sorted(group, key=lambda finger: natural(finger.name))]
    while pending:
        fingers, apart = pending.pop(0), []
        while True:
            device, dropped = arrange(fingers, wires, terminals)
            if device is not None:
                devices.append(device)
                break
            gone = set(map(id, dropped))
            fingers = [finger for finger in fingers if id(finger) not in gone]
            apart += dropped
        if apart:
            pending.append(sorted(apart, key=lambda finger: natural(finger.name)))
    return devices


# MERGE

def group_key(scope, finger):
    drain, gate, source, bulk = finger.nets
    where = "line %d" % finger.line
    params = finger.params
    return (scope, finger.model, base(gate), base(bulk), tuple(sorted((base(drain), base(source)))),
            round(value(params["l"], where), 12), round(value(params["w"], where), 12),
            tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED and k != "l")))


def device_line(device):
    first = device.fingers[0]
    params = dict(first.params)
    for name in SUMMED:
        if name in params:
            total = sum(value(finger.params[name], "line %d" % finger.line) for finger in device.fingers)
            params[name] = "%.6g" % total
    params["ng"] = str(len(device.fingers))
    fields = " ".join("%s=%s" % (key, params[key]) for key in params)
    return "%s %s %s %s" % (first.name, " ".join(device.nets), first.model, fields)


def lump_netlist(text):
    """The netlist with parallel fingers merged, with its counts and largest spreads."""
    entries, scopes = read(text)
    groups = defaultdict(list)
    for scope, entry in entries:
        if isinstance(entry, Finger):
            for name in SUMMED:
                if name in entry.params:
                    value(entry.params[name], "line %d" % entry.line)
            groups[group_key(scope, entry)].append(entry)

    starts = defaultdict(list)
    devices = []
    for key, group in groups.items():
        for device in place(group, scopes[key[0]]):
            devices.append(device)
            starts[min(finger.line for finger in device.fingers)].append(device)

    written = []
    for _, entry in entries:
        if not isinstance(entry, Finger):
            written.append(entry)
            continue
        for device in starts.get(entry.line, []):
            written.append(device_line(device))
            written += ["%s %s %s %.6g" % resistor for resistor in device.resistors]

    merged = [device for device in devices if len(device.fingers) > 1]
    spreads = {name: max((device.spreads[name] for device in merged), default=0.0) for name in CLASSES}
    before = sum(len(group) for group in groups.values())
    return Merged("\n".join(written) + "\n", before, len(devices), len(groups), spreads)


def merge(text):
    """The netlist with parallel fingers merged, and the counts before and after."""
    merged = lump_netlist(text)
    return merged.text, merged.before, merged.after


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged = lump_netlist(text)
    except (OSError, MergeError) as error:
        print("merge: %s" % error, file=sys.stderr)
        return 1
    if not merged.before:
        print("merge: %s holds no transistor" % args.netlist, file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(merged.text)
    spreads = merged.spreads
    print("merge: %d transistors into %d devices in %d groups, largest lumped spread %.3g ohm on drain or source, "
          "%.3g ohm on gate and %.3g ohm on bulk, written to %s"
          % (merged.before, merged.after, merged.groups, spreads["channel"], spreads["gate"], spreads["bulk"], args.output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
