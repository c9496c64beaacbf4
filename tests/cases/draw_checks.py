import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
GRID = 0.005
CASES = {}


def case(function):
    CASES[function.__name__] = function
    return function


def add(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))


def add_region(cell, layer, region):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(region)


def region(x0, y0, x1, y1):
    return db.Region(db.Box(*(int(round(value * 1000)) for value in (x0, y0, x1, y1))))


# LATCH-UP
def tie(cell, x, y, contact=True):
    """P+ substrate tie of 1 x 1 um with its lower left corner at (x, y)."""
    add(cell, "Activ", x, y, x + 1, y + 1)
    add(cell, "pSD", x - 0.03, y - 0.03, x + 1.03, y + 1.03)
    add(cell, "Metal1", x + 0.08, y + 0.08, x + 0.92, y + 0.92)
    if contact:
        add(cell, "Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def reach_pair(cell, y, far):
    """A tie at (0, y) and an N+ strip beside it whose far end is the given distance from the tie."""
    tie(cell, 0, y)
    add(cell, "Activ", 2, y, 1 + far, y + 1)


@case
def lu_pass(cell):
    reach_pair(cell, 0, 7)


@case
def lu_19_9(cell):
    reach_pair(cell, 0, 19.9)


@case
def lu_20_1(cell):
    reach_pair(cell, 0, 20.1)


# Far corner of a 1 um N+ square at 14.07 um (19.898 um) and 14.215 um (20.103 um) on both axes.
@case
def lu_diagonal_19_9(cell):
    tie(cell, 0, 0)
    add(cell, "Activ", 14.07, 14.07, 15.07, 15.07)


@case
def lu_diagonal_20_1(cell):
    tie(cell, 0, 0)
    add(cell, "Activ", 14.215, 14.215, 15.215, 15.215)


# Islands wholly beyond the reach, which the kit's deck flags as well.
@case
def lu_island_20_1(cell):
    tie(cell, 0, 0)
    add(cell, "Activ", 21.1, 0, 22.1, 1)


@case
def lu_island_diagonal_20_1(cell):
    tie(cell, 0, 0)
    add(cell, "Activ", 15.215, 15.215, 16.215, 16.215)


@case
def lu_long_strip(cell):
    reach_pair(cell, 0, 30)


@case
def lu_worst_far_first(cell):
    reach_pair(cell, 0, 18)
    reach_pair(cell, 50, 12)


@case
def lu_worst_far_last(cell):
    reach_pair(cell, 0, 12)
    reach_pair(cell, 50, 18)


@case
def lu_fail_far_first(cell):
    reach_pair(cell, 0, 21.5)
    reach_pair(cell, 50, 20.5)


@case
def lu_fail_far_last(cell):
    reach_pair(cell, 0, 20.5)
    reach_pair(cell, 50, 21.5)


@case
def lu_no_tie(cell):
    add(cell, "Activ", 0, 0, 5, 1)


@case
def lu_tie_without_contact(cell):
    tie(cell, 0, 0, contact=False)
    add(cell, "Activ", 2, 0, 5, 1)


@case
def lu_tie_in_nwell(cell):
    tie(cell, 0, 0)
    add(cell, "NWell", -1, -1, 2, 2)
    add(cell, "Activ", 4, 0, 6, 1)


@case
def lu_ntap_far(cell):
    reach_pair(cell, 0, 5)
    add(cell, "Activ", 40, 0, 41, 1)
    add(cell, "NWell", 39, -1, 42, 2)


@case
def lu_no_activ(cell):
    add(cell, "GatPoly", 0, 0, 1, 5)
    add(cell, "Metal1", 0, 0, 5, 1)


@case
def lu_metal_only(cell):
    add(cell, "Metal2", 0, 0, 5, 1)


@case
def empty(cell):
    pass


# GUARD RING
def pmos(cell, x, y, fingers, height=2):
    """PMOS Activ with 0.5 um gates on a 1.1 um pitch. Returns the Activ box."""
    width = fingers * 0.5 + (fingers + 1) * 0.6
    add(cell, "Activ", x, y, x + width, y + height)
    add(cell, "pSD", x - 0.18, y - 0.18, x + width + 0.18, y + height + 0.18)
    for index in range(fingers):
        gate = x + 0.6 + index * 1.1
        add(cell, "GatPoly", gate, y - 0.18, gate + 0.5, y + height + 0.18)
    return (x, y, x + width, y + height)


def stack(cell, x, fingers, rows):
    """PMOS rows of 2 um on a 4 um pitch from y = 0. Returns the box around them."""
    boxes = [pmos(cell, x, 4 * index, fingers) for index in range(rows)]
    return boxes[0][:2] + boxes[-1][2:]


def ring(cell, inner, widths=(1, 1, 1, 1), cut=None, metal_cut=None, skip_contacts=None, well=True):
    """Ntap ring around an inner box, widths (bottom, right, top, left), Metal1 and contacts on its middle."""
    x0, y0, x1, y1 = inner
    bottom, right, top, left = widths
    outer = (x0 - left, y0 - bottom, x1 + right, y1 + top)
    activ = region(*outer) - region(*inner)
    if cut:
        activ -= region(*cut)
    add_region(cell, "Activ", activ)
    metal = region(outer[0] + 0.08, outer[1] + 0.08, outer[2] - 0.08, outer[3] - 0.08)
    metal -= region(x0 - 0.08, y0 - 0.08, x1 + 0.08, y1 + 0.08)
    if metal_cut:
        metal -= region(*metal_cut)
    add_region(cell, "Metal1", metal)
    sides = {
        "bottom": [(x, y0 - bottom / 2) for x in steps(outer[0] + 0.5, outer[2] - 0.5)],
        "top": [(x, y1 + top / 2) for x in steps(outer[0] + 0.5, outer[2] - 0.5)],
        "left": [(x0 - left / 2, y) for y in steps(y0 + 0.5, y1 - 0.5)],
        "right": [(x1 + right / 2, y) for y in steps(y0 + 0.5, y1 - 0.5)],
    }
    for side, spots in sides.items():
        if side != skip_contacts:
            for x, y in spots:
                add(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if well:
        add(cell, "NWell", outer[0] - 0.62, outer[1] - 0.62, outer[2] + 0.62, outer[3] + 0.62)
    return outer


def steps(start, stop, pitch=1.0):
    count = int((stop - start) / pitch + 1e-9)
    return [start + index * pitch for index in range(count + 1)]


def around(device, gap):
    x0, y0, x1, y1 = device
    return (x0 - gap, y0 - gap, x1 + gap, y1 + gap)


# The device of 8 fingers is 9.4 um by 2 um, and its ring's inner box is 2 um from it on every side.
@case
def gr_pass(cell):
    ring(cell, around(pmos(cell, 0, 0, 8), 2))


@case
def gr_activ_gap(cell):
    ring(cell, around(pmos(cell, 0, 0, 8), 2), cut=(11, 0.5, 13, 1.0))


@case
def gr_metal_gap(cell):
    ring(cell, around(pmos(cell, 0, 0, 8), 2), metal_cut=(11, 0.5, 13, 1.0))


@case
def gr_no_top_contacts(cell):
    ring(cell, around(pmos(cell, 0, 0, 8), 2), skip_contacts="top")


@case
def gr_psd_across(cell):
    ring(cell, around(pmos(cell, 0, 0, 8), 2))
    add(cell, "pSD", -3.5, 0.5, -1.5, 1.0)


@case
def gr_outside_nwell(cell):
    outer = ring(cell, around(pmos(cell, 0, 0, 8), 2), well=False)
    well = region(outer[0] - 0.62, outer[1] - 0.62, outer[2] + 0.62, outer[3] + 0.62)
    add_region(cell, "NWell", well - region(-4, 0.5, -1.5, 1.0))


@case
def gr_narrow_left(cell):
    ring(cell, around(pmos(cell, 0, 0, 8), 2), widths=(1, 0.8, 1, 0.5))


@case
def gr_narrow_right(cell):
    ring(cell, around(pmos(cell, 0, 0, 8), 2), widths=(1, 0.5, 1, 0.8))


@case
def gr_near_left(cell):
    device = pmos(cell, 0, 0, 8)
    ring(cell, (device[0] - 1.5, device[1] - 2, device[2] + 3, device[3] + 2))


@case
def gr_near_right(cell):
    device = pmos(cell, 0, 0, 8)
    ring(cell, (device[0] - 3, device[1] - 2, device[2] + 1.5, device[3] + 2))


def unringed(cell, x, fingers, rows=1, height=2):
    device = pmos(cell, x, 0, fingers, height) if rows == 1 else stack(cell, x, fingers, rows)
    add(cell, "NWell", device[0] - 1, device[1] - 1, device[2] + 1, device[3] + 1)


@case
def gr_big_first_ringed(cell):
    ring(cell, around(pmos(cell, 0, 0, 8), 2))
    unringed(cell, 30, 2)


@case
def gr_big_last_ringed(cell):
    unringed(cell, -20, 2)
    ring(cell, around(pmos(cell, 0, 0, 8), 2))


@case
def gr_small_first_ringed(cell):
    ring(cell, around(pmos(cell, 0, 0, 2), 2))
    unringed(cell, 20, 8)


@case
def gr_small_last_ringed(cell):
    unringed(cell, -20, 8)
    ring(cell, around(pmos(cell, 0, 0, 2), 2))


# Three rows of 6 fingers in one NWell (18 in all) beside a single Activ of 8 in another.
@case
def gr_rows_first_ringed(cell):
    ring(cell, around(stack(cell, 0, 6, 3), 2))
    unringed(cell, 20, 8)


@case
def gr_rows_last_ringed(cell):
    unringed(cell, -20, 8)
    ring(cell, around(stack(cell, 0, 6, 3), 2))


@case
def gr_single_first_ringed(cell):
    ring(cell, around(pmos(cell, 0, 0, 8), 2))
    unringed(cell, 20, 6, rows=3)


@case
def gr_single_last_ringed(cell):
    unringed(cell, -20, 6, rows=3)
    ring(cell, around(pmos(cell, 0, 0, 8), 2))


# Fingers come before area: the Activ of 8 fingers 6 um high (56.4 um2) loses to the rows (43.2 um2).
@case
def gr_rows_beside_tall_ringed(cell):
    ring(cell, around(stack(cell, 0, 6, 3), 2))
    unringed(cell, 20, 8, height=6)


@case
def gr_tall_beside_rows_ringed(cell):
    unringed(cell, -20, 6, rows=3)
    ring(cell, around(pmos(cell, 0, 0, 8, height=6), 2))


# Both NWells hold 8 fingers. Two rows of 4 have 20 um2 of Activ, one Activ of 8 has 18.8 um2
# when 2 um high and 28.2 um2 when 3 um high.
@case
def gr_tie_larger_rows_ringed(cell):
    ring(cell, around(stack(cell, 0, 4, 2), 2))
    unringed(cell, 20, 8)


@case
def gr_tie_smaller_single_ringed(cell):
    unringed(cell, -20, 4, rows=2)
    ring(cell, around(pmos(cell, 0, 0, 8), 2))


@case
def gr_tie_larger_single_ringed(cell):
    unringed(cell, -20, 4, rows=2)
    ring(cell, around(pmos(cell, 0, 0, 8, height=3), 2))


@case
def gr_tie_smaller_rows_ringed(cell):
    ring(cell, around(stack(cell, 0, 4, 2), 2))
    unringed(cell, 20, 8, height=3)


# A second PMOS in the pass device's NWell counts as part of it.
@case
def gr_two_rows(cell):
    pmos(cell, 0, 0, 8)
    pmos(cell, 0, 4, 8)
    ring(cell, (-2, -2, 11.4, 8))


@case
def gr_row_outside(cell):
    outer = ring(cell, around(pmos(cell, 0, 0, 8), 2), well=False)
    pmos(cell, 0, 8, 8)
    add(cell, "NWell", outer[0] - 0.62, outer[1] - 0.62, outer[2] + 0.62, 10.62)


@case
def gr_nested(cell):
    device = pmos(cell, 0, 0, 8)
    ring(cell, around(device, 2))
    ring(cell, around(device, 6))


@case
def gr_nmos(cell):
    add(cell, "Activ", 0, 0, 5, 2)
    add(cell, "GatPoly", 1, -0.18, 1.5, 2.18)
    ring(cell, around((0, 0, 5, 2), 2))


# WIDE METAL
def lines(cell, layer, y, width, space, run, length=None, neighbour=0.3):
    """A wide line and a narrow neighbour above it that runs alongside for the given length."""
    length = max(run, 5.0) if length is None else length
    add(cell, layer, 0, y, length, y + width)
    start = round(int((length - run) / 2 / GRID + 1e-6) * GRID, 3)
    add(cell, layer, start, y + width + space, start + run, y + width + space + neighbour)


def lines_case(name, layer, width, space, run, length=None, neighbour=0.3):
    CASES[name] = lambda cell: lines(cell, layer, 0, width, space, run, length, neighbour)


lines_case("wm_m2_pass", "Metal2", 0.4, 0.24, 5)
lines_case("wm_m2_space_0_23", "Metal2", 0.4, 0.23, 5)
lines_case("wm_m2_wide_0_39", "Metal2", 0.39, 0.22, 5)
lines_case("wm_m2_wide_0_40", "Metal2", 0.40, 0.22, 5)
lines_case("wm_m2_run_1_000", "Metal2", 0.4, 0.23, 1.0)
lines_case("wm_m2_run_1_005", "Metal2", 0.4, 0.23, 1.005)
lines_case("wm_m1_space_0_21", "Metal1", 0.31, 0.21, 5, neighbour=0.2)
lines_case("wm_m1_space_0_22", "Metal1", 0.31, 0.22, 5, neighbour=0.2)
lines_case("wm_m1_wide_0_30", "Metal1", 0.30, 0.21, 5, neighbour=0.2)
lines_case("wm_m1_f_0_59", "Metal1", 10.5, 0.59, 12, neighbour=0.2)
for number, layer in ((3, "Metal3"), (4, "Metal4"), (5, "Metal5")):
    lines_case("wm_m%d_space_0_23" % number, layer, 0.4, 0.23, 5)
lines_case("wm_m2_f_0_59", "Metal2", 10.5, 0.59, 12)
lines_case("wm_m2_f_0_60", "Metal2", 10.5, 0.60, 12)
lines_case("wm_m2_f_wide_10_0", "Metal2", 10.0, 0.59, 12)
lines_case("wm_m2_both_wide_0_23", "Metal2", 0.4, 0.23, 5, neighbour=0.4)
lines_case("wm_m2_both_wide_0_24", "Metal2", 0.4, 0.24, 5, neighbour=0.4)
lines_case("wm_m5_f_both_wide_0_59", "Metal5", 10.5, 0.59, 12, neighbour=10.5)
lines_case("wm_m5_f_both_wide_0_60", "Metal5", 10.5, 0.60, 12, neighbour=10.5)
lines_case("wm_m2_f_run_10_000", "Metal2", 10.5, 0.59, 10.0, length=12)
lines_case("wm_m2_f_run_10_005", "Metal2", 10.5, 0.59, 10.005, length=12)
lines_case("wm_tm2_4_9", "TopMetal2", 5.1, 4.9, 60, neighbour=2.0)
lines_case("wm_tm2_5_0", "TopMetal2", 5.1, 5.0, 60, neighbour=2.0)
lines_case("wm_tm2_wide_5_0", "TopMetal2", 5.0, 4.9, 60, neighbour=2.0)
lines_case("wm_tm2_run_50_000", "TopMetal2", 5.1, 4.9, 50.0, length=60, neighbour=2.0)
lines_case("wm_tm2_run_50_005", "TopMetal2", 5.1, 4.9, 50.005, length=60, neighbour=2.0)


@case
def wm_tm2_inductor(cell):
    lines(cell, "TopMetal2", 0, 5.1, 4.9, 60, neighbour=2.0)
    add(cell, "IND", -1, -1, 61, 6)


@case
def wm_notch(cell):
    add(cell, "Metal2", 0, 0, 5, 0.4)
    add(cell, "Metal2", 0, 0.4, 0.3, 0.93)
    add(cell, "Metal2", 0, 0.63, 5, 0.93)


@case
def wm_worst_first(cell):
    lines(cell, "Metal2", 0, 0.4, 0.22, 5)
    lines(cell, "Metal2", 10, 0.4, 0.23, 5)


@case
def wm_worst_last(cell):
    lines(cell, "Metal2", 0, 0.4, 0.23, 5)
    lines(cell, "Metal2", 10, 0.4, 0.22, 5)


@case
def wm_margin_first(cell):
    lines(cell, "Metal2", 0, 0.4, 0.26, 5)
    lines(cell, "Metal2", 10, 0.4, 0.30, 5)


@case
def wm_margin_last(cell):
    lines(cell, "Metal2", 0, 0.4, 0.30, 5)
    lines(cell, "Metal2", 10, 0.4, 0.26, 5)


@case
def wm_no_metal(cell):
    add(cell, "Activ", 0, 0, 5, 1)


# OUTPUT
def write(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        draw(cell)
        layout.write(os.path.join(folder, name + ".gds"))

    # UNREADABLE INPUTS
    with open(os.path.join(folder, "lu_pass.gds"), "rb") as handle:
        whole = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(whole[:len(whole) // 2])
    with open(os.path.join(folder, "text.gds"), "w") as handle:
        handle.write("this is not a GDS stream\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: draw_checks.py FOLDER")
    write(sys.argv[1])
