import pya

import blocks
from blocks import LayoutError, add_box, snap

# OUR OWN SPACINGS (um)
BLOCK_GAP = 3.0            # outline to outline in a line, clears NWell to NWell of different nets
RISER = 1.0                # above the lower line, where Metal5 pins step down to Metal3
TRACK_GAP = 0.6            # Metal4 track to track, the wide-line space once width and run pass 10 um
TRACK_WIDTH = 0.5
LABEL_INSET = 0.5


class Placed:
    """A block at (x, y) in its parent, with its pin nets renamed to the parent's nets."""

    def __init__(self, block, x, y, nets):
        self.block = block
        self.x = x
        self.y = y
        self.nets = dict(nets or {})
        unknown = sorted(set(self.nets) - set(pin.net for pin in block.pins))
        if unknown:
            raise LayoutError("%s has no pin %s" % (block.name, ", ".join(unknown)))

    def pins(self):
        return [(self.nets.get(pin.net, pin.net), pin.moved(self.x, self.y)) for pin in self.block.pins]


class Track:
    def __init__(self, net, x0, x1, width):
        self.net = net
        self.x0 = x0
        self.x1 = x1
        self.width = width
        self.y = None          # centre


def place_line(items, gap=BLOCK_GAP):
    """x of each block, left to right, and the line's width."""
    x = 0.0
    spots = []
    for block, _ in items:
        spots.append(x)
        x = snap(x + block.width + gap)
    return spots, x - gap


