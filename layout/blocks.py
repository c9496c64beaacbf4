import json
import math
import os

import pya


class LayoutError(Exception):
    pass


# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
TEXT_DATATYPE = 25
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = {          # cut between METALS[i] and METALS[i + 1]: size, space, enclosure below, enclosure above
    "Via1": (0.19, 0.29, 0.055, 0.055),
    "Via2": (0.19, 0.29, 0.055, 0.055),
    "Via3": (0.19, 0.29, 0.055, 0.055),
    "Via4": (0.19, 0.29, 0.055, 0.055),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
CUT_ORDER = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
             "TopMetal1": 1.64, "TopMetal2": 2.00}

# Our own current rating, not the kit's: 1 mA for each um of width on Metal1 to Metal5 and 0.1 mA a
# cut on Via1 to TopVia1, kept well below what thin aluminium is commonly rated for at 125 C.
AMPS_PER_UM = 1e-3
AMPS_PER_CUT = 1e-4

GRID = 0.005


def dbu(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


def box(x0, y0, x1, y1):
    return pya.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1))


def snap(value):
    return round(value / GRID) * GRID


def width_for(amps, layer="Metal2"):
    """Line width that carries a DC current within our rating, never under the layer's minimum."""
    return max(MIN_WIDTH[layer], snap(math.ceil(amps / AMPS_PER_UM / GRID) * GRID))


# SIZING FILE
def read_cell(path, name):
    """The whole sizing file and the entry of one cell in its list of cells."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise LayoutError("cannot read sizing file %s: %s" % (path, error))
    except ValueError as error:
        raise LayoutError("sizing file %s is not JSON: %s" % (path, error))
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, list):
        raise LayoutError("sizing file %s has no list of cells" % path)
    found = [entry for entry in cells if isinstance(entry, dict) and entry.get("name") == name]
    if len(found) != 1:
        raise LayoutError("sizing file %s lists cell %s %d times" % (path, name, len(found)))
    devices = found[0].get("devices")
    if not isinstance(devices, list) or not devices:
        raise LayoutError("cell %s in %s has no devices" % (name, path))
    return data, found[0]


# PINS AND BLOCKS
class Pin:
    """A net's landing on a block's edge: a metal box that touches the top or the bottom of the outline."""

    def __init__(self, net, layer, x0, y0, x1, y1):
        if layer not in METALS:
            raise LayoutError("pin %s on %s, which is not a metal" % (net, layer))
        self.net = net
        self.layer = layer
        self.box = (x0, y0, x1, y1)

    def moved(self, dx, dy):
        x0, y0, x1, y1 = self.box
        return Pin(self.net, self.layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)

    @property
    def x(self):
        return (self.box[0] + self.box[2]) / 2

    @property
    def width(self):
        return self.box[2] - self.box[0]


class Block:
    """A drawn cell with its outline from (0, 0) to (width, height) and its pins on that outline."""

    def __init__(self, name, cell, width, height, pins):
        self.name = name
        self.cell = cell
        self.width = width
        self.height = height
        self.pins = list(pins)
        for pin in self.pins:
            x0, y0, x1, y1 = pin.box
            if x0 < -1e-6 or x1 > width + 1e-6 or not (abs(y1 - height) < 1e-6 or abs(y0) < 1e-6):
                raise LayoutError("%s: pin %s at (%.2f, %.2f) is not on the top or bottom edge"
                                  % (name, pin.net, x0, y0))

    def pins_of(self, net):
        return [pin for pin in self.pins if pin.net == net]


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def text_layer(layout, name):
    return layout.layer(LAYERS[name][0], TEXT_DATATYPE)


def add_box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(cell.layout(), name)).insert(box(x0, y0, x1, y1))


def cut_array(cell, cut, x0, y0, x1, y1):
    """Fill a box, already inside both metals' enclosures, with as many cuts as fit; the count."""
    size, space, _, _ = CUTS[cut]
    nx = int(math.floor((x1 - x0 + space) / (size + space) + 1e-6))
    ny = int(math.floor((y1 - y0 + space) / (size + space) + 1e-6))
    if nx < 1 or ny < 1:
        raise LayoutError("no room for %s in %.3f x %.3f um" % (cut, x1 - x0, y1 - y0))
    start_x = snap((x0 + x1) / 2 - (nx * (size + space) - space) / 2)
    start_y = snap((y0 + y1) / 2 - (ny * (size + space) - space) / 2)
    for i in range(nx):
        for j in range(ny):
            vx = start_x + i * (size + space)
            vy = start_y + j * (size + space)
            add_box(cell, cut, vx, vy, vx + size, vy + size)
    return nx * ny


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Join two metals over a box with a full array of cuts on every level between them.

    The box is drawn on every metal from bottom to top, so it must meet the widest enclosure."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise LayoutError("via stack from %s to %s goes nowhere" % (bottom, top))
    count = None
    for index in range(low, high + 1):
        add_box(cell, METALS[index], x0, y0, x1, y1)
    for index in range(low, high):
        cut = CUT_ORDER[index]
        _, _, below, above = CUTS[cut]
        edge = max(below, above)
        placed = cut_array(cell, cut, x0 + edge, y0 + edge, x1 - edge, y1 - edge)
        count = placed if count is None else min(count, placed)
    return count


def label_pins(block):
    """Text on each pin's metal, at the middle of the pin."""
    for pin in block.pins:
        x0, y0, x1, y1 = pin.box
        spot = pya.Trans(dbu((x0 + x1) / 2), dbu((y0 + y1) / 2))
        block.cell.shapes(text_layer(block.cell.layout(), pin.layer)).insert(pya.Text(pin.net, spot))


def write(block, script_globals):
    """Write a block and its subcells to its own GDS in build/gds, or in the folder given by -rd out=."""
    folder = script_globals.get("out") or os.path.join(repo_root(script_globals), "build", "gds")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, block.name + ".gds")
    options = pya.SaveLayoutOptions()
    options.select_cell(block.cell.cell_index())
    block.cell.layout().write(path, options)
    print("%s: %.2f x %.2f um written to %s" % (block.name, block.width, block.height, path))
    return path


def main(draw, script_globals):
    """Draw a block of the regulator from sizing/ldo.json, or the file given by -rd sizing=, and write it.

    The layout comes back with the block, because a cell outlives its layout only while the layout is held."""
    sizing = script_globals.get("sizing") or os.path.join(repo_root(script_globals), "sizing", "ldo.json")
    layout = new_layout()
    block = draw(layout, sizing)
    write(block, script_globals)
    return layout, block


def repo_root(script_globals):
    script = script_globals.get("__file__")
    here = os.path.dirname(os.path.abspath(script)) if script else os.getcwd()
    return os.path.dirname(here) if os.path.basename(here) == "layout" else os.getcwd()
