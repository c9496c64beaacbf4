import itertools
import math

import pya

import blocks
from blocks import LayoutError, add_box, snap

# KIT VALUES (um)
MIM_ENCLOSURE = 0.60       # Metal5 around MIM (MIM.c), also kept by TopMetal1 (MIM.e)
MIM_GAP = 1.20             # MIM to MIM, so neighbouring bottom plates just meet
MIM_MAX_AREA = 5625.0      # MIM.g
MIM_MIN_SIDE = 1.14        # MIM.a
CMIM_PF_PER_UM2 = 1.5e-3
CMIM_MAX_PF = 8.0
TOPVIA = 0.42
TOPVIA_PITCH = 0.84
TOPVIA_EDGE = 0.42         # widest of the two enclosures, as via_stack draws them
TOPMETAL_MIN = 1.64        # TM1.a, also the space TM1.b
RES_BLOCK = 0.20           # SalBlock and EXTBlock beside the body
RES_SPACE = 0.30           # body to body, so pSD, SalBlock and EXTBlock of neighbours merge
TAP_HEIGHT = 1.0

# OUR OWN SPACINGS (um)
MARGIN = 1.0               # drawn shapes to the outline, except pins
PIN_HEIGHT = 2.0
PIN_SPACE = 1.0
STRAP_GAP = 1.0            # MINUS plates to the PLUS landing on Metal5
WIRE = 0.46
MIM_SPLIT = 2.00           # MIM to MIM of other plates: Metal5 0.8 um apart (M5.f), TopMetal1 1.8 um
TOPMETAL_EDGE = 0.10       # TopMetal1 beyond a MIM that faces other plates, over the PCell's own
LANE_CLEAR = 1.00          # lane to the outline of a block beside it
LANE_SPACE = 1.64          # lane to lane, TM1.b
GRID_LIFT = 1.00           # bottom row of the grid above the small blocks, for TM1.b between plates
GUEST_SHARE = 0.90         # a unit of the top cell this near the grid unit's side takes a grid place
SMALL_AMPS = 1e-3          # rating of the inner loops' capacitors, which carry far less


# SIZING FILE
def cell_devices(path, cell):
    """The device entries of one cell of a sizing file that holds a list of cells."""
    return blocks.read_cell(path, cell)[1]["devices"]


def pick(devices, names):
    chosen = []
    for name in names:
        match = [device for device in devices if isinstance(device, dict) and device.get("name") == name]
        if len(match) != 1:
            raise LayoutError("device %s is listed %d times" % (name, len(match)))
        chosen.append(match[0])
    return chosen


def checked(device, model, pins):
    name = device.get("name") if isinstance(device, dict) else None
    if not isinstance(name, str) or not name:
        raise LayoutError("a device entry has no name")
    if device.get("model") != model:
        raise LayoutError("%s is a %s, not a %s" % (name, device.get("model"), model))
    nets = device.get("pins")
    if not isinstance(nets, dict) or sorted(nets) != sorted(pins):
        raise LayoutError("%s: pins must be exactly %s" % (name, ", ".join(pins)))
    if not all(isinstance(nets[pin], str) and nets[pin] for pin in pins):
        raise LayoutError("%s: every pin needs a net name" % name)
    sizes = []
    for key in ("w_um", "l_um"):
        value = device.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LayoutError("%s: %s must be a positive number" % (name, key))
        if abs(snap(value) - value) > 1e-6:
            raise LayoutError("%s: %s of %g um is off the 5 nm grid" % (name, key, value))
        sizes.append(float(value))
    return name, dict(nets), sizes[0], sizes[1]


def flip(cell, height):
    cell.transform(pya.Trans(pya.Trans.M0, 0, blocks.dbu(height)))


def flipped_pins(pins, height):
    return [blocks.Pin(pin.net, pin.layer, pin.box[0], height - pin.box[3], pin.box[2], height - pin.box[1])
            for pin in pins]


