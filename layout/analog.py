import json
import math
import os

import pya

from blocks import LAYERS, Block, LayoutError, Pin, box, dbu

LABEL_LAYER = (30, 25)     # Metal3 text

# RULES AND PITCHES (um)
CONT = 0.16
POLY_CONT_ENCLOSURE = 0.07
M1_CONT_ENDCAP = 0.05
VIA = 0.19
VIA_SPACE = 0.29           # array spacing, also fine for single rows
VIA_ENCLOSURE = 0.055      # covers every endcap rule of Via1 and Via2
PAD_WIDTH = 0.22           # Metal1 landing for one via on a 0.16 strip
PAD_LENGTH = 0.30
TRACK_WIDTH = 0.30
TRACK_SPACE = 0.30
TRACK_END_SPACE = 0.50
TRACK_OVERHANG = 0.20
TRACK_MIN_LENGTH = 1.00
COLUMN_WIDTH = 0.30
COLUMN_PITCH = 0.60
PIN_LENGTH = 1.00          # port column above the top row's channel
GATE_BAR_GAP = 0.20        # Activ to poly bar
GATE_BAR_HEIGHT = CONT + 2 * POLY_CONT_ENCLOSURE
CHANNEL_GAP = 0.50         # row outline to first track
ROW_GAP = 1.00
DEVICE_GAP = 1.00          # Activ to Activ inside a row
NWELL_ENCLOSURE = 0.62     # thick-oxide PMOS and ntap
NWELL_SPACE = 2.60         # different nets, also clears the ntap's nBuLay (NBL.c, NBL.d)
PSD_ENCLOSURE = 0.18
PSD_END = 0.40             # the PCell's own pSD reach below Activ
PSD_BAR_ENCLOSURE = 0.20
TGO_ENCLOSURE = 0.70
TAP_SIZE = 1.0             # NBL.a needs an ntap1 1 um wide
LATCHUP_REACH = 20.0       # LU.a, LU.b
LATCHUP_STEP = 0.2

MODELS = {"sg13_hv_pmos": ("pmos", "pmosHV"), "sg13_hv_nmos": ("nmos", "nmosHV")}
PINS = ("d", "g", "s", "b")


def um(value):
    return value / 1000.0


# SIZING FILE
class Device:
    def __init__(self, entry, index):
        where = "device %d" % index
        if not isinstance(entry, dict):
            raise LayoutError("%s is not an object" % where)
        for key in ("name", "model", "pins", "w_um", "l_um", "ng"):
            if key not in entry:
                raise LayoutError("%s has no '%s'" % (where, key))
        self.name = entry["name"]
        if not isinstance(self.name, str) or not self.name:
            raise LayoutError("%s has no usable name" % where)
        where = "device %s" % self.name
        if entry["model"] not in MODELS:
            raise LayoutError("%s: unknown model '%s'" % (where, entry["model"]))
        self.model = entry["model"]
        self.kind, self.pcell = MODELS[self.model]
        pins = entry["pins"]
        if not isinstance(pins, dict) or sorted(pins) != sorted(PINS):
            raise LayoutError("%s: pins must be exactly d, g, s, b" % where)
        if not all(isinstance(pins[pin], str) and pins[pin] for pin in PINS):
            raise LayoutError("%s: every pin needs a net name" % where)
        self.pins = dict(pins)
        for key in ("w_um", "l_um"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise LayoutError("%s: %s must be a positive number" % (where, key))
        ng = entry["ng"]
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            raise LayoutError("%s: ng must be a positive integer" % where)
        self.w = float(entry["w_um"])
        self.l = float(entry["l_um"])
        self.ng = ng
        self.finger = self.w / ng
        if self.finger < 0.3 - 1e-9:
            raise LayoutError("%s: finger width %.3f um is under 0.3 um" % (where, self.finger))
        if self.l < 0.4 - 1e-9:
            raise LayoutError("%s: length %.3f um is under the kit's minimum" % (where, self.l))


def read_sizing(path, cell):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise LayoutError("cannot read sizing file %s: %s" % (path, error))
    except ValueError as error:
        raise LayoutError("sizing file %s is not JSON: %s" % (path, error))
    if not isinstance(data, dict):
        raise LayoutError("sizing file %s holds no object" % path)
    if data.get("cell") != cell:
        raise LayoutError("sizing file %s is for cell %r, not %r" % (path, data.get("cell"), cell))
    ports = data.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and p for p in ports):
        raise LayoutError("sizing file %s has no port list" % path)
    if len(set(ports)) != len(ports):
        raise LayoutError("sizing file %s repeats a port" % path)
    entries = data.get("devices")
    if not isinstance(entries, list) or not entries:
        raise LayoutError("sizing file %s has no device list" % path)
    devices = [Device(entry, index) for index, entry in enumerate(entries)]
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise LayoutError("sizing file %s repeats a device name" % path)
    return ports, {device.name: device for device in devices}


