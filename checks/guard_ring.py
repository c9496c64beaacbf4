import argparse

from gdsfile import ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD, CheckError, Drawn, box, count, db, run

SIDES = ("bottom", "right", "top", "left")


def hole_regions(polygon):
    for index in range(polygon.holes()):
        yield db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def loops_around(region, target):
    """(polygon, hole) for each polygon of the region with a hole that holds the whole target, innermost first."""
    found = []
    for polygon in region.each():
        for hole in hole_regions(polygon):
            if (target - hole).is_empty():
                found.append((hole.area(), polygon, hole))
    return [(polygon, hole) for _, polygon, hole in sorted(found, key=lambda item: item[0])]


def pass_device(activ, psd, nwell, poly):
    """The NWell whose PMOS Activ hold the most gate fingers in total, ties broken by their area.

    Returns the finger count and every PMOS Activ in that NWell, which the ring must hold together.
    """
    pactive = activ & psd & nwell
    gates = pactive & poly
    transistors = pactive.interacting(gates)
    if transistors.is_empty():
        raise CheckError("no PMOS (P+ Activ in NWell under GatPoly) in the cell")
    wells = []
    for well in nwell.each():
        held = transistors.interacting(db.Region(well))
        if not held.is_empty():
            wells.append((gates.interacting(held).count(), held.area(), held))
    fingers, _, target = max(wells, key=lambda item: item[:2])
    return fingers, target


def smallest(pairs):
    return min((pair.distance() for pair in pairs.each()), default=None)


def side_counts(contacts, inner):
    counts = dict.fromkeys(SIDES, 0)
    for contact in contacts.each():
        centre = contact.bbox().center()
        counts["bottom"] += centre.y < inner.bottom
        counts["right"] += centre.x > inner.right
        counts["top"] += centre.y > inner.top
        counts["left"] += centre.x < inner.left
    return counts


def check():
    parser = argparse.ArgumentParser(description="A closed, contacted n-well tie ring around the pass device")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args()

    drawn = Drawn(args.gds, args.cell)
    name = "guard_ring %s" % args.cell
    activ = drawn.needed("Activ", ACTIV)
    psd = drawn.needed("pSD", PSD)
    nwell = drawn.needed("NWell", NWELL)
    poly = drawn.needed("GatPoly", GATPOLY)
    cont = drawn.needed("Cont", CONT)
    metal1 = drawn.needed("Metal1", METAL1)

    fingers, target = pass_device(activ, psd, nwell, poly)
    where = "pass device with %d fingers in %s at %s" % (
        fingers, count(target.count(), "PMOS Activ polygon"), box(drawn, target.bbox()))

    # NTAP LOOP
    ntap = (activ & nwell) - psd
    loops = loops_around(ntap, target)
    if not loops:
        near = ntap.interacting(target.sized(drawn.to_dbu(10.0))).count()
        print("ring: no closed ntap loop around the %s (%d ntap pieces within 10 um of it)" % (where, near))
        print("FAIL %s: no guard ring" % name)
        return False
    ring_polygon, hole = loops[0]
    ring = db.Region(ring_polygon)
    inner = hole.bbox()

    # FIGURES
    extent = ring.bbox()
    width = smallest(ring.width_check(max(extent.width(), extent.height())))
    if width is None:
        raise CheckError("the width of the ring at %s could not be measured" % box(drawn, extent))
    gap = smallest(target.separation_check(ring, max(extent.width(), extent.height())))
    if gap is None:
        raise CheckError("the gap from the PMOS Activ to the ring at %s could not be measured" % box(drawn, extent))
    figures = "inner box %s, minimum width %.3f um, gap %.3f um to the PMOS Activ" % (
        box(drawn, inner), drawn.um(width), drawn.um(gap))

    # METAL1 AND CONTACTS
    covered = ring & metal1
    passed = True
    if not loops_around(covered, target):
        print("ring: the Metal1 on the ntap ring is not a closed loop, it lies in %d pieces" % covered.count())
        passed = False
    contacts = cont.inside(covered)
    counts = side_counts(contacts, inner)
    for side in SIDES:
        if not counts[side]:
            print("ring: no contact on the %s side of the ring" % side)
            passed = False
    figures += ", %d contacts (%s), around the %s" % (
        contacts.count(), ", ".join("%s %d" % (side, counts[side]) for side in SIDES), where)

    print("%s %s: %s" % ("PASS" if passed else "FAIL", name, figures))
    return passed


if __name__ == "__main__":
    run("guard_ring", check)