# MIM CAPACITORS
def mim_unit(device, where):
    """Name, nets, width and length of one cmim that the kit can draw."""
    unit = checked(device, "cap_cmim", ("plus", "minus"))
    w, l = unit[2], unit[3]
    if min(w, l) < MIM_MIN_SIDE or w * l > MIM_MAX_AREA or w * l * CMIM_PF_PER_UM2 > CMIM_MAX_PF + 1e-9:
        raise LayoutError("%s: %s of %.3f x %.3f um is outside one cmim (%.2f pF at most)"
                          % (where, unit[0], w, l, CMIM_MAX_PF))
    return unit


def cmim(layout, w, l):
    device = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    if device is None:
        raise LayoutError("PCell cmim of library SG13_dev not found (is KLAYOUT_PATH set?)")
    return device


def grid_shape(count, width, length, below):
    """Columns and rows for count units, so that the block with below um of straps is nearest to square."""
    best = None
    for columns in range(1, count + 1):
        rows = int(math.ceil(count / columns))
        if (rows - 1) * columns >= count:
            continue
        spread_x = columns * (width + MIM_GAP)
        spread_y = rows * (length + MIM_GAP) + below
        score = (max(spread_x, spread_y) / min(spread_x, spread_y), rows * columns - count)
        if best is None or score < best[0]:
            best = (score, columns, rows)
    return best[1], best[2]


def landing_size(pin_width, amps):
    """Columns and rows of TopVia1 for the PLUS landing, and the landing's width and height."""
    # TopVia1 is rated like Via1 to Via4 here, which leaves it a wide margin
    cuts = max(2, int(math.ceil(amps / blocks.AMPS_PER_CUT - 1e-9)))
    fit = int(math.floor((pin_width - 2 * TOPVIA_EDGE + TOPVIA_PITCH - TOPVIA) / TOPVIA_PITCH + 1e-6))
    columns = max(fit, int(math.ceil(math.sqrt(cuts))))
    rows = int(math.ceil(cuts / columns))
    width = max(pin_width, cut_span(columns), TOPMETAL_MIN)
    return cuts, width, cut_span(rows)


def cut_span(count):
    return count * TOPVIA_PITCH - (TOPVIA_PITCH - TOPVIA) + 2 * TOPVIA_EDGE