def given_devices(cell, ports, entries):
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and p for p in ports):
        raise LayoutError("cell %s has no port list" % cell)
    if len(set(ports)) != len(ports):
        raise LayoutError("cell %s repeats a port" % cell)
    if not isinstance(entries, list) or not entries:
        raise LayoutError("cell %s has no device list" % cell)
    devices = [Device(entry, index) for index, entry in enumerate(entries)]
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise LayoutError("cell %s repeats a device name" % cell)
    return list(ports), {device.name: device for device in devices}


# PLACED ITEMS
class Item:
    """A device or tap in a row, in the row's own frame (Activ bottom at y = 0)."""

    def __init__(self):
        self.x = 0.0
        self.width = 0.0
        self.height = 0.0
        self.top = 0.0         # highest drawn poly or Activ
        self.cell = None
        self.strips = []       # (x0, x1, net) Metal1 in the item's frame
        self.gate = None


class Tap(Item):
    def __init__(self, layout, kind, net):
        super().__init__()
        self.kind = kind
        self.net = net
        self.bulk = net
        self.name = "%s:%s" % ("ntap1" if kind == "pmos" else "ptap1", net)
        size = "%gu" % TAP_SIZE
        self.cell = make_pcell(layout, "ntap1" if kind == "pmos" else "ptap1", {"w": size, "l": size})
        metal = shapes_of(layout, self.cell, "Metal1")
        if not metal:
            raise LayoutError("the kit drew %s without Metal1" % self.name)
        self.metal = bbox_um(metal)
        self.width = TAP_SIZE
        self.height = TAP_SIZE
        self.top = TAP_SIZE


class Transistor(Item):
    def __init__(self, layout, device):
        super().__init__()
        self.name = device.name
        self.kind = device.kind
        self.bulk = device.pins["b"]
        params = {"w": "%gu" % device.w, "l": "%gu" % device.l, "ng": str(device.ng)}
        self.cell = make_pcell(layout, device.pcell, params)

        active = shapes_of(layout, self.cell, "Activ")
        metal = sorted(shapes_of(layout, self.cell, "Metal1"), key=lambda b: b.left)
        poly = sorted(shapes_of(layout, self.cell, "GatPoly"), key=lambda b: b.left)
        contacts = shapes_of(layout, self.cell, "Cont")
        if len(metal) != device.ng + 1 or len(poly) != device.ng:
            raise LayoutError("the kit drew %s with %d strips and %d gates for ng=%d"
                              % (device.name, len(metal), len(poly), device.ng))
        for strip in metal:
            if not any(strip.contains(c.center()) for c in contacts):
                raise LayoutError("the kit drew %s with an uncontacted strip" % device.name)
        outline = bbox_um(active)
        if abs(outline[0]) > 1e-6 or abs(outline[1]) > 1e-6:
            raise LayoutError("the kit moved the Activ of %s off the origin" % device.name)
        self.width = outline[2]
        self.height = outline[3]
        if abs(self.height * device.ng - device.w) > 0.01 * device.w:
            raise LayoutError("the kit drew %s %.3f um wide, not %.3f um"
                              % (device.name, self.height * device.ng, device.w))

        # alternate source and drain, source first as the PCell pins them
        for index, strip in enumerate(metal):
            net = device.pins["s"] if index % 2 == 0 else device.pins["d"]
            self.strips.append((um(strip.left), um(strip.right), net))
        self.fingers = [(um(b.left), um(b.right)) for b in poly]
        bar_bottom = self.height + GATE_BAR_GAP
        self.gate = {
            "net": device.pins["g"],
            "bar": (self.fingers[0][0], bar_bottom, self.fingers[-1][1], bar_bottom + GATE_BAR_HEIGHT),
        }
        self.top = bar_bottom + GATE_BAR_HEIGHT


