import os
import sys
import traceback

try:
    import klayout.db as db
except ImportError as error:
    print("FAIL: this Python has no klayout module (%s)" % error)
    sys.exit(2)


class CheckError(Exception):
    pass


# LAYERS (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# A cell of wiring and MIM capacitors draws none of these layers.
FRONT_END = {"Activ": ACTIV, "GatPoly": GATPOLY, "Cont": CONT, "pSD": PSD, "NWell": NWELL}


class Drawn:
    """One cell of a GDS, flattened, with a merged region for each layer asked for."""

    def __init__(self, path, cell):
        if not os.path.isfile(path):
            raise CheckError("no GDS at %s" % path)
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CheckError("cannot read %s: %s" % (path, str(error).split(" in Layout.read")[0]))
        self.cell = self.layout.cell(cell)
        if self.cell is None:
            tops = ", ".join(top.name for top in self.layout.top_cells()) or "none"
            raise CheckError("%s has no cell %s (top cells: %s)" % (path, cell, tops))
        self.name = cell
        self.dbu = self.layout.dbu

    def region(self, layer):
        """Every shape of the layer in the cell and below it, merged, and empty where the layer is not drawn."""
        index = self.layout.find_layer(layer[0], layer[1])
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def needed(self, name, layer):
        region = self.region(layer)
        if region.is_empty():
            raise CheckError("cell %s has nothing on %s (%d/%d)" % (self.name, name, layer[0], layer[1]))
        return region

    def front_end_drawn(self):
        return [name for name, layer in FRONT_END.items() if not self.region(layer).is_empty()]

    def to_dbu(self, um):
        return int(round(um / self.dbu))

    def um(self, value):
        return value * self.dbu


def count(number, noun):
    return "%d %s%s" % (number, noun, "" if number == 1 else "s")


def point(drawn, p):
    return "(%.3f, %.3f)" % (drawn.um(p.x), drawn.um(p.y))


def box(drawn, b):
    return "(%.3f, %.3f; %.3f, %.3f)" % (drawn.um(b.left), drawn.um(b.bottom), drawn.um(b.right), drawn.um(b.top))


def run(name, check):
    """Run a check and exit 0 only on a pass. A file that can't be judged and any crash fail."""
    try:
        passed = check()
    except CheckError as error:
        print("FAIL %s: %s" % (name, error))
        sys.exit(2)
    except Exception as error:
        traceback.print_exc(file=sys.stdout)
        print("FAIL %s: the check crashed (%s: %s)" % (name, type(error).__name__, error))
        sys.exit(2)
    sys.exit(0 if passed else 1)