def mim_block(layout, name, devices, side="bottom", amps=1e-3):
    if side not in ("bottom", "top"):
        raise LayoutError("%s: side must be bottom or top" % name)
    if not devices:
        raise LayoutError("%s: no MIM units" % name)
    units = [mim_unit(device, name) for device in devices]
    plus = sorted(set(unit[1]["plus"] for unit in units))
    minus = sorted(set(unit[1]["minus"] for unit in units))
    if len(plus) != 1 or len(minus) != 1:
        raise LayoutError("%s: every unit must share one PLUS and one MINUS net (%s / %s)"
                          % (name, ", ".join(plus), ", ".join(minus)))
    plus, minus = plus[0], minus[0]
    if plus == minus:
        raise LayoutError("%s: PLUS and MINUS are both %s" % (name, plus))

    cell = layout.create_cell(name)
    width = max(unit[2] for unit in units)
    length = max(unit[3] for unit in units)

    # strap zone under the plates
    pin_width = max(blocks.width_for(amps, "Metal5"), 1.0)
    cuts, landing_width, landing_height = landing_size(pin_width, amps)
    plate_x0 = MARGIN
    plate_y0 = PIN_HEIGHT + landing_height + STRAP_GAP

    columns, rows = grid_shape(len(units), width, length, plate_y0)
    pitch_x = snap(width + MIM_GAP)
    pitch_y = snap(length + MIM_GAP)
    row_width = columns * pitch_x - MIM_GAP + 2 * MIM_ENCLOSURE
    if pin_width + PIN_SPACE + landing_width > row_width:
        raise LayoutError("%s: the pins do not fit under %.2f um of plates" % (name, row_width))

    # units, full rows first and a short row centred on top
    plates = pya.Region()
    for index, unit in enumerate(units):
        row, column = divmod(index, columns)
        in_row = min(columns, len(units) - row * columns)
        shift = snap((columns - in_row) * pitch_x / 2)
        x = plate_x0 + MIM_ENCLOSURE + shift + column * pitch_x
        y = plate_y0 + MIM_ENCLOSURE + row * pitch_y
        device = cmim(layout, unit[2], unit[3])
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(blocks.dbu(x), blocks.dbu(y))))
        if column == 0:
            plates.insert(blocks.box(x - MIM_ENCLOSURE, y - MIM_ENCLOSURE,
                                     x + (in_row - 1) * pitch_x + width + MIM_ENCLOSURE,
                                     y + length + MIM_ENCLOSURE))
    plates.merge()
    top = plate_y0 + (rows - 1) * pitch_y + length + 2 * MIM_ENCLOSURE

    # MINUS straight down from the plates
    minus_box = (plate_x0, 0, plate_x0 + pin_width, PIN_HEIGHT)
    metal5 = plates.dup()
    metal5.insert(blocks.box(plate_x0, 0, plate_x0 + pin_width, plate_y0 + MIM_ENCLOSURE))
    cell.shapes(blocks.layer(layout, "Metal5")).insert(metal5.merged())

    # PLUS down on TopMetal1, through TopVia1 onto its own Metal5
    right = plate_x0 + row_width
    land = (right - landing_width, PIN_HEIGHT, right, PIN_HEIGHT + landing_height)
    placed = blocks.via_stack(cell, "Metal5", "TopMetal1", *land)
    if placed < cuts:
        raise LayoutError("%s: %d TopVia1 for %g A, %d wanted" % (name, placed, amps, cuts))
    centre = (land[0] + land[2]) / 2
    plus_box = (snap(centre - pin_width / 2), 0, snap(centre - pin_width / 2) + pin_width, PIN_HEIGHT)
    add_box(cell, "Metal5", plus_box[0], 0, plus_box[2], PIN_HEIGHT + TOPVIA_EDGE)
    topmetal = plates.dup()
    topmetal.insert(blocks.box(land[0], land[1], land[2], plate_y0 + MIM_ENCLOSURE))
    cell.shapes(blocks.layer(layout, "TopMetal1")).insert(topmetal.merged())

    block_width = right + MARGIN
    height = top + MARGIN
    pins = [blocks.Pin(minus, "Metal5", *minus_box), blocks.Pin(plus, "Metal5", *plus_box)]
    if side == "top":
        flip(cell, height)
        pins = flipped_pins(pins, height)
    return blocks.Block(name, cell, block_width, height, pins)


# MIM GRID
class Unit:
    """A cmim of a grid, with the cell that draws it and, once the grid is laid out, its MIM origin."""

    def __init__(self, device, owner):
        self.name, nets, self.w, self.l = mim_unit(device, owner)
        self.plus = nets["plus"]
        self.minus = nets["minus"]
        self.owner = owner
        self.row = self.column = None
        self.x = self.y = 0.0

    def joins(self, other):
        """True for a unit of the same cell on the same plates, which shares its Metal5 and TopMetal1."""
        return (other is not None and other.owner == self.owner and other.plus == self.plus
                and other.minus == self.minus)

    def mim(self):
        return (self.x, self.y, self.x + self.w, self.y + self.l)


def guest_devices(devices, own):
    """The cmim entries of another cell that come near enough to the own unit's side to take a grid place."""
    side = max(max(unit.w, unit.l) for unit in own)
    found = []
    for device in devices:
        if isinstance(device, dict) and device.get("model") == "cap_cmim":
            _, _, w, l = mim_unit(device, "grid")
            if max(w, l) >= GUEST_SHARE * side:
                found.append(device)
    return found


def bridge(region, x0, y0, x1, y1):
    if x1 > x0 + 1e-6 and y1 > y0 + 1e-6:
        region.insert(blocks.box(x0, y0, x1, y1))


SIDES = {"left": (0, -1), "right": (0, 1), "bottom": (-1, 0), "top": (1, 0)}


