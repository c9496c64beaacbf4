import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import analog
import blocks
from blocks import LayoutError, add_box, cut_array, dbu, snap, via_stack, width_for

# RULES AND PITCHES (um)
TAP_SIZE = analog.TAP_SIZE          # NBL.a
TAP_NWELL = 0.24                    # ntap1's own NWell and nBuLay beyond its Activ
TAP_PSD = 0.03                      # ptap1's own pSD beyond its Activ
RING_METAL_INSET = 0.08
CORNER_GAP = 0.10                   # side taps stop short of the corner taps
NWELL_MARGIN = 0.50                 # NWell beyond the ntap ring
SUBSTRATE_GAP = 0.60                # NWell to the ptap ring
CONTENT_GAP = 0.60                  # thick oxide to the ntap ring
OUTLINE_MARGIN = 1.00               # ptap ring to the outline
TGO_ENCLOSURE = analog.TGO_ENCLOSURE
PSD_ENCLOSURE = analog.PSD_ENCLOSURE
PSD_END = analog.PSD_END
PSD_BAR_ENCLOSURE = analog.PSD_BAR_ENCLOSURE
ACTIV_SPACE = 0.21

STRIP_WIDTH = 0.22                  # one column of Via1 on a source or drain strip
CONT = analog.CONT
POLY_CONT_ENCLOSURE = analog.POLY_CONT_ENCLOSURE
M1_CONT_ENDCAP = analog.M1_CONT_ENDCAP
BAR_GAP = 0.25
BAR_HEIGHT = CONT + 2 * POLY_CONT_ENCLOSURE
GATE_LINE = 0.50
DROP_GAP = 0.40                     # Activ to the first track below it
SLOT_HEIGHT = 0.90                  # copy drain pads
TRACK_SPACE = 0.50
ROW_SPACE = 0.60
BAND_SPACE = 0.60                   # rows to an ntap band between them
BAND_INSET = 0.30                   # band Activ inside the thick oxide
MIN_BUS = 1.00                      # two Via1 on every strip
TRUNK_SPACE = 1.00
PIN_WIDTH = 1.00
MIN_CUTS = 2

LATCHUP_REACH = analog.LATCHUP_REACH
LATCHUP_MARGIN = 1.0
SAMPLE_STEP = 0.1

NBULAY = (32, 0)


# GUARD RINGS
class Ring:
    """A closed tap ring: its Activ runs from the inner box to the outer box."""

    def __init__(self, kind, net, inner, width):
        self.kind = kind
        self.net = net
        self.inner = inner
        self.width = width
        x0, y0, x1, y1 = inner
        self.outer = (x0 - width, y0 - width, x1 + width, y1 + width)

    def side(self, name):
        """Metal1 of one side, corners included."""
        x0, y0, x1, y1 = self.inner
        w, i = self.width, RING_METAL_INSET
        return {
            "bottom": (x0 - w + i, y0 - w + i, x1 + w - i, y0 - i),
            "top": (x0 - w + i, y1 + i, x1 + w - i, y1 + w - i),
            "left": (x0 - w + i, y0 - w + i, x0 - i, y1 + w - i),
            "right": (x1 + i, y0 - w + i, x1 + w - i, y1 + w - i),
        }[name]


def tap_pcell(layout, kind, width, length):
    name = "ntap1" if kind == "n" else "ptap1"
    cell = layout.create_cell(name, "SG13_dev", {"w": "%gu" % width, "l": "%gu" % length})
    if cell is None:
        raise LayoutError("PCell %s of library SG13_dev not found (is KLAYOUT_PATH set to the kit's klayout folder?)"
                          % name)
    return cell


def tap_bar(cell, kind, x0, y0, x1, y1):
    """One ntap1 or ptap1 filling a box, laid along its longer side."""
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    across, along = sorted((x1 - x0, y1 - y0))
    pcell = tap_pcell(cell.layout(), kind, across, along)
    if x1 - x0 > y1 - y0:
        trans = pya.Trans(1, False, dbu(x1), dbu(y0))
    else:
        trans = pya.Trans(0, False, dbu(x0), dbu(y0))
    cell.insert(pya.CellInstArray(pcell.cell_index(), trans))