def make_pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise LayoutError("PCell %s of library SG13_dev not found (is KLAYOUT_PATH set to the kit's klayout folder?)"
                          % name)
    return cell


def shapes_of(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()]


def bbox_um(boxes):
    total = pya.Box()
    for item in boxes:
        total += item
    return (um(total.left), um(total.bottom), um(total.right), um(total.top))


# ROWS
class Row:
    def __init__(self, cell, order, flip):
        self.cell = cell
        self.flip = flip
        self.items = []
        self.kind = None
        for entry in order:
            if entry.startswith("tap:"):
                if not entry[4:]:
                    raise LayoutError("tap without a net in a row")
                self.items.append(entry[4:])
                continue
            if entry not in cell.devices:
                raise LayoutError("row names %s, which the sizing file does not list" % entry)
            device = cell.devices[entry]
            if self.kind not in (None, device.kind):
                raise LayoutError("row mixes NMOS and PMOS at %s" % entry)
            self.kind = device.kind
            self.items.append(device)
        if self.kind is None:
            raise LayoutError("a row holds no transistor")
        self.items = [Tap(cell.layout, self.kind, entry) if isinstance(entry, str)
                      else Transistor(cell.layout, entry) for entry in self.items]
        if not any(isinstance(item, Tap) for item in self.items):
            raise LayoutError("row with %s has no tap" % self.items[0].name)
        self.place()
        self.add_reach_taps()
        self.taps = [item for item in self.items if isinstance(item, Tap)]
        self.sd_pins = []
        self.gate_pins = []
        self.collect_pins()
        self.strap = None

    def place(self):
        groups = []
        x = 0.0
        previous = None
        for item in self.items:
            if previous is not None:
                if self.kind == "pmos" and item.bulk != previous.bulk:
                    x += 2 * NWELL_ENCLOSURE + NWELL_SPACE
                else:
                    x += DEVICE_GAP
            if not groups or (self.kind == "pmos" and item.bulk != groups[-1][0].bulk):
                groups.append([])
            groups[-1].append(item)
            item.x = x
            x += item.width
            previous = item
        self.width = x
        self.top = max(item.top for item in self.items)
        self.wells = groups
        for group in groups:
            bulk = group[0].bulk
            if not any(isinstance(item, Tap) for item in group):
                raise LayoutError("the %s bulk %s next to %s has no tap" % (self.kind, bulk, group[0].name))
        if self.kind == "nmos":
            substrate = next(item.net for item in self.items if isinstance(item, Tap))
            for item in self.items:
                if item.bulk != substrate:
                    raise LayoutError("%s has bulk %s, but the substrate is tied to %s"
                                      % (item.name, item.bulk, substrate))

    def add_reach_taps(self):
        """Add a tap beside every transistor that reaches too far from the ties of its well."""
        while True:
            far = None
            for group in self.wells:
                ties = [item for item in (self.items if self.kind == "nmos" else group) if isinstance(item, Tap)]
                ties = [(tie.x, 0, tie.x + tie.width, tie.height) for tie in ties]
                for item in group:
                    if isinstance(item, Transistor) and far is None:
                        active = (item.x, 0, item.x + item.width, item.height)
                        if farthest_from_ties(active, ties) > LATCHUP_REACH - LATCHUP_STEP:
                            far = item
            if far is None:
                return
            index = self.items.index(far)
            own = [isinstance(item, Tap) and item.net == far.bulk for item in self.items]
            if index == 0 or not own[index - 1]:
                slot = index
            elif index + 1 == len(self.items) or not own[index + 1]:
                slot = index + 1
            else:
                raise LayoutError("%s is too wide to reach the ties on both its sides (LU.a, LU.b)" % far.name)
            self.items.insert(slot, Tap(self.cell.layout, self.kind, far.bulk))
            self.place()

    def collect_pins(self):
        for item in self.items:
            if isinstance(item, Tap):
                x0, _, x1, _ = item.metal
                self.sd_pins.append((item.net, item.x + (x0 + x1) / 2, (x1 - x0) / 2))
                continue
            for x0, x1, net in item.strips:
                self.sd_pins.append((net, item.x + (x0 + x1) / 2, PAD_WIDTH / 2))
            self.gate_pins.append((item.gate["net"], item.x + self.gate_x(item), PAD_WIDTH / 2))

    def gate_x(self, item):
        middle = item.width / 2
        finger = min(item.fingers, key=lambda f: abs((f[0] + f[1]) / 2 - middle))
        return (finger[0] + finger[1]) / 2

    def shift(self, dx):
        for item in self.items:
            item.x += dx
        self.sd_pins = [(net, x + dx, half) for net, x, half in self.sd_pins]
        self.gate_pins = [(net, x + dx, half) for net, x, half in self.gate_pins]


