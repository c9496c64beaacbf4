import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks
import passive

root = blocks.repo_root(globals())
sizing = globals().get("sizing") or os.path.join(root, "sizing", "ldo.json")
layout = blocks.new_layout()

# The 100 pF must charge at the load step's 5 mA edge, so PLUS and MINUS are sized for it.
block = passive.mim_block(layout, "ldo_cap", passive.cell_devices(sizing, "ldo_cap"), side="bottom", amps=5e-3)
blocks.label_pins(block)
blocks.write(block, globals())