def ring(cell, kind, net, x0, y0, x1, y1, width=1.0):
    """Closed ring of ntap1 ("n") or ptap1 ("p") around a box, with a closed Metal1 ring over it."""
    if kind not in ("n", "p"):
        raise LayoutError("ring kind %r is neither 'n' nor 'p'" % kind)
    if kind == "n" and width < TAP_SIZE - 1e-9:
        raise LayoutError("an ntap ring must be at least %g um wide (NBL.a), not %g um" % (TAP_SIZE, width))
    if width < 0.5 - 1e-9:
        raise LayoutError("a %s ring %g um wide has no room for contacts" % (kind, width))
    if x1 - x0 < 2 * CORNER_GAP + 1.0 or y1 - y0 < 2 * CORNER_GAP + 1.0:
        raise LayoutError("ring %s around %.2f x %.2f um is too small" % (net, x1 - x0, y1 - y0))
    result = Ring(kind, net, (x0, y0, x1, y1), width)
    w, g = width, CORNER_GAP

    # taps
    tap_bar(cell, kind, x0 - w, y0 - w, x1 + w, y0)
    tap_bar(cell, kind, x0 - w, y1, x1 + w, y1 + w)
    tap_bar(cell, kind, x0 - w, y0 + g, x0, y1 - g)
    tap_bar(cell, kind, x1, y0 + g, x1 + w, y1 - g)

    # The side taps keep CORNER_GAP from the corner taps, so that their end contacts stay clear of the corner
    # taps' contacts. Plain Activ closes the gaps.
    for left in (x0 - w, x1):
        add_box(cell, "Activ", left, y0, left + w, y0 + g)
        add_box(cell, "Activ", left, y1 - g, left + w, y1)

    for side in ("bottom", "top", "left", "right"):
        add_box(cell, "Metal1", *result.side(side))

    # wells and implants
    if kind == "n":
        ring_layer(cell, "NWell", result, TAP_NWELL)
    else:
        ring_layer(cell, "pSD", result, TAP_PSD)
    return result


def ring_layer(cell, layer, found, reach):
    x0, y0, x1, y1 = found.inner
    u0, v0, u1, v1 = found.outer
    x0, y0, x1, y1 = x0 + reach, y0 + reach, x1 - reach, y1 - reach
    u0, v0, u1, v1 = u0 - reach, v0 - reach, u1 + reach, v1 + reach
    add_box(cell, layer, u0, v0, u1, y0)
    add_box(cell, layer, u0, y1, u1, v1)
    add_box(cell, layer, u0, y0, x0, y1)
    add_box(cell, layer, x1, y0, u1, y1)


