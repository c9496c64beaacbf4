import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import analog

cell = analog.Cell("ldo_essf", globals())

# ROWS, BOTTOM TO TOP
nmos = cell.row(["tap:VSS", "MYS", "MPCN", "MNC", "MYC", "M5", "M6", "tap:VSS"])
pmos = cell.row(["tap:VIN", "MNCP", "MXS", "MT", "MPC", "MXC", "tap:VIN", "M4", "tap:OUT"], flip=True)

# SUPPLIES
# The NB mirrors' sources and M6 return through the same VSS column, so its resistance is shared
# by the E-SSF loop and at 0.3 um it turned the output resistance negative on the R/C extraction.
cell.widths.update({"VSS": 4.0, "VIN": 4.0})
cell.strap("VSS", nmos, width=2.0, gap=0.4)
cell.strap("VIN", pmos, width=2.0, gap=0.4)

cell.write()
