import argparse
import sys
from collections import defaultdict

from omegapole.merge import base, number

SHOWN = 3


class NetcapError(Exception):
    pass


def farads(text, where):
    found = number(text)
    if found is None or text.startswith(("-", "+")):
        raise NetcapError("%s: %r is not a capacitance" % (where, text))
    return found


def read_capacitors(text):
    """(net, net, farads) of every Cw line, and every word seen in the netlist."""
    capacitors, words = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        where = "line %d" % number
        if fields[0].startswith("+"):
            raise NetcapError("%s: continuation lines are not read" % where)
        words.update(fields)
        if fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise NetcapError("%s: capacitor %s has %d fields, not 4" % (where, fields[0], len(fields)))
        name, first, second, value = fields
        value = farads(value, where)

        # Refuse a capacitor on a single net. It holds no charge, and the signoff writer drops
        # every one, so a line like that means the netlist came from somewhere else.
        if first == second:
            raise NetcapError("%s: capacitor %s has %s on both sides" % (where, name, first))
        if name[:2].lower() == "cw":
            capacitors.append((first, second, value))
    if not capacitors:
        raise NetcapError("no wiring capacitor (Cw line)")
    return capacitors, words


def matching(net, words, ignore_case, pieces=False):
    name = base if pieces else (lambda word: word)
    if not ignore_case:
        return {word for word in words if name(word) == net}
    return {word for word in words if name(word).lower() == net.lower()}


def net_load(capacitors, words, net, ignore_case=False, pieces=False):
    """Total wiring capacitance of one net in farads, and its contributors, largest first.

    With pieces, the net's parts NET__* of a resistance extraction count as the net, and a
    capacitor between two of them adds nothing."""
    names = matching(net, words, ignore_case, pieces)
    if not names:
        raise NetcapError("net %s does not appear in the netlist" % net)
    spellings = set(base(name) for name in names) if pieces else set(names)
    if len(spellings) > 1:
        raise NetcapError("net %s matches %s when case is ignored" % (net, " and ".join(sorted(spellings))))
    name = spellings.pop()

    others = defaultdict(float)
    for first, second, value in capacitors:
        if first in names and second not in names:
            others[base(second) if pieces else second] += value
        elif second in names and first not in names:
            others[base(first) if pieces else first] += value
    if not others:
        raise NetcapError("net %s has no wiring capacitor" % name)
    ranked = sorted(others.items(), key=lambda pair: (-pair[1], pair[0]))
    return name, sum(others.values()), ranked


def table(rows):
    header = ["net", "total fF"] + ["contributor %d (fF)" % n for n in range(1, SHOWN + 1)]
    lines = [header]
    for name, total, ranked in rows:
        shown = ["%s %.2f" % (other, value * 1e15) for other, value in ranked[:SHOWN]]
        lines.append([name, "%.2f" % (total * 1e15)] + shown + [""] * (SHOWN - len(shown)))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    text = []
    for line in lines:
        cells = [line[0].ljust(widths[0]), line[1].rjust(widths[1])]
        cells += [cell.ljust(width) for cell, width in zip(line[2:], widths[2:])]
        text.append("  ".join(cells).rstrip())
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="total wiring capacitance of nets in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+", metavar="net")
    parser.add_argument("--ignore-case", action="store_true", help="match net names in any case")
    parser.add_argument("--pieces", action="store_true", help="count the pieces NET__* of an R/C extraction")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        capacitors, words = read_capacitors(text)
        rows = [net_load(capacitors, words, net, args.ignore_case, args.pieces) for net in args.nets]
    except (OSError, UnicodeDecodeError, NetcapError) as error:
        print("netcap: %s: %s" % (args.netlist, error), file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
