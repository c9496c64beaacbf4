import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks
import wide
from blocks import LayoutError

NAME = "ldo_pass"
SUBSTRATE = "VSS"
PIN_AMPS = 5.2e-3          # VIN and VOUT, as the top cell rates them


def read_cell(path, name):
    data, cell = blocks.read_cell(path, name)
    ports = cell.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) and port for port in ports):
        raise LayoutError("cell %s in %s has no port list" % (name, path))
    try:
        loads = data["bench"]["loads_a"]
        full_load = max(loads)
    except (KeyError, TypeError, ValueError):
        raise LayoutError("sizing file %s gives no load currents" % path)
    return ports, cell["devices"], full_load


def draw(layout, sizing):
    """ldo_pass as a block of the given layout, with its pins labelled."""
    ports, devices, full_load = read_cell(sizing, NAME)

    # FULL-LOAD CURRENTS
    # The load current flows in the widest device, and each copy carries its share by finger count.
    main = max(devices, key=lambda entry: entry.get("ng", 0) if isinstance(entry, dict) else 0)
    amps = {}
    for entry in devices:
        if not isinstance(entry, dict) or not isinstance(entry.get("ng"), int) or "name" not in entry:
            raise LayoutError("cell %s has a device without a name or finger count" % NAME)
        amps[entry["name"]] = full_load * entry["ng"] / main["ng"]

    block = wide.wide_array(layout, NAME, devices, amps, pin_amps={"VIN": PIN_AMPS, "VOUT": PIN_AMPS},
                            substrate=SUBSTRATE)
    missing = [port for port in ports if not block.pins_of(port)]
    if missing:
        raise LayoutError("%s draws no pin for %s" % (NAME, " ".join(missing)))
    blocks.label_pins(block)
    return block


if __name__ == "__main__":
    layout, block = blocks.main(draw, globals())
    print("%s: rows %s, %d ntap bands, farthest P+ %.2f um from an ntap at (%.2f, %.2f)"
          % (NAME, block.rows, block.bands, block.reach, block.reach_spot[0], block.reach_spot[1]))
    for pin in block.pins:
        print("  pin %-5s %s x %.2f to %.2f um, y %.2f to %.2f um" % (pin.net, pin.layer, pin.box[0], pin.box[2],
                                                                       pin.box[1], pin.box[3]))
