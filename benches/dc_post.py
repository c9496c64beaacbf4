#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

RAW = "dc_full_load.raw"
NETLIST = "cells.spice"
TOP = "ldo"
INSTANCE = "xdut"
PASS_MODEL = "sg13_hv_pmos"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PostError(Exception):
    pass


def base(node):
    """The net of a piece that resistance extraction split off, NET__SUFFIX, or the node itself."""
    return node.split("__", 1)[0].lower()


# NETLIST
def subcircuits(text):
    """{name: (ports, [(line number, words)])} of every subcircuit of a netlist, names in lower case."""
    cells, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1].lower()
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
            continue
        if words[0].lower() == ".ends":
            current = None
            continue
        if current is not None:
            cells[current][1].append((number, words))
    return cells


def _fingers(number, words):
    fingers = 1
    for word in words[6:]:
        key, _, value = word.partition("=")
        if key.lower() in ("ng", "m", "nf"):
            if not value.isdigit() or int(value) < 1:
                raise PostError(f"{NETLIST}:{number}: {word} is not a finger count")
            fingers *= int(value)
    return fingers


def _pass_devices(lines, net):
    """(drain node, fingers) of the devices of MP among a subcircuit's lines, with net() naming the nodes."""
    found = []
    for number, words in lines:
        if words[0][0] not in "Xx" or len(words) < 6 or words[5] != PASS_MODEL:
            continue
        drain, gate, source, bulk = (net(word) for word in words[1:5])
        if base(gate) != "vg" or base(bulk) != "vin" or sorted((base(drain), base(source))) != ["vin", "vout"]:
            continue
        found.append((drain if base(drain) == "vout" else source, _fingers(number, words)))
    return found


def pass_drains(text):
    """(drain node, fingers) of every device of MP in the regulator's subcircuit.

    MP is the PMOS with its gate on VG, its bulk on VIN and its channel from VIN to VOUT. In an
    R/C extraction it sits in the regulator itself and its drain is a piece VOUT__* of the output
    net. In the schematic it sits one level down, in a subcircuit that the regulator instantiates
    (ldo_pass), and its drain is VOUT itself."""
    cells = subcircuits(text)
    if TOP not in cells:
        raise PostError(f"{NETLIST}: no subcircuit {TOP}")
    lines = cells[TOP][1]
    found = _pass_devices(lines, lambda word: word)
    for number, words in lines:
        if found:
            break
        if words[0][0] not in "Xx":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        child = nets[-1].lower() if nets else ""
        if child not in cells or child == TOP:
            continue
        ports = cells[child][0]
        if len(ports) != len(nets) - 1:
            raise PostError(f"{NETLIST}:{number}: {len(nets) - 1} nets for the {len(ports)} ports of {child}")
        mapping = {port.lower(): outer for port, outer in zip(ports, nets)}
        found = _pass_devices(cells[child][1], lambda word: mapping.get(word.lower(), f"{words[0]}.{word}"))
    if not found:
        raise PostError(f"{NETLIST}: no device of MP (gate VG, bulk VIN, channel VIN to VOUT) in {TOP}")
    return found


# RAW FILE
def read_raw(text):
    """Node voltages of an ASCII raw file of one operating point, by lower-case vector name."""
    lines = text.splitlines()
    try:
        variables = lines.index("Variables:")
        values = lines.index("Values:")
    except ValueError:
        raise PostError(f"{RAW}: no Variables or Values section") from None
    header = {}
    for line in lines[:variables]:
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if header.get("Flags") != "real" or header.get("No. Points") != "1":
        raise PostError(f"{RAW}: not a real operating point of one point")
    names = []
    for line in lines[variables + 1:values]:
        fields = line.split()
        if len(fields) != 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise PostError(f"{RAW}: cannot parse variable line '{line.strip()}'")
        names.append(fields[1].lower())
    numbers = " ".join(lines[values + 1:]).split()
    if not numbers or numbers[0] != "0":
        raise PostError(f"{RAW}: values must start at point 0")
    numbers = numbers[1:]
    if len(numbers) != len(names) or not all(NUMBER.fullmatch(number) for number in numbers):
        raise PostError(f"{RAW}: {len(numbers)} values for {len(names)} variables, or one is not a number")
    result = {name: float(number) for name, number in zip(names, numbers)}
    if not all(math.isfinite(value) for value in result.values()):
        raise PostError(f"{RAW}: a value is not finite")
    return result


def voltage(values, node):
    name = f"v({node.lower()})"
    if name not in values:
        raise PostError(f"{RAW}: no voltage {name}")
    return values[name]


def drain_drop_mv(drains, values):
    """Finger-weighted mean of MP's drain voltage above the VOUT pin, in mV."""
    pin = voltage(values, "vout")
    total = sum(fingers for _, fingers in drains)
    weighted = sum(fingers * voltage(values, f"{INSTANCE}.{node}") if base(node) != node.lower()
                   else fingers * pin for node, fingers in drains)
    return (weighted / total - pin) * 1e3


def main(argv):
    if len(argv) != 1:
        raise PostError("usage: dc_post.py (with SIGNOFF_DIR set)")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR must be set")
    paths = {name: Path(folder) / name for name in (NETLIST, RAW)}
    for path in paths.values():
        if not path.is_file():
            raise PostError(f"{path} not found")
    drains = pass_drains(paths[NETLIST].read_text(errors="replace"))
    values = read_raw(paths[RAW].read_text(errors="replace"))
    print(f"mp_drain_drop_mv = {drain_drop_mv(drains, values):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PostError as error:
        print(f"dc_post.py: {error}", file=sys.stderr)
        sys.exit(1)
