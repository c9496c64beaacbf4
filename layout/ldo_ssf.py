import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import analog

cell = analog.Cell("ldo_ssf", globals())

# ROWS, BOTTOM TO TOP
nmos = cell.row(["tap:VSS", "MXS", "MXC", "MNC", "M6", "tap:VSS"])
pmos = cell.row(["tap:VIN", "MNCP", "MT", "M4", "tap:OUT"], flip=True)

# SUPPLIES
cell.strap("VSS", nmos, width=2.0, gap=0.4)
cell.strap("VIN", pmos, width=2.0, gap=0.4)

cell.write()