class Channel:
    """Horizontal Metal2 tracks beside a row, one segment for each net."""

    def __init__(self, row, side, pins, widths):
        self.row = row
        self.side = side       # "sd" below the row's Activ, "gate" above the poly bars
        self.pins = pins
        self.widths = widths
        self.nets = sorted(set(pin[0] for pin in pins))
        self.segments = {}     # net: (x0, x1, track)
        self.tracks = 0
        self.track_widths = []
        self.strap = None      # (net, width, gap)

    def width_of(self, net):
        return self.widths.get(net, TRACK_WIDTH)

    def span(self, net, columns):
        reach = [(x, half) for n, x, half in self.pins if n == net]
        if net in columns:
            reach.append((columns[net], max(self.width_of(net), COLUMN_WIDTH) / 2))
        x0 = min(x - half for x, half in reach) - TRACK_OVERHANG
        x1 = max(x + half for x, half in reach) + TRACK_OVERHANG
        if x1 - x0 < TRACK_MIN_LENGTH:
            middle = (x0 + x1) / 2
            x0, x1 = middle - TRACK_MIN_LENGTH / 2, middle + TRACK_MIN_LENGTH / 2
        return x0, x1

    def pack(self, columns):
        spans = sorted((self.span(net, columns), net) for net in self.nets
                       if not (self.strap and net == self.strap[0]))
        ends = []
        for (x0, x1), net in spans:
            for track, end in enumerate(ends):
                if x0 - end >= TRACK_END_SPACE:
                    ends[track] = x1
                    break
            else:
                track = len(ends)
                ends.append(x1)
            self.segments[net] = (x0, x1, track)
        self.tracks = len(ends)
        self.track_widths = [max([TRACK_WIDTH] + [self.width_of(net) for net, (_, _, t) in self.segments.items()
                                                  if t == track]) for track in range(self.tracks)]

    def track_edge(self, track):
        """Distance from the row to the near edge of a track."""
        return CHANNEL_GAP + sum(self.track_widths[:track]) + track * TRACK_SPACE

    def strap_edge(self):
        if not self.tracks:
            return CHANNEL_GAP
        return self.track_edge(self.tracks) - TRACK_SPACE + self.strap[2]

    def depth(self):
        if self.strap:
            return self.strap_edge() + self.strap[1]
        return self.track_edge(self.tracks) - TRACK_SPACE

    def track_y(self, net):
        """Centre of the net's track, in the row frame, and its width."""
        if self.strap and net == self.strap[0]:
            width = self.strap[1]
            offset = self.strap_edge() + width / 2
        else:
            track = self.segments[net][2]
            width = self.track_widths[track]
            offset = self.track_edge(track) + width / 2
        if self.side == "sd":
            return -offset, width
        return self.row.top + offset, width


