import argparse
import math

from gdsfile import ACTIV, CONT, NWELL, PSD, CheckError, Drawn, box, count, db, point, run

# The reach is the Minkowski sum of the ties with a 512-gon drawn one database unit outside a
# circle, so that rounding its corners to the grid never cuts into the circle. It overshoots by
# at most 2 nm at 20 um, which lets a point up to 2 nm past the reach pass.
DISK_CORNERS = 512


def disk(radius):
    outer = radius / math.cos(math.pi / DISK_CORNERS) + 1
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / DISK_CORNERS)),
                                round(outer * math.sin(2 * math.pi * k / DISK_CORNERS)))
                       for k in range(DISK_CORNERS)])


def beyond(part, ties, radius):
    if radius <= 0:
        return part - ties
    return part - ties.minkowski_sum(disk(radius))


def segment_distance(x, y, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    t = max(0.0, min(1.0, ((x - ax) * dx + (y - ay) * dy) / float(dx * dx + dy * dy)))
    return math.hypot(x - ax - t * dx, y - ay - t * dy)


def tie_distance(spot, tie):
    if tie.inside(spot):
        return 0.0
    return min(segment_distance(spot.x, spot.y, edge) for edge in tie.each_edge())


def farthest(part, ties):
    """The farthest point of a region from the ties, its distance in database units and its nearest tie.

    Bisection on the reach leaves a sliver next to the farthest point, and the corners of the sliver
    are measured exactly."""
    extent = part.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(extent.width(), extent.height()))) + 1
    rest = beyond(part, ties, low)
    if rest.is_empty():
        spot = part.bbox().center()
        return 0.0, spot, min(ties.each(), key=lambda tie: tie_distance(spot, tie))
    while high - low > 1:
        middle = (low + high) // 2
        trial = beyond(part, ties, middle)
        if trial.is_empty():
            high = middle
        else:
            low, rest = middle, trial
    best = None
    for polygon in rest.each():
        for spot in polygon.each_point_hull():
            tie = min(ties.each(), key=lambda candidate: tie_distance(spot, candidate))
            distance = tie_distance(spot, tie)
            if best is None or distance > best[0]:
                best = (distance, spot, tie)
    return best


def check():
    parser = argparse.ArgumentParser(description="LU.b: every part of N+ Activ outside NWell within reach of a "
                                                 "contacted P+ substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--reach", type=float, default=20.0, help="um (default 20)")
    args = parser.parse_args()
    if not args.reach > 0:
        raise CheckError("reach must be positive, not %g" % args.reach)

    drawn = Drawn(args.gds, args.cell)
    name = "latchup %s" % args.cell
    activ = drawn.region(ACTIV)
    if activ.is_empty():
        others = drawn.front_end_drawn()
        if others:
            raise CheckError("cell %s has nothing on Activ (1/0), though it draws %s" % (args.cell, ", ".join(others)))
        if drawn.cell.bbox().empty():
            raise CheckError("cell %s is empty" % args.cell)
        print("PASS %s: no Activ, NWell, pSD, GatPoly or Cont drawn, so no N+ Activ to judge" % name)
        return True

    # DERIVED LAYERS
    psd = drawn.region(PSD)
    nwell = drawn.region(NWELL)
    cont = drawn.region(CONT)
    nplus = activ - psd - nwell
    pplus = (activ & psd) - nwell

    # A tie counts only with a contact, which the kit's deck does not ask for. The deck also passes
    # an N+ region that merely touches the reach, where this check wants every part of it inside.
    ties = pplus.overlapping(cont)
    for loose in (pplus - ties).each():
        print("note: P+ Activ at %s has no contact and is not a tie" % box(drawn, loose.bbox()))
    if nplus.is_empty():
        print("PASS %s: no N+ Activ outside NWell, %s" % (name, count(ties.count(), "substrate tie")))
        return True

    reach = drawn.to_dbu(args.reach)
    if ties.is_empty():
        for polygon in nplus.each():
            print("LU.b: N+ Activ at %s has no substrate tie in the cell" % box(drawn, polygon.bbox()))
        print("FAIL %s: %s and no contacted P+ substrate tie" % (name, count(nplus.count(), "N+ Activ region")))
        return False

    # FINDINGS
    far = beyond(nplus, ties, reach)
    failing = nplus.interacting(far)
    for polygon in failing.each():
        distance, spot, tie = farthest(db.Region(polygon), ties)
        print("LU.b: the N+ Activ at %s has its point %s %.3f um from the nearest tie, which is at %s"
              % (box(drawn, polygon.bbox()), point(drawn, spot), drawn.um(distance), box(drawn, tie.bbox())))

    # WORST POINT
    distance, spot, tie = farthest(nplus, ties)
    passed = failing.is_empty()
    regions = count(nplus.count(), "N+ Activ region")
    if not passed:
        regions = "%d of %s beyond reach" % (failing.count(), regions)
    print("%s %s: %s, %s, worst %.3f um at %s from the tie at %s, reach %g um"
          % ("PASS" if passed else "FAIL", name, regions, count(ties.count(), "substrate tie"), drawn.um(distance),
             point(drawn, spot), box(drawn, tie.bbox()), args.reach))
    return passed


if __name__ == "__main__":
    run("latchup", check)