class Grid:
    """Units of one cell and guest units of other cells in rows and columns, nearest to square.

    Every guest group (the units on one pair of plates) takes a column from the left and is stacked from
    the bottom row, so that each group reaches the bottom edge. The own units fill the other places row by
    row from the bottom. A column is as wide as its widest unit and a row as tall as its tallest. Two
    columns or rows are MIM_GAP apart where every neighbour across them, diagonal ones included, shares
    its plates, and MIM_SPLIT apart elsewhere."""

    def __init__(self, own, guests):
        if not own:
            raise LayoutError("a MIM grid needs units of its own")
        self.units = list(own) + list(guests)
        names = [unit.name for unit in self.units]
        if len(set(names)) != len(names):
            raise LayoutError("a MIM unit is listed twice in the grid")
        count = len(self.units)
        self.columns = int(math.ceil(math.sqrt(count) - 1e-9))
        self.rows = int(math.ceil(count / self.columns - 1e-9))

        # PLACES
        groups = []
        for unit in guests:
            group = next((group for group in groups if group[0].joins(unit)), None)
            if group is None:
                groups.append([unit])
            else:
                group.append(unit)
        if len(groups) >= self.columns or any(len(group) > self.rows for group in groups):
            raise LayoutError("%d guest groups of up to %d units leave no place on the bottom row of a %d by %d grid"
                              % (len(groups), max(len(group) for group in groups), self.columns, self.rows))
        self.places = {}
        for column, group in enumerate(groups):
            for row, unit in enumerate(group):
                self.places[(row, column)] = unit
        free = [(row, column) for row in range(self.rows) for column in range(self.columns)
                if (row, column) not in self.places]
        for unit, place in zip(own, free):
            self.places[place] = unit
        for (row, column), unit in self.places.items():
            unit.row, unit.column = row, column

        # COLUMNS AND ROWS
        widths = [max([unit.w for unit in self.units if unit.column == column], default=0.0)
                  for column in range(self.columns)]
        heights = [max([unit.l for unit in self.units if unit.row == row], default=0.0) for row in range(self.rows)]
        column_gaps = [self.gap(lambda unit: unit.column, lambda unit: unit.row, column)
                       for column in range(self.columns - 1)]
        row_gaps = [self.gap(lambda unit: unit.row, lambda unit: unit.column, row) for row in range(self.rows - 1)]
        xs = [snap(MIM_ENCLOSURE + sum(widths[:column]) + sum(column_gaps[:column]))
              for column in range(self.columns)]
        ys = [snap(MIM_ENCLOSURE + sum(heights[:row]) + sum(row_gaps[:row])) for row in range(self.rows)]
        for unit in self.units:
            unit.x, unit.y = xs[unit.column], ys[unit.row]
        self.width = snap(xs[-1] + widths[-1] + MIM_ENCLOSURE)
        self.height = snap(ys[-1] + heights[-1] + MIM_ENCLOSURE)

    def gap(self, along, across, index):
        pairs = [(first, second) for first in self.units for second in self.units
                 if along(first) == index and along(second) == index + 1 and abs(across(first) - across(second)) <= 1]
        return MIM_GAP if all(first.joins(second) for first, second in pairs) else MIM_SPLIT

    def neighbour(self, unit, side):
        row, column = SIDES[side]
        return self.places.get((unit.row + row, unit.column + column))

    def plate(self, unit, layer):
        """The unit's own Metal5 or TopMetal1 box. TopMetal1 stops TOPMETAL_EDGE past a MIM that faces
        other plates, so that the two plates keep TM1.b."""
        reach = {}
        for side in SIDES:
            other = self.neighbour(unit, side)
            split = layer == "TopMetal1" and other is not None and not unit.joins(other)
            reach[side] = TOPMETAL_EDGE if split else MIM_ENCLOSURE
        x0, y0, x1, y1 = unit.mim()
        return (x0 - reach["left"], y0 - reach["bottom"], x1 + reach["right"], y1 + reach["top"])

    def plates(self, owner, layer):
        """Metal5 or TopMetal1 of the owner's units, joined across the gaps between units that share plates."""
        region = pya.Region()
        for unit in self.units:
            if unit.owner != owner:
                continue
            a = self.plate(unit, layer)
            region.insert(blocks.box(*a))
            right, up = self.neighbour(unit, "right"), self.neighbour(unit, "top")
            if unit.joins(right):
                b = self.plate(right, layer)
                bridge(region, a[2], max(a[1], b[1]), b[0], min(a[3], b[3]))
            if unit.joins(up):
                c = self.plate(up, layer)
                bridge(region, max(a[0], c[0]), a[3], min(a[2], c[2]), c[1])
            corner = self.places.get((unit.row + 1, unit.column + 1))
            if unit.joins(right) and unit.joins(up) and unit.joins(corner):
                b, c, d = self.plate(right, layer), self.plate(up, layer), self.plate(corner, layer)
                bridge(region, min(a[2], c[2]), min(a[3], b[3]), max(b[0], d[0]), max(c[1], d[1]))
        return region.merged()

    def draw(self, cell, owner, dx=0.0, dy=0.0):
        """The owner's units and plates, with the grid's origin at (dx, dy) of cell."""
        layout = cell.layout()
        for unit in self.units:
            if unit.owner != owner:
                continue
            device = cmim(layout, unit.w, unit.l)
            top = device.dbbox_per_layer(blocks.layer(layout, "TopMetal1"))
            if max(-top.left, -top.bottom, top.right - unit.w, top.top - unit.l) > TOPMETAL_EDGE + 1e-6:
                raise LayoutError("the kit drew %s with TopMetal1 more than %.2f um past its MIM"
                                  % (unit.name, TOPMETAL_EDGE))
            cell.insert(pya.CellInstArray(device.cell_index(),
                                          pya.Trans(blocks.dbu(unit.x + dx), blocks.dbu(unit.y + dy))))
        shift = pya.Trans(blocks.dbu(dx), blocks.dbu(dy))
        for layer in ("Metal5", "TopMetal1"):
            cell.shapes(blocks.layer(layout, layer)).insert(self.plates(owner, layer).transformed(shift))

    def groups(self):
        """The units of each plate group, the groups in their order along the bottom row."""
        found = []
        for unit in sorted(self.units, key=lambda unit: (unit.row, unit.column)):
            group = next((group for group in found if group[0].joins(unit)), None)
            if group is None:
                found.append([unit])
            else:
                group.append(unit)
        for group in found:
            if not any(unit.row == 0 for unit in group):
                raise LayoutError("the units of %s have no place on the bottom row" % group[0].name)
        return found

    def reach(self, group):
        """The x span along the bottom edge under which a group's lanes can leave its plates."""
        bottom = [self.plate(unit, "TopMetal1") for unit in group if unit.row == 0]
        return min(box[0] for box in bottom), max(box[2] for box in bottom)