# CELL
class Cell:
    """Rows of transistors with their own channels and columns.

    A cell reads its devices from its own sizing file, or takes them from the caller with a shared layout
    when it is one block of a larger cell."""

    def __init__(self, name, script_globals=None, layout=None, ports=None, devices=None):
        self.name = name
        script_globals = script_globals or {}
        script = script_globals.get("__file__")
        here = os.path.dirname(os.path.abspath(script)) if script else os.getcwd()
        root = os.path.dirname(here) if os.path.basename(here) == "layout" else os.getcwd()
        self.out_folder = script_globals.get("out") or os.path.join(root, "build", "gds")
        if devices is None:
            self.sizing_path = script_globals.get("sizing") or os.path.join(root, "sizing", name + ".json")
            self.ports, self.devices = read_sizing(self.sizing_path, name)
        else:
            self.ports, self.devices = given_devices(name, ports, devices)

        if layout is None:
            layout = pya.Layout()
            layout.dbu = 0.001
            layout.technology_name = "sg13g2"
        self.layout = layout
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.label_layer = self.layout.layer(*LABEL_LAYER)
        self.rows = []
        self.widths = {}       # net: track and column width where the default is too narrow
        self.pins = {}         # port: label spot on the top edge

    def split(self, name, parts):
        """Cut a device into equal units NAME.1 to NAME.parts, to be placed apart in the rows."""
        if name not in self.devices:
            raise LayoutError("%s is not a device of %s" % (name, self.name))
        device = self.devices[name]
        if parts < 2 or device.ng % parts:
            raise LayoutError("%s has %d fingers, which do not split into %d units" % (name, device.ng, parts))
        taken = [unit for unit in ("%s.%d" % (name, index) for index in range(1, parts + 1)) if unit in self.devices]
        if taken:
            raise LayoutError("%s cannot be split: %s is already a device" % (name, taken[0]))
        del self.devices[name]
        for index in range(1, parts + 1):
            unit = Device({"name": "%s.%d" % (name, index), "model": device.model, "pins": device.pins,
                           "w_um": device.w / parts, "l_um": device.l, "ng": device.ng // parts}, index)
            self.devices[unit.name] = unit

    def row(self, order, flip=False):
        row = Row(self, order, flip)
        self.rows.append(row)
        return row

    def strap(self, net, row, width, gap):
        """Wide supply strap on Metal2, outermost in the row's source/drain channel, gap from the next track."""
        if row.strap:
            raise LayoutError("the row with %s already has a strap" % row.items[0].name)
        row.strap = (net, width, gap)

    # ROUTING
    def build(self):
        placed = [name for row in self.rows for name in
                  (item.name for item in row.items if isinstance(item, Transistor))]
        missing = sorted(set(self.devices) - set(placed))
        repeated = sorted(set(name for name in placed if placed.count(name) > 1))
        if missing or repeated:
            raise LayoutError("rows must place every device once (missing %s, repeated %s)"
                              % (missing or "none", repeated or "none"))

        width = max(row.width for row in self.rows)
        for row in self.rows:
            row.shift((width - row.width) / 2)
        self.width = width

        self.channels = []
        for row in self.rows:
            row.sd = Channel(row, "sd", row.sd_pins, self.widths)
            row.sd.strap = row.strap
            if row.strap and row.strap[0] not in row.sd.nets:
                raise LayoutError("strap %s has no pin in its row" % row.strap[0])
            row.gate = Channel(row, "gate", row.gate_pins, self.widths)
            self.channels += [row.sd, row.gate]

        self.columns = self.place_columns()
        for channel in self.channels:
            channel.pack(self.columns)
        self.stack()

    def place_columns(self):
        """One vertical Metal3 wire for every net that has tracks in more than one channel."""
        wanted = []
        for net in sorted(set(n for channel in self.channels for n in channel.nets)):
            homes = [channel for channel in self.channels if net in channel.nets]
            if len(homes) < 2 and net not in self.ports:
                continue
            xs = sorted(pin[1] for channel in homes for pin in channel.pins if pin[0] == net)
            wanted.append((xs[len(xs) // 2], net))
        columns = {}
        last = None
        for x, net in sorted(wanted):
            if last is not None:
                x = max(x, last[0] + (last[1] + self.column_width(net)) / 2 + COLUMN_PITCH - COLUMN_WIDTH)
            columns[net] = x
            last = (x, self.column_width(net))
        return columns

    def column_width(self, net):
        return max(COLUMN_WIDTH, self.widths.get(net, COLUMN_WIDTH))

    def stack(self):
        cursor = 0.0
        for row in self.rows:
            low = -row.sd.depth()
            high = row.top + row.gate.depth()
            if row.flip:
                row.offset = cursor + high
            else:
                row.offset = cursor - low
            cursor += high - low + ROW_GAP
        self.top_edge = cursor - ROW_GAP + PIN_LENGTH

    def to_global(self, row, x, y):
        return x, (row.offset - y if row.flip else row.offset + y)

    def global_box(self, row, x0, y0, x1, y1):
        gx0, gy0 = self.to_global(row, x0, y0)
        gx1, gy1 = self.to_global(row, x1, y1)
        return box(min(gx0, gx1), min(gy0, gy1), max(gx0, gx1), max(gy0, gy1))

    # DRAWING
    def add(self, layer, shape, net=None):
        self.top.shapes(self.layers[layer]).insert(shape)

    def add_row_box(self, row, layer, x0, y0, x1, y1, net=None):
        self.add(layer, self.global_box(row, x0, y0, x1, y1), net)

    def vias(self, row, layer, x0, y0, x1, y1, side=VIA_ENCLOSURE):
        """Fill the overlap of two metals with vias, side enclosure across x and endcap along y."""
        x0, y0, x1, y1 = x0 + side, y0 + VIA_ENCLOSURE, x1 - side, y1 - VIA_ENCLOSURE
        count_x = int(math.floor((x1 - x0 + VIA_SPACE) / (VIA + VIA_SPACE) + 1e-6))
        count_y = int(math.floor((y1 - y0 + VIA_SPACE) / (VIA + VIA_SPACE) + 1e-6))
        if count_x < 1 or count_y < 1:
            raise LayoutError("no room for %s at (%.3f, %.3f)" % (layer, x0, y0))
        start_x = (x0 + x1) / 2 - (count_x * (VIA + VIA_SPACE) - VIA_SPACE) / 2
        start_y = (y0 + y1) / 2 - (count_y * (VIA + VIA_SPACE) - VIA_SPACE) / 2
        for i in range(count_x):
            for j in range(count_y):
                vx = start_x + i * (VIA + VIA_SPACE)
                vy = start_y + j * (VIA + VIA_SPACE)
                if row is None:
                    self.add(layer, box(vx, vy, vx + VIA, vy + VIA))
                else:
                    self.add_row_box(row, layer, vx, vy, vx + VIA, vy + VIA)

    def draw(self):
        for row in self.rows:
            self.draw_row(row)
        for row in self.rows:
            self.draw_channel(row, row.sd)
            self.draw_channel(row, row.gate)
        self.draw_columns()
        self.draw_labels()

    def draw_row(self, row):
        for item in row.items:
            trans = pya.Trans(0, row.flip, dbu(item.x), dbu(row.offset))
            self.top.insert(pya.CellInstArray(item.cell.cell_index(), trans))
            if isinstance(item, Tap):
                x0, y0, x1, y1 = item.metal
                self.add_row_box(row, "Metal1", item.x + x0, y0, item.x + x1, y1, item.net)
            else:
                for x0, x1, net in item.strips:
                    self.add_row_box(row, "Metal1", item.x + x0, 0, item.x + x1, item.height, net)
                self.draw_gate(row, item)

        # wells and implants
        low = -TGO_ENCLOSURE
        high = row.top + TGO_ENCLOSURE
        self.add_row_box(row, "ThickGateOx", row.items[0].x - TGO_ENCLOSURE, low,
                         row.items[-1].x + row.items[-1].width + TGO_ENCLOSURE, high)
        if row.kind == "pmos":
            for group in row.wells:
                top = max(item.top for item in group)
                self.add_row_box(row, "NWell", group[0].x - NWELL_ENCLOSURE, -NWELL_ENCLOSURE,
                                 group[-1].x + group[-1].width + NWELL_ENCLOSURE, top + NWELL_ENCLOSURE)
            for item in row.items:
                if isinstance(item, Transistor):
                    self.add_row_box(row, "pSD", item.x - PSD_ENCLOSURE, -PSD_END,
                                     item.x + item.width + PSD_ENCLOSURE, item.top + PSD_BAR_ENCLOSURE)

    def draw_gate(self, row, item):
        net = item.gate["net"]
        x0, y0, x1, y1 = item.gate["bar"]
        middle = (x0 + x1) / 2
        half = max(x1 - x0, GATE_BAR_HEIGHT) / 2
        self.add_row_box(row, "GatPoly", item.x + middle - half, y0, item.x + middle + half, y1)
        for f0, f1 in item.fingers:
            self.add_row_box(row, "GatPoly", item.x + f0, item.height, item.x + f1, y0 + 0.01)
        cy0 = y0 + POLY_CONT_ENCLOSURE
        centres = [(f0 + f1) / 2 for f0, f1 in item.fingers]
        for centre in centres:
            self.add_row_box(row, "Cont", item.x + centre - CONT / 2, cy0, item.x + centre + CONT / 2, cy0 + CONT)
        self.add_row_box(row, "Metal1", item.x + centres[0] - CONT / 2 - M1_CONT_ENDCAP, cy0 - M1_CONT_ENDCAP,
                         item.x + centres[-1] + CONT / 2 + M1_CONT_ENDCAP, cy0 + CONT + M1_CONT_ENDCAP, net)

    def draw_channel(self, row, channel):
        for net, (x0, x1, _) in channel.segments.items():
            y, width = channel.track_y(net)
            self.add_row_box(row, "Metal2", x0, y - width / 2, x1, y + width / 2, net)
        if channel.strap:
            net = channel.strap[0]
            y, width = channel.track_y(net)
            self.add_row_box(row, "Metal2", -TAP_SIZE, y - width / 2, self.width + TAP_SIZE, y + width / 2, net)

        # drops from strips, taps and gates
        for item in row.items:
            if channel.side == "sd" and isinstance(item, Tap):
                y, width = channel.track_y(item.net)
                x0, _, x1, y1 = item.metal
                self.add_row_box(row, "Metal1", item.x + x0, y - width / 2, item.x + x1, y1, item.net)
                self.vias(row, "Via1", item.x + x0, y - width / 2, item.x + x1, y + width / 2)
            elif channel.side == "sd":
                for x0, x1, net in item.strips:
                    y, width = channel.track_y(net)
                    centre = item.x + (x0 + x1) / 2
                    self.add_row_box(row, "Metal1", item.x + x0, y, item.x + x1, 0, net)
                    self.drop_pad(row, centre, y, width, net)
            elif isinstance(item, Transistor):
                net = item.gate["net"]
                y, width = channel.track_y(net)
                centre = item.x + row.gate_x(item)
                bottom = item.gate["bar"][1] + POLY_CONT_ENCLOSURE
                self.add_row_box(row, "Metal1", centre - PAD_WIDTH / 2, bottom, centre + PAD_WIDTH / 2, y, net)
                self.drop_pad(row, centre, y, width, net)

    def drop_pad(self, row, centre, y, width, net):
        length = max(PAD_LENGTH, width)
        self.add_row_box(row, "Metal1", centre - PAD_WIDTH / 2, y - length / 2,
                         centre + PAD_WIDTH / 2, y + length / 2, net)
        self.vias(row, "Via1", centre - PAD_WIDTH / 2, y - width / 2, centre + PAD_WIDTH / 2, y + width / 2,
                  side=(PAD_WIDTH - VIA) / 2)

    def draw_columns(self):
        for net, x in self.columns.items():
            half = self.column_width(net) / 2
            points = []
            for row in self.rows:
                for channel in (row.sd, row.gate):
                    if net in channel.nets:
                        y, width = channel.track_y(net)
                        points.append((self.to_global(row, x, y)[1], width))
            low = min(y - w / 2 for y, w in points)
            high = max(y + w / 2 for y, w in points)
            if net in self.ports:
                high = self.top_edge
                self.pins[net] = (x, high - PIN_LENGTH / 2)
            self.add("Metal3", box(x - half, low, x + half, high))
            for y, width in points:
                self.vias(None, "Via2", x - half, y - width / 2, x + half, y + width / 2)

    def draw_labels(self):
        """Each port on its Metal3 column where the column meets the cell's top edge."""
        for port in self.ports:
            if port not in self.pins:
                raise LayoutError("port %s has no column to carry its label" % port)
            x, y = self.pins[port]
            self.top.shapes(self.label_layer).insert(pya.Text(port, pya.Trans(dbu(x), dbu(y))))
        top = um(self.top.bbox().top)
        if top > self.top_edge + 1e-6:
            raise LayoutError("%s reaches %.3f um, above its pins' edge at %.3f um" % (self.name, top, self.top_edge))

    # OUTPUT
    def block(self):
        """Draw the cell as a block of a larger one: outline from the origin, ports on Metal3 at its top edge."""
        self.build()
        self.draw()
        outline = self.top.dbbox()
        dx, dy = -outline.left, -outline.bottom
        self.top.transform(pya.Trans(dbu(dx), dbu(dy)))
        height = self.top_edge + dy
        pins = []
        for port in self.ports:
            x, _ = self.pins[port]
            half = self.column_width(port) / 2
            pins.append(Pin(port, "Metal3", x - half + dx, height - PIN_LENGTH, x + half + dx, height))
        return Block(self.name, self.top, outline.width(), height, pins)

    def write(self):
        self.build()
        self.draw()
        os.makedirs(self.out_folder, exist_ok=True)
        path = os.path.join(self.out_folder, self.name + ".gds")
        self.layout.write(path)
        size = self.top.dbbox()
        print("%s: %.2f x %.2f um written to %s" % (self.name, size.width(), size.height(), path))
        return path


def farthest_from_ties(active, ties):
    """Largest distance from a point of the Activ box to its nearest tie, sampled along both long edges."""
    x0, y0, x1, y1 = active
    steps = max(1, int(math.ceil((x1 - x0) / LATCHUP_STEP)))
    worst = 0.0
    for i in range(steps + 1):
        x = x0 + (x1 - x0) * i / steps
        for y in (y0, y1):
            nearest = min((math.hypot(max(t0 - x, 0, x - t1), max(u0 - y, 0, y - u1))
                           for t0, u0, t1, u1 in ties), default=math.inf)
            worst = max(worst, nearest)
    return worst
