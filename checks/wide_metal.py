import argparse

from gdsfile import IND, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2, CheckError, Drawn, count, db, point, run

# RULES (um): name, wider than, parallel run above, space
METAL1_RULES = [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)]


def metal_rules(n):
    return [("M%d.e" % n, 0.39, 1.0, 0.24), ("M%d.f" % n, 10.0, 10.0, 0.60)]


LAYERS = [
    ("Metal1", METAL1, METAL1_RULES),
    ("Metal2", METAL2, metal_rules(2)),
    ("Metal3", METAL3, metal_rules(3)),
    ("Metal4", METAL4, metal_rules(4)),
    ("Metal5", METAL5, metal_rules(5)),
    ("TopMetal2", TOPMETAL2, [("TM2.bR", 5.0, 50.0, 5.00)]),
]
WINDOW = 1.0   # how far past the limit a space still counts for the worst margin


def spaces(drawn, metal, wide, distance, run_length):
    """Edge pairs closer than the distance between any metal and a wide line, one per place."""
    limit, projection = drawn.to_dbu(distance), drawn.to_dbu(run_length) + 1

    # The separation of metal against its own wide part skips a pair of lines that are both wide,
    # so the space between wide lines is checked apart.
    pairs = list(metal.separation_check(wide, limit, False, db.Metrics.Euclidian, None, projection, None).each())
    pairs += list(wide.space_check(limit, False, db.Metrics.Euclidian, None, projection, None).each())
    seen = {}
    for pair in pairs:
        key = frozenset(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
                        for edge in (pair.first, pair.second))
        seen.setdefault(key, pair)
    return list(seen.values())


def check():
    parser = argparse.ArgumentParser(description="Space beside wide metal lines: M1.e, M1.f, Mn.e, Mn.f, TM2.bR")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args()

    drawn = Drawn(args.gds, args.cell)
    name = "wide_metal %s" % args.cell
    violations = {}
    worst = None               # (margin, rule, layer)
    judged = 0

    for layer_name, layer, rules in LAYERS:
        metal = drawn.region(layer)
        if metal.is_empty():
            print("%s: not drawn" % layer_name)
            continue
        judged += 1
        notes = []
        for rule, wider, run_length, space in rules:
            base = metal - drawn.region(IND) if rule == "TM2.bR" else metal
            half = drawn.to_dbu(wider / 2)
            wide = base.sized(-half).sized(half)
            if wide.is_empty():
                notes.append("%s no line wider than %g um" % (rule, wider))
                continue

            # VIOLATIONS
            for pair in spaces(drawn, metal, wide, space, run_length):
                found = drawn.um(pair.distance())
                print("%s: space %.3f um beside a %s line wider than %g um at %s, needs %.2f um, margin %+.3f um"
                      % (rule, found, layer_name, wider, point(drawn, pair.bbox().center()), space, found - space))
                violations[rule] = violations.get(rule, 0) + 1

            # WORST MARGIN
            near = spaces(drawn, metal, wide, space + WINDOW, run_length)
            if not near:
                notes.append("%s no space under %.2f um beside a wide line" % (rule, space + WINDOW))
                continue
            pair = min(near, key=lambda item: item.distance())
            margin = drawn.um(pair.distance()) - space
            notes.append("%s worst margin %+.3f um at %s" % (rule, margin, point(drawn, pair.bbox().center())))
            if worst is None or margin < worst[0]:
                worst = (margin, rule, layer_name)
        print("%s: %s" % (layer_name, ", ".join(notes)))

    if not judged:
        raise CheckError("cell %s has no Metal1 to Metal5 or TopMetal2" % args.cell)
    total = sum(violations.values())
    figures = count(total, "violation")
    if violations:
        figures += " (%s)" % ", ".join("%s %d" % (rule, violations[rule]) for rule in sorted(violations))
    if worst is None:
        figures += ", no wide line with a neighbour within %.1f um of its limit" % WINDOW
    else:
        figures += ", worst margin %+.3f um (%s on %s)" % worst
    print("%s %s: %s" % ("FAIL" if total else "PASS", name, figures))
    return total == 0


if __name__ == "__main__":
    run("wide_metal", check)