def grid_block(layout, name, grid):
    """The grid's own units as a cell, with PLUS on TopMetal1 and MINUS on Metal5 along the bottom edge
    of its first bottom-row unit. The guests' places are left empty."""
    cell = layout.create_cell(name)
    grid.draw(cell, name)
    first = min((unit for unit in grid.units if unit.owner == name and unit.row == 0), key=lambda unit: unit.column)
    x0, _, x1, _ = first.mim()
    pins = [blocks.Pin(first.plus, "TopMetal1", x0, 0.0, x1, MIM_ENCLOSURE),
            blocks.Pin(first.minus, "Metal5", x0, 0.0, x1, MIM_ENCLOSURE)]
    block = blocks.Block(name, cell, grid.width, grid.height, pins)
    block.grid = grid
    return block


# MIM ARRAY
class Lane:
    """A net's way from the grid's plates down to its Metal5 pin on the bottom edge: a TopMetal1 strip
    with a TopVia1 landing for PLUS, a Metal5 strip for MINUS."""

    def __init__(self, net, layer, amps):
        self.net = net
        self.layer = layer
        self.amps = amps
        self.centre = None
        self.pin_width = max(blocks.width_for(amps, "Metal5"), 1.0)
        if layer == "TopMetal1":
            self.cuts, landing_width, self.landing_height = landing_size(self.pin_width, amps)
            self.width = max(TOPMETAL_MIN, self.pin_width)
            self.span = max(self.width, landing_width)
            self.landing_width = landing_width
        else:
            self.width = self.span = self.pin_width


