import math
import re
from pathlib import Path

from omegapole import spice
from omegapole.emit.spice import device_line
from omegapole.kit import Kit
from omegapole.ldo.model import flatten

PROBE_HZ = 1e6
KINDS = {"rppd": "ohm", "cap_cmim": "pf"}
_VALUE = re.compile(r"^\s*(p\d+)\s*=\s*(\S+)\s*$")


class PassiveError(Exception):
    pass


def leaves(report):
    """Every rppd and cap_cmim of the block under its flat name (XCAP.CL0)."""
    return [device for device in flatten(report) if device.get("model") in KINDS]


def deck(devices, kit, corner):
    """Each passive alone on a 1 V AC source at the corner's res and cap sections and temperature.

    An rppd's far end and substrate terminal are grounded, so the real part of its current gives
    its resistance. A cap_cmim's current gives its capacitance from the imaginary part.
    """
    lines = [f"* ldo passives at {corner.name}", kit.res.line(corner.res), kit.cap.line(corner.cap)]
    values = []
    for index, device in enumerate(devices):
        node = f"p{index}"
        if device["model"] == "rppd":
            pins = {"a": node, "b": "0", "bn": "0"}
            values.append(f"let {node} = 1 / real(-i(v{node}))")
        else:
            pins = {"plus": node, "minus": "0"}
            values.append(f"let {node} = imag(-i(v{node})) / (2 * pi * {PROBE_HZ:g}) * 1e12")
        lines += [f"V{node} {node} 0 dc 0 ac 1", device_line({**device, "name": f"D{index}", "pins": pins})]
    return "\n".join([
        *lines,
        f".temp {corner.temp:g}",
        ".control",
        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        *values,
        *(f"print p{index}" for index in range(len(devices))),
        ".endc",
        ".end",
    ])


def read_values(log, count, where=""):
    found = {}
    for line in log.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PassiveError(f"{where}: cannot read '{line.strip()}'") from None
        if name in found:
            raise PassiveError(f"{where}: {name} printed twice")
        if not (math.isfinite(value) and value > 0):
            raise PassiveError(f"{where}: {name} = {text} is not a positive value")
        found[name] = value
    missing = [f"p{index}" for index in range(count) if f"p{index}" not in found]
    if missing or len(found) != count:
        raise PassiveError(f"{where}: {len(found)} values for {count} passives (missing {', '.join(missing)})")
    return [found[f"p{index}"] for index in range(count)]


def corner_values(report, chip, folder, jobs=None):
    """The kit's value of every passive of the block at each corner: ohm for rppd, pF for cap_cmim."""
    devices = leaves(report)
    if not devices:
        raise PassiveError("the block has no rppd or cap_cmim")
    kit = Kit(chip.kit)
    jobs_list = [spice.Job(deck(devices, kit, corner), Path(folder) / corner.name, kit) for corner in chip.corners]
    logs = [result.log for result in spice.run_many(jobs_list, workers=jobs)]
    table = {}
    for corner, log in zip(chip.corners, logs):
        values = read_values(log, len(devices), f"passives at {corner.name}")
        table[corner.name] = {device["name"]: value for device, value in zip(devices, values)}
    return table
