import os
import sys

import pya

SHOWN = {
    (1, 0),     # Activ
    (5, 0),     # GatPoly
    (31, 0),    # NWell
    (8, 0),     # Metal1
    (10, 0),    # Metal2
    (30, 0),    # Metal3
    (50, 0),    # Metal4
    (67, 0),    # Metal5
    (126, 0),   # TopMetal1
    (36, 0),    # MIM
    (30, 25),   # Metal3 text
    (50, 25),   # Metal4 text
    (67, 25),   # Metal5 text
}
MARGIN = 0.03


class RenderError(Exception):
    pass


def setting(name, default=None):
    value = globals().get(name, default)
    if value is None:
        raise RenderError("-rd %s= is not given" % name)
    return value


def properties_file():
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise RenderError("no layer properties at %s" % path)
    return path


def render(gds, cell_name, png, width):
    if not os.path.isfile(gds):
        raise RenderError("no GDS at %s" % gds)

    # VIEW
    view = pya.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    # The kit draws a label in its metal's colour, on top of that metal, so labels are white instead.
    view.set_config("text-color", "#ffffff")
    index = view.load_layout(gds, False)
    cellview = view.cellview(index)
    layout = cellview.layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise RenderError("no cell %s in %s" % (cell_name, gds))
    cellview.cell = cell

    # LAYERS
    view.load_layer_props(properties_file())
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN

    view.max_hier()

    # IMAGE
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RenderError("cell %s is empty" % cell_name)
    box = box.enlarged(MARGIN * box.width(), MARGIN * box.height())
    height = max(1, round(width * box.height() / box.width()))

    # Write beside the target and rename, so a failed write never leaves a stale or partial PNG.
    partial = os.path.splitext(png)[0] + ".partial.png"
    try:
        view.save_image_with_options(partial, width, height, 0, 1, 0, box, False)
        with open(partial, "rb") as image:
            if image.read(8) != b"\x89PNG\r\n\x1a\n":
                raise RenderError("no PNG written to %s" % png)
        os.replace(partial, png)
    except (RuntimeError, OSError) as error:
        raise RenderError("cannot write %s: %s" % (png, str(error).splitlines()[0]))
    finally:
        if os.path.exists(partial):
            os.remove(partial)

    print("%s: %d x %d px, %d bytes written to %s" % (cell_name, width, height, os.path.getsize(png), png))


# KLayout reports an uncaught exception on two lines, so the error is printed here.
try:
    try:
        size = int(setting("width", "1200"))
    except ValueError:
        raise RenderError("-rd width= must be a whole number of pixels")
    if size <= 0:
        raise RenderError("-rd width= must be positive")
    render(setting("gds"), setting("cell"), setting("png"), size)
except RenderError as error:
    print("render: %s" % error, file=sys.stderr)
    sys.exit(1)