class LaneGroup:
    def __init__(self, units, lanes, reach, spots):
        self.units = units
        self.lanes = lanes
        self.low, self.high = reach
        self.span = sum(lane.span for lane in lanes) + LANE_SPACE * (len(lanes) - 1)
        self.spot = None           # (net's lane centre wanted, that centre's offset in the group)
        offset = 0.0
        for lane in lanes:
            if spots.get(lane.net) is not None and self.spot is None:
                self.spot = (spots[lane.net], offset + lane.span / 2)
            offset += lane.span + LANE_SPACE


def pack(sequence, width):
    """Left edge of each block or lane group in turn, and the end of the row, or None when it fails."""
    cursor = 0.0
    places = []
    for item in sequence:
        if isinstance(item, LaneGroup):
            start = max(cursor + LANE_CLEAR, item.low)
            if item.spot is not None:
                start = max(start, item.spot[0] - item.spot[1])
            start = snap(start)
            if start + item.span > item.high + 1e-6:
                return None
            places.append(start)
            cursor = start + item.span + LANE_CLEAR
        else:
            places.append(snap(cursor))
            cursor = snap(cursor) + item.width
    if cursor > width + 1e-6:
        return None
    return places, cursor


def arrange(row, groups, width):
    """The order of blocks and lane groups along the bottom edge, with their x, that brings the lanes
    nearest to their spots and then ends the row soonest. Lane groups keep their order."""
    best = None
    seen = set()
    total = len(row) + len(groups)
    for order in itertools.permutations(row):
        key = tuple(round(block.width, 3) for block in order)
        if key in seen:
            continue
        seen.add(key)
        for slots in itertools.combinations(range(total), len(groups)):
            blocks_left = iter(order)
            groups_left = iter(groups)
            sequence = [next(groups_left) if index in slots else next(blocks_left) for index in range(total)]
            packed = pack(sequence, width)
            if packed is None:
                continue
            places, end = packed
            miss = sum(abs(x + item.spot[1] - item.spot[0]) for item, x in zip(sequence, places)
                       if isinstance(item, LaneGroup) and item.spot is not None)
            score = (round(miss, 3), round(end, 3))
            if best is None or score < best[0]:
                best = (score, sequence, places)
    if best is None:
        need = sum(block.width for block in row) + sum(group.span + 2 * LANE_CLEAR for group in groups)
        raise LayoutError("%.2f um of small blocks and lanes do not fit under a grid of %.2f um" % (need, width))
    return list(zip(best[1], best[2]))


