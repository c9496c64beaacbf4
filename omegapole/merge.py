"""Parallel fingers of an extracted netlist merged back into multi-finger devices.

Magic extracts every gate finger as its own transistor, which makes a transient of the regulator
run about ten times slower than the schematic. Fingers of one model on the same gate, bulk and
pair of source/drain nets, with equal width and length, are written as one device with ng set to
their count and the sums of their widths, areas and perimeters, as netgen merges them for LVS.
Every other line, the wiring capacitors among them, passes through unchanged."""

import argparse
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)F?$")


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter (f to m) and unit F, or None."""
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2)]


def value(text, where):
    found = number(text)
    if found is None:
        raise MergeError("%s: cannot read the number %r" % (where, text))
    return found


def parse_mos(line, number):
    """(name, nets, model, params) of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or words[5] not in MOS_MODELS:
        return None
    where = "line %d" % number
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError("%s: %r is not a parameter" % (where, word))
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError("%s: transistor %s has no %s" % (where, words[0], key))
    if "ng" in params or "m" in params or "nf" in params:
        raise MergeError("%s: transistor %s already has ng, nf or m" % (where, words[0]))
    return words[0], words[1:5], words[5], params


def merge(text):
    """The netlist with parallel fingers merged, and the counts before and after."""
    lines = text.splitlines()
    groups = {}
    order = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise MergeError("line %d: continuation lines are not read" % number)
        found = parse_mos(line, number)
        if found is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = found
        where = "line %d" % number
        key = (model, gate, bulk, tuple(sorted((drain, source))),
               round(value(params["l"], where), 12), round(value(params["w"], where), 12),
               tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED and k != "l")))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "params": params, "count": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for field in SUMMED:
            if field in params:
                group["sums"][field] += value(params[field], where)
    written = []
    for entry in order:
        if isinstance(entry, str):
            written.append(entry)
            continue
        group = groups[entry]
        params = dict(group["params"])
        for field in SUMMED:
            if field in params:
                params[field] = "%.6g" % group["sums"][field]
        params["ng"] = str(group["count"])
        fields = " ".join("%s=%s" % (key, params[key]) for key in params)
        written.append("%s %s %s %s" % (group["name"], " ".join(group["nets"]), group["model"], fields))
    before = sum(group["count"] for group in groups.values())
    return "\n".join(written) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, before, after = merge(text)
    except (OSError, MergeError) as error:
        print("merge: %s" % error, file=sys.stderr)
        return 1
    if not before:
        print("merge: %s holds no transistor" % args.netlist, file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(merged)
    print("merge: %d transistors into %d devices, written to %s" % (before, after, args.output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
