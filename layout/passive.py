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
TOPMETAL_MIN = 1.64
RES_BLOCK = 0.20           # SalBlock and EXTBlock beside the body
RES_SPACE = 0.30           # body to body, so pSD, SalBlock and EXTBlock of neighbours merge
TAP_HEIGHT = 1.0

# OUR OWN SPACINGS (um)
MARGIN = 1.0               # drawn shapes to the outline, except pins
PIN_HEIGHT = 2.0
PIN_SPACE = 1.0
STRAP_GAP = 1.0            # MINUS plates to the PLUS landing on Metal5
WIRE = 0.46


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
    units = [checked(device, "cap_cmim", ("plus", "minus")) for device in devices]
    for unit, w, l in ((unit[0], unit[2], unit[3]) for unit in units):
        if min(w, l) < MIM_MIN_SIDE or w * l > MIM_MAX_AREA or w * l * CMIM_PF_PER_UM2 > CMIM_MAX_PF + 1e-9:
            raise LayoutError("%s: %s of %.3f x %.3f um is outside one cmim (%.2f pF at most)"
                              % (name, unit, w, l, CMIM_MAX_PF))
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
        params = {"w": "%gu" % unit[2], "l": "%gu" % unit[3]}
        device = layout.create_cell("cmim", "SG13_dev", params)
        if device is None:
            raise LayoutError("PCell cmim of library SG13_dev not found (is KLAYOUT_PATH set?)")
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