def assemble(layout, name, lower, upper, ports, widths=None, amps=None):
    """Two lines of blocks joined by Metal4 tracks between them.

    The lower line's pins sit on its top edge on Metal3, or on Metal5 where they step down to Metal3
    just above the edge; the upper line's pins sit on its bottom edge on Metal5. Every net gets one
    horizontal track, a port's track runs to the left edge and carries its label."""
    widths = widths or {}
    amps = amps or {}
    if len(set(ports)) != len(ports):
        raise LayoutError("%s: a port is listed twice" % name)
    cell = layout.create_cell(name)

    # LOWER LINE, TOPS ALIGNED
    low_top = max(block.height for block, _ in lower)
    spots, low_width = place_line(lower)
    placed = [Placed(block, x, snap(low_top - block.height), nets) for (block, nets), x in zip(lower, spots)]
    low_pins = []
    for item in placed:
        for net, pin in item.pins():
            if abs(pin.box[3] - low_top) > 1e-6 or pin.layer not in ("Metal3", "Metal5"):
                raise LayoutError("%s: pin %s is not on Metal3 or Metal5 at the top edge" % (item.block.name, net))
            low_pins.append((net, pin))

    # UPPER LINE, x NOW AND y ONCE THE CHANNEL IS KNOWN
    up_spots, up_width = place_line(upper)
    up_pins = []
    for (block, nets), x in zip(upper, up_spots):
        for net, pin in Placed(block, x, 0.0, nets).pins():
            if abs(pin.box[1]) > 1e-6 or pin.layer != "Metal5":
                raise LayoutError("%s: pin %s is not on Metal5 at the bottom edge" % (block.name, net))
            up_pins.append((net, pin))

    # TRACKS: PORTS FIRST IN PORT ORDER, THEN LEFT-EDGE PACKING
    found = {}
    for net, pin in low_pins + up_pins:
        found.setdefault(net, []).append(pin)
    for port in ports:
        if port not in found:
            raise LayoutError("%s: port %s has no pin in any block" % (name, port))
    lonely = sorted(net for net, pins in found.items() if len(pins) < 2 and net not in ports)
    if lonely:
        raise LayoutError("%s: nets with a single pin and no port: %s" % (name, ", ".join(lonely)))
    unknown = sorted(set(amps) - set(found))
    if unknown:
        raise LayoutError("%s: a current is given for %s, which no pin carries" % (name, ", ".join(unknown)))
    rows = []
    for port in ports:
        end = max([pin.box[2] for pin in found[port]] + [2 * LABEL_INSET])
        rows.append([Track(port, 0.0, end, widths.get(port, TRACK_WIDTH))])
    others = sorted((min(pin.box[0] for pin in pins), net) for net, pins in found.items() if net not in ports)
    for x0, net in others:
        track = Track(net, x0, max(pin.box[2] for pin in found[net]), widths.get(net, TRACK_WIDTH))
        for row in rows[len(ports):]:
            if x0 - max(t.x1 for t in row) >= TRACK_GAP:
                row.append(track)
                break
        else:
            rows.append([track])
    y = low_top + RISER + TRACK_GAP
    for row in rows:
        height = max(track.width for track in row)
        for track in row:
            track.y = snap(y + height / 2)
        y = snap(y + height + TRACK_GAP)
    up_bottom = y

    # UPPER LINE
    for (block, nets), x in zip(upper, up_spots):
        placed.append(Placed(block, x, up_bottom, nets))
    for item in placed:
        trans = pya.Trans(blocks.dbu(item.x), blocks.dbu(item.y))
        cell.insert(pya.CellInstArray(item.block.cell.cell_index(), trans))

    # METAL4 TRACKS, STUBS AND CUTS
    tracks = {track.net: track for row in rows for track in row}
    cuts = {}
    for track in tracks.values():
        add_box(cell, "Metal4", track.x0, track.y - track.width / 2, track.x1, track.y + track.width / 2)
    for net, pin in low_pins:
        track = tracks[net]
        x0, _, x1, _ = pin.box
        if pin.layer == "Metal5":
            blocks.via_stack(cell, "Metal3", "Metal5", x0, low_top, x1, low_top + RISER)
        add_box(cell, "Metal3", x0, low_top, x1, track.y + track.width / 2)
        cuts[net] = cuts.get(net, 0) + stub_cuts(cell, "Via3", x0, x1, track)
    for net, pin in up_pins:
        track = tracks[net]
        x0, _, x1, _ = pin.box
        add_box(cell, "Metal5", x0, track.y - track.width / 2, x1, up_bottom)
        cuts[net] = cuts.get(net, 0) + stub_cuts(cell, "Via4", x0, x1, track)
    for net, current in amps.items():
        if net in tracks:
            # the whole current flows through the widest pin, the source or the sink of the net
            widest = max(found[net], key=lambda pin: pin.width)
            per_stub = stub_cuts(None, "Via3", widest.box[0], widest.box[2], tracks[net])
            if per_stub * blocks.AMPS_PER_CUT < current:
                raise LayoutError("%s: %s has %d cuts at its widest pin, too few for %g A"
                                  % (name, net, per_stub, current))
            if tracks[net].width * blocks.AMPS_PER_UM < current - 1e-12:
                raise LayoutError("%s: %s track of %.2f um is too narrow for %g A" % (name, net, tracks[net].width,
                                                                                      current))

    # PORT LABELS
    for port in ports:
        track = tracks[port]
        spot = pya.Trans(blocks.dbu(LABEL_INSET), blocks.dbu(track.y))
        cell.shapes(blocks.text_layer(layout, "Metal4")).insert(pya.Text(port, spot))

    width = max(low_width, up_width)
    height = up_bottom + max(block.height for block, _ in upper)
    block = blocks.Block(name, cell, width, height, [])
    block.placed = placed
    block.tracks = tracks
    block.channel = (low_top, up_bottom)
    return block


def stub_cuts(cell, cut, x0, x1, track):
    """Cuts where a stub crosses its track; only counted when cell is None."""
    size, space, below, above = blocks.CUTS[cut]
    edge = max(below, above)
    box = (x0 + edge, track.y - track.width / 2 + edge, x1 - edge, track.y + track.width / 2 - edge)
    if cell is None:
        nx = int((box[2] - box[0] + space) / (size + space) + 1e-6)
        ny = int((box[3] - box[1] + space) / (size + space) + 1e-6)
        return nx * ny
    return blocks.cut_array(cell, cut, *box)
