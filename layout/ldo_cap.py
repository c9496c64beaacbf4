import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks
import passive

NAME = "ldo_cap"
TOP = "ldo"
AMPS = 5e-3                # the load step's 5 mA edge charges the 100 pF through PLUS and MINUS


def draw(layout, sizing):
    """ldo_cap as a block of the given layout, in the grid that it shares with the large units of ldo.

    The places of those units are left empty for ldo to fill. The pins are labelled."""
    own = [passive.Unit(device, NAME) for device in passive.cell_devices(sizing, NAME)]
    guests = [passive.Unit(device, TOP)
              for device in passive.guest_devices(passive.cell_devices(sizing, TOP), own)]
    block = passive.grid_block(layout, NAME, passive.Grid(own, guests))
    blocks.label_pins(block)
    return block


if __name__ == "__main__":
    layout, block = blocks.main(draw, globals())
    for row in reversed(range(block.grid.rows)):
        names = [block.grid.places.get((row, column)) for column in range(block.grid.columns)]
        print("  row %d: %s" % (row, " ".join("%-5s" % (unit.name if unit else "-") for unit in names)))
