import pya

import blocks
from blocks import LayoutError, add_box, snap

# OUR OWN SPACINGS (um)
BLOCK_GAP = 3.0            # outline to outline in a line, clears NWell to NWell of different nets
RISER = 1.0                # above the lower line, where Metal5 pins step down to Metal3
TRACK_GAP = 0.6            # Metal4 track to track, the wide-line space once width and run pass 10 um
TRACK_WIDTH = 0.5
LABEL_INSET = 0.5
SENSE_MIN_WIDTH = 1.0
SENSE_TAB = 0.5            # overlap of a sense tab with its pin
SENSE_SUFFIX = ":sense"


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


class Sense:
    """A second track of a net for the pins of the member blocks, joined to the net only by a tab at
    the junction block's pin, so that it carries none of the current that flows through that pin."""

    def __init__(self, junction, members, width):
        self.junction = junction
        self.members = tuple(members)
        self.width = width


def place_line(items, gap=BLOCK_GAP):
    """x of each block, left to right, and the line's width."""
    x = 0.0
    spots = []
    for block, _ in items:
        spots.append(x)
        x = snap(x + block.width + gap)
    return spots, x - gap


def assemble(layout, name, lower, upper, ports, widths=None, amps=None, labels=None, senses=None):
    """Two lines of blocks joined by Metal4 tracks between them.

    The lower line's pins sit on its top edge on Metal3, or on Metal5 where they step down to Metal3
    just above the edge; the upper line's pins sit on its bottom edge on Metal5. Every net gets one
    horizontal track. A port's track runs to the left edge and carries its label there, unless labels
    names the block on whose pin the label sits. senses gives a net a Sense track of its own."""
    widths = widths or {}
    amps = amps or {}
    labels = labels or {}
    senses = senses or {}
    if len(set(ports)) != len(ports):
        raise LayoutError("%s: a port is listed twice" % name)
    unknown = sorted(set(labels) - set(ports))
    if unknown:
        raise LayoutError("%s: a label is placed for %s, which is no port" % (name, ", ".join(unknown)))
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
            low_pins.append((net, pin, item))

    # UPPER LINE, x NOW AND y ONCE THE CHANNEL IS KNOWN
    up_spots, up_width = place_line(upper)
    uppers = [Placed(block, x, 0.0, nets) for (block, nets), x in zip(upper, up_spots)]
    up_pins = []
    for item in uppers:
        for net, pin in item.pins():
            if abs(pin.box[1]) > 1e-6 or pin.layer != "Metal5":
                raise LayoutError("%s: pin %s is not on Metal5 at the bottom edge" % (item.block.name, net))
            up_pins.append((net, pin, item))

    # SENSE TRACKS
    homes = {}
    joints = {}
    for net, sense in sorted(senses.items()):
        if sense.width < SENSE_MIN_WIDTH - 1e-9:
            raise LayoutError("%s: the %s sense track of %.2f um is under %.2f um"
                              % (name, net, sense.width, SENSE_MIN_WIDTH))
        at = [(pin, item) for found, pin, item in low_pins if found == net and item.block.name == sense.junction]
        if len(at) != 1 or at[0][0].layer != "Metal3":
            raise LayoutError("%s: %s needs one Metal3 pin of %s to join its sense track"
                              % (name, sense.junction, net))
        for member in sense.members:
            if member == sense.junction or not any(found == net and item.block.name == member
                                                   for found, _, item in low_pins + up_pins):
                raise LayoutError("%s: sense member %s has no pin of %s apart from the junction"
                                  % (name, member, net))
            homes[(net, member)] = net + SENSE_SUFFIX
        pin, item = at[0]
        x0 = snap(pin.box[2] + TRACK_GAP)
        joints[net] = (pin, item, x0, snap(x0 + sense.width))
        tab_is_clear(name, item, pin, joints[net], [other for _, other, _ in low_pins if other is not pin])

    # TRACKS: PORTS AT THE LEFT EDGE FIRST IN PORT ORDER, THEN LEFT-EDGE PACKING
    found = {}
    nets = set()
    for net, pin, item in low_pins + up_pins:
        found.setdefault(homes.get((net, item.block.name), net), []).append(pin)
        nets.add(net)
    for port in ports:
        if port not in nets:
            raise LayoutError("%s: port %s has no pin in any block" % (name, port))
    spans = {key: [(pin.box[0], pin.box[2]) for pin in pins] for key, pins in found.items()}
    for net, (_, _, x0, x1) in joints.items():
        spans[net + SENSE_SUFFIX].append((x0, x1))
    lonely = sorted(key for key, pins in found.items()
                    if len(spans[key]) < 2 and key not in ports and key not in joints)
    if lonely:
        raise LayoutError("%s: nets with a single pin and no port: %s" % (name, ", ".join(lonely)))
    unknown = sorted(set(amps) - set(found))
    if unknown:
        raise LayoutError("%s: a current is given for %s, which no pin carries" % (name, ", ".join(unknown)))
    edge = [port for port in ports if port not in labels]
    rows = []
    for port in edge:
        end = max([x1 for _, x1 in spans[port]] + [2 * LABEL_INSET])
        rows.append([Track(port, 0.0, end, widths.get(port, TRACK_WIDTH))])
    others = sorted((min(x0 for x0, _ in spans[key]), key) for key in found
                    if key not in edge and len(spans[key]) > 1)
    for x0, key in others:
        net = key[:-len(SENSE_SUFFIX)] if key.endswith(SENSE_SUFFIX) else None
        width = senses[net].width if net in senses else widths.get(key, TRACK_WIDTH)
        track = Track(key, x0, max(x1 for _, x1 in spans[key]), width)
        for row in rows[len(edge):]:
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
    for item in uppers:
        item.y = up_bottom
    placed += uppers
    for item in placed:
        trans = pya.Trans(blocks.dbu(item.x), blocks.dbu(item.y))
        cell.insert(pya.CellInstArray(item.block.cell.cell_index(), trans))

    # METAL4 TRACKS, STUBS AND CUTS
    tracks = {track.net: track for row in rows for track in row}
    for track in tracks.values():
        add_box(cell, "Metal4", track.x0, track.y - track.width / 2, track.x1, track.y + track.width / 2)
    for net, pin, item in low_pins:
        track = tracks.get(homes.get((net, item.block.name), net))
        if track is None:
            continue
        x0, _, x1, _ = pin.box
        if pin.layer == "Metal5":
            blocks.via_stack(cell, "Metal3", "Metal5", x0, low_top, x1, low_top + RISER)
        add_box(cell, "Metal3", x0, low_top, x1, track.y + track.width / 2)
        stub_cuts(cell, "Via3", x0, x1, track)
    for net, pin, item in up_pins:
        track = tracks.get(homes.get((net, item.block.name), net))
        if track is None:
            continue
        x0, _, x1, _ = pin.box
        add_box(cell, "Metal5", x0, track.y - track.width / 2, x1, up_bottom)
        stub_cuts(cell, "Via4", x0, x1, track)
    for net, (pin, _, x0, x1) in joints.items():
        track = tracks[net + SENSE_SUFFIX]
        add_box(cell, "Metal3", pin.box[2] - SENSE_TAB, pin.box[1], x1, pin.box[3])
        add_box(cell, "Metal3", x0, pin.box[1], x1, track.y + track.width / 2)
        stub_cuts(cell, "Via3", x0, x1, track)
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
        if port in edge:
            spot = pya.Trans(blocks.dbu(LABEL_INSET), blocks.dbu(tracks[port].y))
            cell.shapes(blocks.text_layer(layout, "Metal4")).insert(pya.Text(port, spot))
            continue
        pins = [pin.moved(0.0, item.y if item in uppers else 0.0) for net, pin, item in low_pins + up_pins
                if net == port and item.block.name == labels[port]]
        if not pins:
            raise LayoutError("%s: %s has no pin of %s to carry its label" % (name, labels[port], port))
        pin = max(pins, key=lambda pin: pin.width)
        spot = pya.Trans(blocks.dbu(pin.x), blocks.dbu((pin.box[1] + pin.box[3]) / 2))
        cell.shapes(blocks.text_layer(layout, pin.layer)).insert(pya.Text(port, spot))

    width = max(low_width, up_width)
    height = up_bottom + max(block.height for block, _ in upper)
    block = blocks.Block(name, cell, width, height, [])
    block.placed = placed
    block.tracks = tracks
    block.channel = (low_top, up_bottom)
    return block


def tab_is_clear(name, item, pin, joint, others):
    """Refuse a sense tab and stub that would come within TRACK_GAP of Metal3 of another net, either
    inside the junction block or on the stub of another pin."""
    _, _, x0, x1 = joint
    reach = (pin.box[2] - SENSE_TAB - TRACK_GAP, pin.box[1] - TRACK_GAP, x1 + TRACK_GAP, pin.box[3])
    layout = item.block.cell.layout()
    index = layout.find_layer(*blocks.LAYERS["Metal3"])
    inside = pya.Region()
    if index is not None:
        inside = pya.Region(item.block.cell.begin_shapes_rec(index)).moved(blocks.dbu(item.x), blocks.dbu(item.y))
    inside = inside.merged().not_interacting(pya.Region(blocks.box(*pin.box)))
    if not (inside & pya.Region(blocks.box(*reach))).is_empty():
        raise LayoutError("%s: the sense tab beside %s of %s meets other Metal3" % (name, pin.net, item.block.name))
    for other in others:
        if other.box[0] < x1 + TRACK_GAP and other.box[2] > x0 - TRACK_GAP:
            raise LayoutError("%s: the sense stub beside %s of %s meets the stub of %s"
                              % (name, pin.net, item.block.name, other.net))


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