def mim_array(layout, name, grid_block, nets, amps, row, spots=None):
    """The grid of grid_block with its guest units, and the small blocks of row along its bottom edge.

    Each plate group drops a TopMetal1 lane for its PLUS and a Metal5 lane for its MINUS between the
    small blocks to Metal5 pins on the bottom edge. nets renames grid_block's own nets, amps rates its
    lanes (the guests' take SMALL_AMPS), and spots gives the x that a net's lane should take."""
    if not row:
        raise LayoutError("%s: no small blocks for the bottom row" % name)
    grid = grid_block.grid
    spots = dict(spots or {})
    cell = layout.create_cell(name)
    width = snap(grid.width + 2 * MARGIN)
    dx, dy = MARGIN, snap(max(block.height for block in row) + GRID_LIFT)

    # LANES
    groups = []
    for units in grid.groups():
        own = units[0].owner == grid_block.name
        rename = (lambda net: nets.get(net, net)) if own else (lambda net: net)
        rating = amps if own else SMALL_AMPS
        lanes = [Lane(rename(units[0].plus), "TopMetal1", rating), Lane(rename(units[0].minus), "Metal5", rating)]
        low, high = grid.reach(units)
        groups.append(LaneGroup(units, lanes, (low + dx, high + dx), spots))
    unknown = sorted(set(spots) - set(lane.net for group in groups for lane in group.lanes))
    if unknown:
        raise LayoutError("%s: a spot is given for %s, which no lane carries" % (name, ", ".join(unknown)))

    # UNITS
    owners = []
    for unit in grid.units:
        if unit.owner != grid_block.name and unit.owner not in owners:
            owners.append(unit.owner)
    for owner in owners:
        grid.draw(cell, owner, dx, dy)
    cell.insert(pya.CellInstArray(grid_block.cell.cell_index(), pya.Trans(blocks.dbu(dx), blocks.dbu(dy))))

    # BOTTOM ROW
    pins = []
    placed = []
    for item, x in arrange(row, groups, width):
        if not isinstance(item, LaneGroup):
            cell.insert(pya.CellInstArray(item.cell.cell_index(), pya.Trans(blocks.dbu(x), 0)))
            pins += [pin.moved(x, 0.0) for pin in item.pins]
            placed.append((item, x))
            continue
        for lane in item.lanes:
            centre = snap(x + lane.span / 2)
            half = lane.pin_width / 2
            if lane.layer == "TopMetal1":
                land = (snap(centre - lane.landing_width / 2), PIN_HEIGHT,
                        snap(centre - lane.landing_width / 2) + lane.landing_width, PIN_HEIGHT + lane.landing_height)
                found = blocks.via_stack(cell, "Metal5", "TopMetal1", *land)
                if found < lane.cuts:
                    raise LayoutError("%s: %d TopVia1 for %s, %d wanted" % (name, found, lane.net, lane.cuts))
                add_box(cell, "TopMetal1", centre - lane.width / 2, PIN_HEIGHT, centre + lane.width / 2, dy)
                add_box(cell, "Metal5", centre - half, 0.0, centre + half, PIN_HEIGHT + TOPVIA_EDGE)
            else:
                add_box(cell, "Metal5", centre - half, 0.0, centre + half, dy)
            pins.append(blocks.Pin(lane.net, "Metal5", centre - half, 0.0, centre + half, PIN_HEIGHT))
            lane.centre = centre
            x += lane.span + LANE_SPACE

    block = blocks.Block(name, cell, width, snap(dy + grid.height + MARGIN), pins)
    block.grid = grid
    block.row = placed
    block.lanes = [lane for group in groups for lane in group.lanes]
    return block