# DEVICES
def parse(devices, amps):
    found = []
    for index, entry in enumerate(devices):
        found.append(analog.Device(entry, index))
    if not found:
        raise LayoutError("no device to draw")
    names = [device.name for device in found]
    if len(set(names)) != len(names):
        raise LayoutError("a device name is repeated")
    main = max(found, key=lambda device: device.ng)
    copies = [device for device in found if device is not main]
    if main.kind != "pmos":
        raise LayoutError("%s is no PMOS; the array is drawn for PMOS only" % main.name)
    if copies and main.ng < 2:
        raise LayoutError("%s has %d finger, too few to sit on both sides of its copies" % (main.name, main.ng))
    if main.pins["b"] != main.pins["s"]:
        raise LayoutError("%s has bulk %s and source %s; the ring ties the bulk to the source"
                          % (main.name, main.pins["b"], main.pins["s"]))
    drains = {main.pins["d"], main.pins["s"]}
    for copy in copies:
        if copy.ng != 1 or abs(copy.finger - main.finger) > 1e-6 or abs(copy.l - main.l) > 1e-6:
            raise LayoutError("%s is not one finger of %s (%d x %g / %g um against %g / %g um)"
                              % (copy.name, main.name, copy.ng, copy.finger, copy.l, main.finger, main.l))
        if copy.model != main.model or any(copy.pins[pin] != main.pins[pin] for pin in "gsb"):
            raise LayoutError("%s must share the model, gate, source and bulk of %s" % (copy.name, main.name))
        if copy.pins["d"] in drains:
            raise LayoutError("%s has drain %s, which is already taken" % (copy.name, copy.pins["d"]))
        drains.add(copy.pins["d"])
    for device in found:
        value = amps.get(device.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LayoutError("no full-load current for %s" % device.name)
    return main, copies


class Piece:
    """One PCell instance in a row: strips and fingers in the row's frame."""

    def __init__(self, transistor, device, x):
        self.transistor = transistor
        self.device = device
        self.x = x
        self.ng = len(transistor.fingers)
        self.width = transistor.width
        self.height = transistor.height
        self.strips = [(x + (a + b) / 2, net) for a, b, net in transistor.strips]
        self.fingers = [(x + a, x + b) for a, b in transistor.fingers]


class Row:
    def __init__(self, pieces, copies):
        self.pieces = pieces
        self.copies = copies
        self.x0 = min(piece.x for piece in pieces)
        self.x1 = max(piece.x + piece.width for piece in pieces)
        self.height = pieces[0].height
        self.y = 0.0

    def tracks(self):
        """Gate bar, gate line and buses, relative to the bottom of the Activ."""
        h = self.height
        self.bar = (h + BAR_GAP, h + BAR_GAP + BAR_HEIGHT)
        self.gate_line = (self.bar[1], self.bar[1] + GATE_LINE)
        self.top = self.gate_line[1]
        y = -DROP_GAP
        self.slot = None
        if self.copies:
            self.slot = (y - SLOT_HEIGHT, y)
            y = self.slot[0] - TRACK_SPACE
        self.drain_track = (y - self.drain_bus, y)
        y = self.drain_track[0] - TRACK_SPACE
        self.source_track = (y - self.source_bus, y)
        self.bottom = self.source_track[0]

    def shift(self, dx):
        for piece in self.pieces:
            piece.x += dx
            piece.strips = [(x + dx, net) for x, net in piece.strips]
            piece.fingers = [(a + dx, b + dx) for a, b in piece.fingers]
        self.x0 += dx
        self.x1 += dx


class Maker:
    """PCell transistors of a device with any number of its fingers, made once each."""

    def __init__(self, layout):
        self.layout = layout
        self.made = {}

    def __call__(self, device, ng):
        key = (device.name, ng)
        if key not in self.made:
            entry = {"name": device.name, "model": device.model, "pins": device.pins,
                     "w_um": round(device.finger * ng, 6), "l_um": device.l, "ng": ng}
            self.made[key] = analog.Transistor(self.layout, analog.Device(entry, 0))
        return self.made[key]


def split(count, parts):
    base, extra = divmod(count, parts)
    return [base + (1 if index < extra else 0) for index in range(parts)]


def pitch_of(transistor):
    centres = [(a + b) / 2 for a, b, _ in transistor.strips]
    return centres[1] - centres[0], centres[0], transistor.width - centres[-1]


def place_row(make, main, copies, fingers, pitch):
    """Pieces side by side with the strip pitch kept across the gaps."""
    if copies:
        left = fingers // 2
        plan = [(main, left)] + [(copy, 1) for copy in copies] + [(main, fingers - left)]
    else:
        plan = [(main, fingers)]
    pieces = []
    x = 0.0
    for device, ng in plan:
        transistor = make(device, ng)
        step, first, _ = pitch_of(transistor)
        if abs(step - pitch) > 1e-6:
            raise LayoutError("the kit drew %s with a strip pitch of %.3f um, not %.3f um" % (device.name, step, pitch))
        if pieces:
            previous = pieces[-1]
            x = snap(previous.strips[-1][0] + pitch - first)
            if x - (previous.x + previous.width) < ACTIV_SPACE - 1e-6:
                raise LayoutError("no room between %s and %s" % (previous.device.name, device.name))
        pieces.append(Piece(transistor, device, x))
    return Row(pieces, copies)


def row_span(main, copies, fingers, pitch, edge):
    strips = fingers + 1 + (len(copies) * 2 + 1 if copies else 0)
    return pitch * (strips - 1) + 2 * edge


# ARRAY
class Plan:
    def __init__(self, rows, centre, main, copies, amps, gate):
        self.rows = rows
        self.centre = centre
        self.main = main
        self.copies = copies
        self.gate = gate
        self.source = main.pins["s"]
        self.drain = main.pins["d"]
        per_finger = amps[main.name] / main.ng
        for row in rows:
            fingers = sum(piece.ng for piece in row.pieces if piece.device is main)
            row.drain_amps = fingers * per_finger
            row.source_amps = row.drain_amps + sum(amps[copy.name] for copy in row.copies)
            row.drain_bus = max(MIN_BUS, width_for(row.drain_amps))
            row.source_bus = max(MIN_BUS, width_for(row.source_amps))
            row.tracks()

    def stack(self, bands):
        """Rows bottom to top, with an ntap band above every row listed in bands."""
        y = -self.rows[0].bottom
        self.bands = []
        for index, row in enumerate(self.rows):
            row.y = y
            top = y + row.top
            if index + 1 == len(self.rows):
                break
            if index in bands:
                low = top + BAND_SPACE
                self.bands.append((low, low + TAP_SIZE))
                top = low + TAP_SIZE + BAND_SPACE - ROW_SPACE
            y = top + ROW_SPACE - self.rows[index + 1].bottom
        self.x0 = min(row.x0 for row in self.rows)
        self.x1 = max(row.x1 for row in self.rows)
        low = min(min(row.y + row.bottom, row.y - TGO_ENCLOSURE) for row in self.rows)
        high = max(max(row.y + row.top, row.y + row.bar[1] + TGO_ENCLOSURE) for row in self.rows)
        self.content = (self.x0 - TGO_ENCLOSURE, low, self.x1 + TGO_ENCLOSURE, high)


def choose_rows(main, copies, pitch, edge, per_finger):
    """Row count that brings the array closest to square."""
    best = None
    for count in range(1, main.ng // 2 + 1):
        parts = split(main.ng, count)
        width = max(row_span(main, copies if index == count // 2 else [], fingers, pitch, edge)
                    for index, fingers in enumerate(parts))
        height = 0.0
        for index, fingers in enumerate(parts):
            drain = max(MIN_BUS, width_for(fingers * per_finger))
            height += (main.finger + BAR_GAP + BAR_HEIGHT + GATE_LINE + DROP_GAP + 2 * drain + TRACK_SPACE
                       + ROW_SPACE)
            if index == count // 2 and copies:
                height += SLOT_HEIGHT + TRACK_SPACE
        ratio = max(width, height) / min(width, height)
        if best is None or ratio < best[0] - 1e-9:
            best = (ratio, count)
    return best[1]


def farthest(plan, ring_inner):
    """Largest distance from a point of P+ Activ to the nearest ntap, and where it is."""
    x0, y0, x1, y1 = ring_inner
    worst = (0.0, None)
    for row in plan.rows:
        for piece in row.pieces:
            a0, b0 = piece.x, row.y
            a1, b1 = piece.x + piece.width, row.y + piece.height
            nx = max(1, int(math.ceil((a1 - a0) / SAMPLE_STEP)))
            ny = max(1, int(math.ceil((b1 - b0) / SAMPLE_STEP)))
            for i in range(nx + 1):
                px = a0 + (a1 - a0) * i / nx
                across = min(px - x0, x1 - px)
                for j in range(ny + 1):
                    py = b0 + (b1 - b0) * j / ny
                    nearest = min(across, py - y0, y1 - py)
                    for low, high in plan.bands:
                        nearest = min(nearest, max(low - py, py - high, 0.0))
                    if nearest > worst[0]:
                        worst = (nearest, (px, py))
    return worst


def wide_array(layout, name, devices, amps, pin_amps=None, substrate="VSS", rows=None):
    """A wide hv PMOS in rows of fingers, its one-finger copies among them, in an ntap ring and a ptap ring."""
    pin_amps = dict(pin_amps or {})
    main, copies = parse(devices, amps)
    make = Maker(layout)
    pitch, edge, _ = pitch_of(make(main, 2))
    count = rows or choose_rows(main, copies, pitch, edge, amps[main.name] / main.ng)
    if not isinstance(count, int) or count < 1 or count > main.ng // 2:
        raise LayoutError("%s cannot be drawn in %r rows" % (main.name, rows))
    centre = count // 2
    built = [place_row(make, main, copies if index == centre else [], fingers, pitch)
             for index, fingers in enumerate(split(main.ng, count))]

    # align the rows on one strip grid, centred
    widest = max(row.x1 - row.x0 for row in built)
    for row in built:
        steps = int(round((widest - (row.x1 - row.x0)) / 2 / pitch))
        row.shift(snap(steps * pitch - row.x0))
    plan = Plan(built, centre, main, copies, amps, main.pins["g"])

    # latch-up: add ntap bands between rows until every P+ point is within reach
    choices = [set()] + [{round(i * count / (k + 1)) - 1 for i in range(1, k + 1)} for k in range(1, count)]
    for bands in choices:
        plan.stack(bands)
        inner = grown(plan.content, CONTENT_GAP)
        reach, spot = farthest(plan, inner)
        if reach <= LATCHUP_REACH - LATCHUP_MARGIN:
            break
    else:
        raise LayoutError("%s: P+ at (%.1f, %.1f) is %.1f um from the nearest ntap even with a band between every row"
                          % (name, spot[0], spot[1], reach))
    plan.reach = reach
    plan.reach_spot = spot

    return draw(layout, name, plan, amps, pin_amps, substrate)


def grown(area, by):
    x0, y0, x1, y1 = area
    return (x0 - by, y0 - by, x1 + by, y1 + by)


# TRUNKS
def trunks(plan, amps, pin_amps):
    """Metal3 trunks, left to right: source, gate, copy drains, main drain; {net: (x0, x1)}."""
    total = amps[plan.main.name] + sum(amps[copy.name] for copy in plan.copies)
    widths = {
        plan.source: max(width_for(pin_amps.get(plan.source, 0.0), "Metal3"), width_for(total, "Metal3")),
        plan.drain: max(width_for(pin_amps.get(plan.drain, 0.0), "Metal3"), width_for(amps[plan.main.name], "Metal3")),
        plan.gate: max(PIN_WIDTH, width_for(pin_amps.get(plan.gate, 0.0), "Metal3")),
    }
    drains = []
    for piece in plan.rows[plan.centre].pieces:
        if piece.device in plan.copies:
            net = piece.device.pins["d"]
            drains += [(x, net) for x, strip in piece.strips if strip == net]
            widths[net] = max(PIN_WIDTH, width_for(pin_amps.get(net, 0.0), "Metal3"),
                              width_for(amps[piece.device.name], "Metal3"))
    drains.sort()

    spans = {}
    if drains:
        group = sum(widths[net] for _, net in drains) + TRUNK_SPACE * (len(drains) - 1)
        middle = sum(x for x, _ in drains) / len(drains)
        x = snap(middle - group / 2)
        for _, net in drains:
            spans[net] = (x, x + widths[net])
            x = snap(x + widths[net] + TRUNK_SPACE)
        left, right = spans[drains[0][1]][0], spans[drains[-1][1]][1]
    else:
        middle = snap((plan.x0 + plan.x1) / 2)
        left = right = middle
    x = snap(left - TRUNK_SPACE)
    for net in (plan.gate, plan.source):
        spans[net] = (snap(x - widths[net]), x)
        x = snap(x - widths[net] - TRUNK_SPACE)
    x = snap(right + TRUNK_SPACE)
    spans[plan.drain] = (x, snap(x + widths[plan.drain]))
    for net, (x0, x1) in spans.items():
        if x0 < plan.x0 - 1e-6 or x1 > plan.x1 + 1e-6:
            raise LayoutError("the %s trunk (%.2f to %.2f um) runs past the array (%.2f to %.2f um)"
                              % (net, x0, x1, plan.x0, plan.x1))
    return spans


# DRAWING
class Canvas:
    """Drawing in the plan's frame, moved by (dx, dy) into the block's."""

    def __init__(self, cell, dx, dy):
        self.cell = cell
        self.dx = dx
        self.dy = dy

    def put(self, layer, x0, y0, x1, y1):
        add_box(self.cell, layer, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def cuts(self, cut, x0, y0, x1, y1):
        return cut_array(self.cell, cut, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def stack(self, bottom, top, x0, y0, x1, y1):
        return via_stack(self.cell, bottom, top, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def place(self, pcell, x, y):
        trans = pya.Trans(0, False, dbu(x + self.dx), dbu(y + self.dy))
        self.cell.insert(pya.CellInstArray(pcell.cell_index(), trans))

    def moved(self, area):
        x0, y0, x1, y1 = area
        return (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)


def draw(layout, name, plan, amps, pin_amps, substrate):
    cell = layout.create_cell(name)
    spans = trunks(plan, amps, pin_amps)

    # outline: rings and margin around the content
    rim = CONTENT_GAP + TAP_SIZE + NWELL_MARGIN + SUBSTRATE_GAP + TAP_SIZE + OUTLINE_MARGIN
    cx0, cy0, cx1, cy1 = plan.content
    canvas = Canvas(cell, snap(rim - cx0), snap(rim - cy0))
    width, height = snap(cx1 - cx0 + 2 * rim), snap(cy1 - cy0 + 2 * rim)
    top = height - canvas.dy

    lowest = {}
    for row in plan.rows:
        draw_row(canvas, plan, row, spans, amps, lowest)

    # wells and thick oxide
    inner = grown(plan.content, CONTENT_GAP)
    canvas.put("ThickGateOx", *plan.content)
    canvas.put("NWell", *grown(inner, TAP_SIZE + NWELL_MARGIN))
    for low, high in plan.bands:
        draw_band(canvas, plan, inner, low, high)

    # rings
    ntap = ring(cell, "n", plan.source, *canvas.moved(inner), width=TAP_SIZE)
    outside = grown(canvas.moved(inner), TAP_SIZE + NWELL_MARGIN + SUBSTRATE_GAP)
    ptap = ring(cell, "p", substrate, *outside, width=TAP_SIZE)

    # trunks up to the top edge, the source trunk tied to the ntap ring
    pins = []
    for net, (x0, x1) in spans.items():
        canvas.put("Metal3", x0, lowest[net], x1, top)
        pins.append(blocks.Pin(net, "Metal3", x0 + canvas.dx, height - OUTLINE_MARGIN, x1 + canvas.dx, height))
    x0, x1 = spans[plan.source]
    _, m0, _, m1 = ntap.side("top")
    placed = canvas.stack("Metal1", "Metal3", x0, m0 - canvas.dy, x1, m1 - canvas.dy)
    need_cuts(placed, 0.0, "the tie of the ntap ring to %s" % plan.source)

    # substrate pin left of the source trunk
    x1 = snap(spans[plan.source][0] - TRUNK_SPACE)
    x0 = snap(x1 - PIN_WIDTH)
    left, m0, _, m1 = ptap.side("top")
    if x0 + canvas.dx < left + TRUNK_SPACE:
        raise LayoutError("no room for the %s pin left of the %s trunk" % (substrate, plan.source))
    need_cuts(canvas.stack("Metal1", "Metal3", x0, m0 - canvas.dy, x1, m1 - canvas.dy), 0.0,
              "the tie of the ptap ring to %s" % substrate)
    canvas.put("Metal3", x0, m0 - canvas.dy, x1, top)
    pins.append(blocks.Pin(substrate, "Metal3", x0 + canvas.dx, height - OUTLINE_MARGIN, x1 + canvas.dx, height))

    block = blocks.Block(name, cell, width, height, pins)
    block.rows = [[(piece.device.name, piece.ng) for piece in row.pieces] for row in plan.rows]
    block.bands = len(plan.bands)
    block.reach = plan.reach
    block.reach_spot = (plan.reach_spot[0] + canvas.dx, plan.reach_spot[1] + canvas.dy)
    block.rings = {"ntap": ntap, "ptap": ptap}
    return block


def need_cuts(count, amps, what):
    wanted = max(MIN_CUTS, int(math.ceil(amps / blocks.AMPS_PER_CUT - 1e-9)))
    if count < wanted:
        raise LayoutError("%s has %d cuts, %d wanted for %.3g mA" % (what, count, wanted, amps * 1e3))


def draw_row(canvas, plan, row, spans, amps, lowest):
    y = row.y
    via, _, enclosure, _ = blocks.CUTS["Via1"]
    for piece in row.pieces:
        canvas.place(piece.transistor.cell, piece.x, y)

        # strips down to their tracks
        for index, (x, net) in enumerate(piece.strips):
            if net == plan.source:
                track = row.source_track
            elif piece.device is plan.main:
                track = row.drain_track
            else:
                track = row.slot
            canvas.put("Metal1", x - STRIP_WIDTH / 2, y + track[0], x + STRIP_WIDTH / 2, y + row.height)
            placed = canvas.cuts("Via1", x - via / 2, y + track[0] + enclosure, x + via / 2, y + track[1] - enclosure)
            sides = (index > 0) + (index < len(piece.fingers))
            need_cuts(placed, amps[piece.device.name] / piece.device.ng * sides,
                      "the strip of %s at x = %.2f" % (piece.device.name, x))

        for a, b in piece.fingers:
            canvas.put("GatPoly", a, y + piece.height, b, y + row.bar[0] + 0.01)

    # gate bar along the whole row
    fingers = [finger for piece in row.pieces for finger in piece.fingers]
    b0, b1 = row.bar
    canvas.put("GatPoly", fingers[0][0], y + b0, fingers[-1][1], y + b1)
    centres = [(a + b) / 2 for a, b in fingers]
    for c in centres:
        canvas.put("Cont", c - CONT / 2, y + b0 + POLY_CONT_ENCLOSURE, c + CONT / 2, y + b0 + POLY_CONT_ENCLOSURE + CONT)
    g0, g1 = row.gate_line
    m0, m1 = centres[0] - CONT / 2 - M1_CONT_ENDCAP, centres[-1] + CONT / 2 + M1_CONT_ENDCAP
    canvas.put("Metal1", m0, y + b0 + POLY_CONT_ENCLOSURE - M1_CONT_ENDCAP, m1, y + g1)
    canvas.put("Metal2", plan.x0, y + g0, plan.x1, y + g1)
    need_cuts(canvas.cuts("Via1", m0 + enclosure, y + g0 + enclosure, m1 - enclosure, y + g1 - enclosure), 0.0,
              "the gate bar at y = %.2f" % y)

    # implant over the row and its gate bar
    canvas.put("pSD", row.x0 - PSD_ENCLOSURE, y - PSD_END, row.x1 + PSD_ENCLOSURE, y + b1 + PSD_BAR_ENCLOSURE)

    # buses and their ties to the trunks
    for net, track, current in ((plan.source, row.source_track, row.source_amps),
                                (plan.drain, row.drain_track, row.drain_amps)):
        canvas.put("Metal2", plan.x0, y + track[0], plan.x1, y + track[1])
        x0, x1 = spans[net]
        need_cuts(canvas.stack("Metal2", "Metal3", x0, y + track[0], x1, y + track[1]), current,
                  "the %s bus of the row at y = %.2f" % (net, y))
        lowest[net] = min(lowest.get(net, math.inf), y + track[0])
    x0, x1 = spans[plan.gate]
    need_cuts(canvas.stack("Metal2", "Metal3", x0, y + g0, x1, y + g1), 0.0, "the gate line at y = %.2f" % y)
    lowest[plan.gate] = min(lowest.get(plan.gate, math.inf), y + g0)

    # copy drains on their own pads in the slot
    pads = []
    for copy in row.copies:
        net = copy.pins["d"]
        x = next(x for piece in row.pieces if piece.device is copy for x, n in piece.strips if n == net)
        x0, x1 = spans[net]
        s0, s1 = row.slot
        reach = via / 2 + enclosure
        pads.append((min(x0, x - reach), max(x1, x + reach), net))
        canvas.put("Metal2", pads[-1][0], y + s0, pads[-1][1], y + s1)
        need_cuts(canvas.stack("Metal2", "Metal3", x0, y + s0, x1, y + s1), amps[copy.name], "the %s pad" % net)
        lowest[net] = y + s0
    pads.sort()
    for (_, end, net), (start, _, other) in zip(pads, pads[1:]):
        if start - end < TRACK_SPACE - 1e-6:
            raise LayoutError("the pads of %s and %s are %.2f um apart" % (net, other, start - end))


def draw_band(canvas, plan, inner, low, high):
    """An ntap band across the array, its Metal1 and buried layer joined to the ring."""
    x0, x1 = plan.content[0] + BAND_INSET, plan.content[2] - BAND_INSET
    tap_bar(canvas.cell, "n", *canvas.moved((x0, low, x1, high)))
    canvas.put("Metal1", inner[0] - RING_METAL_INSET, low + RING_METAL_INSET, inner[2] + RING_METAL_INSET,
               high - RING_METAL_INSET)

    # The ntap PCells draw nBuLay just around their Activ, and NBL.b wants 1.5 um between pieces that
    # are not joined, so the band's nBuLay is carried over the gap to the ring's.
    nbulay = canvas.cell.layout().layer(*NBULAY)
    for a, b in ((inner[0], x0), (x1, inner[2])):
        area = canvas.moved((a - TAP_NWELL, low - TAP_NWELL, b + TAP_NWELL, high + TAP_NWELL))
        canvas.cell.shapes(nbulay).insert(blocks.box(*area))
