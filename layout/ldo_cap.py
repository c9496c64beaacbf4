import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks
import passive

NAME = "ldo_cap"
AMPS = 5e-3                # the load step's 5 mA edge charges the 100 pF through PLUS and MINUS


def draw(layout, sizing):
    """ldo_cap as a block of the given layout, pins on Metal5 at its bottom edge and labelled."""
    block = passive.mim_block(layout, NAME, passive.cell_devices(sizing, NAME), side="bottom", amps=AMPS)
    blocks.label_pins(block)
    return block


if __name__ == "__main__":
    layout, block = blocks.main(draw, globals())