# RPPD RESISTORS
def rppd_block(layout, name, device, segment_um=20.0, side="top"):
    if side not in ("bottom", "top"):
        raise LayoutError("%s: side must be bottom or top" % name)
    if isinstance(segment_um, bool) or not isinstance(segment_um, (int, float)) or not segment_um > 0:
        raise LayoutError("%s: segment_um must be a positive number" % name)
    unit, nets, w, total = checked(device, "rppd", ("a", "b", "bn"))
    if nets["a"] in (nets["b"], nets["bn"]):
        raise LayoutError("%s: %s has both ends or its end and substrate on %s" % (name, unit, nets["a"]))

    # An even count puts both ends at the top. Every segment brings its own two contact heads,
    # so the drawn resistance is a little above that of the schematic's single body.
    count = max(2, int(math.ceil(total / segment_um - 1e-9)))
    count += count % 2
    piece = snap(total / count)
    if piece < 0.5:
        raise LayoutError("%s: %d segments of %.3f um are too short" % (name, count, piece))
    pitch = w + RES_SPACE

    # pin slots on the top edge: a, the substrate, then b unless b is the substrate
    order = [nets["a"], nets["bn"]] + ([] if nets["b"] == nets["bn"] else [nets["b"]])
    pin_width = 1.0
    slots_span = len(order) * pin_width + (len(order) - 1) * PIN_SPACE
    body_span = (count - 1) * pitch + w + 2 * RES_BLOCK
    inner = max(slots_span, body_span)
    block_width = snap(inner + 2 * MARGIN)
    slots = {net: snap(MARGIN + pin_width / 2 + index * (inner - pin_width) / (len(order) - 1))
             for index, net in enumerate(order)}

    cell = layout.create_cell(name)
    params = {"w": "%gu" % w, "l": "%gu" % piece, "b": "0", "ps": "0.18u"}
    segment = layout.create_cell("rppd", "SG13_dev", params)
    if segment is None:
        raise LayoutError("PCell rppd of library SG13_dev not found (is KLAYOUT_PATH set?)")

    # head metal and reach as the kit draws them
    index = layout.find_layer(*blocks.LAYERS["Metal1"])
    heads = sorted((shape.dbbox() for shape in segment.shapes(index).each()), key=lambda b: b.bottom)
    if len(heads) != 2:
        raise LayoutError("the kit drew rppd of %s with %d Metal1 heads" % (name, len(heads)))
    metal_x = (heads[0].left, heads[0].right)
    metal_reach = (-heads[0].top, -heads[0].bottom)
    reach = -segment.dbbox().bottom
    if abs(segment.dbbox().top - piece - reach) > 1e-6 or abs(heads[1].top - piece - metal_reach[1]) > 1e-6:
        raise LayoutError("the kit drew the two ends of rppd in %s unlike each other" % name)

    # rows from the bottom: heads, jogs, substrate strip, pins
    body_x = MARGIN + RES_BLOCK
    body_y = MARGIN + reach
    head_top = body_y + piece + metal_reach[1]
    jog_y0 = body_y + piece + reach + 0.30
    jog_y1 = jog_y0 + 0.50
    tap_y0 = jog_y1 + 0.50
    pad_y0 = tap_y0 + TAP_HEIGHT + 0.60
    height = pad_y0 + pin_width

    # segments in series, joined alternately at the bottom and the top
    for index in range(count):
        x = body_x + index * pitch
        cell.insert(pya.CellInstArray(segment.cell_index(), pya.Trans(blocks.dbu(x), blocks.dbu(body_y))))
    for index in range(count - 1):
        x0 = body_x + index * pitch + metal_x[0]
        x1 = body_x + (index + 1) * pitch + metal_x[1]
        if index % 2 == 0:
            add_box(cell, "Metal1", x0, body_y - metal_reach[1], x1, body_y - metal_reach[0])
        else:
            add_box(cell, "Metal1", x0, body_y + piece + metal_reach[0], x1, head_top)

    # substrate strip between the end wires
    tie = nets["bn"]
    left = slots[nets["a"]] + pin_width / 2 + PIN_SPACE
    right = (slots[nets["b"]] - pin_width / 2 - PIN_SPACE) if nets["b"] != tie else block_width - MARGIN - 0.05
    tap_width = snap(right - left)
    if tap_width < 1.0:
        tap_width = 1.0
        left = snap(slots[tie] - 0.5)
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % tap_width, "l": "%gu" % TAP_HEIGHT})
    if tap is None:
        raise LayoutError("PCell ptap1 of library SG13_dev not found (is KLAYOUT_PATH set?)")
    cell.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(blocks.dbu(left), blocks.dbu(tap_y0))))
    tie_x = min(max(slots[tie], left + 0.5), left + tap_width - 0.5)
    add_box(cell, "Metal1", tie_x - 0.42, tap_y0 + 0.08, tie_x + 0.42, pad_y0 + 0.1)
    add_box(cell, "Metal1", slots[tie] - 0.42, tap_y0 + 0.08, slots[tie] + 0.42, pad_y0 + 0.1)
    add_box(cell, "Metal1", min(tie_x, slots[tie]) - 0.42, tap_y0 + 0.08, max(tie_x, slots[tie]) + 0.42,
            tap_y0 + 0.92)

    # end wires up to their pins
    for index, net in ((0, nets["a"]), (count - 1, nets["b"])):
        head = body_x + index * pitch + w / 2
        slot = slots[net]
        add_box(cell, "Metal1", body_x + index * pitch + metal_x[0], head_top - 0.30,
                body_x + index * pitch + metal_x[1], jog_y1)
        add_box(cell, "Metal1", min(head, slot) - WIRE / 2, jog_y0, max(head, slot) + WIRE / 2, jog_y1)
        add_box(cell, "Metal1", slot - WIRE / 2, jog_y0, slot + WIRE / 2, pad_y0 + 0.1)

    pins = []
    for net in order:
        x0 = slots[net] - pin_width / 2
        blocks.via_stack(cell, "Metal1", "Metal3", x0, pad_y0, x0 + pin_width, height)
        pins.append(blocks.Pin(net, "Metal3", x0, pad_y0, x0 + pin_width, height))
    if side == "bottom":
        flip(cell, height)
        pins = flipped_pins(pins, height)
    return blocks.Block(name, cell, block_width, height, pins)
