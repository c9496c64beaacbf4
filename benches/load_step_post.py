#!/usr/bin/env python3
import json
import math
import os
import re
import sys
from pathlib import Path

# omegapole.figures is plain Python, so the system python3 that signoff calls can import it from the project
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from omegapole import figures

MEASURED = ("undershoot_mv", "iq_ua")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PostError(Exception):
    pass


# BENCH LOG
def measured(log_text, name, corner):
    found = re.findall(rf"^\s*{name}\s*=(.*)$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise PostError(f"expected one '{name} = ...' line in the bench log at {corner}, found {len(found)}")
    text = found[0].strip()
    if not NUMBER.fullmatch(text):
        raise PostError(f"{name} at {corner} is not a number: {text!r}")
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise PostError(f"{name} at {corner} must be positive and finite, not {text}")
    return value


# SIZING FILE
def sizing(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PostError(f"sizing file {path} not found") from None
    except json.JSONDecodeError as error:
        raise PostError(f"sizing file {path} is not JSON: {error}") from None
    try:
        loads = report["bench"]["loads_a"]
    except (KeyError, TypeError) as error:
        raise PostError(f"sizing file {path} has no bench.loads_a ({error!r})") from None
    if not isinstance(loads, list) or not loads:
        raise PostError(f"sizing file {path}: bench.loads_a must be a list of currents")
    for load in loads:
        if isinstance(load, bool) or not isinstance(load, (int, float)) or not (math.isfinite(load) and load > 0):
            raise PostError(f"sizing file {path}: bench.loads_a holds {load!r}, not a positive current")
    if loads[-1] != max(loads):
        raise PostError(f"sizing file {path}: the last of bench.loads_a must be the heavy load")
    try:
        capacitance = figures.block_capacitance(report)
    except figures.FigureError as error:
        raise PostError(f"sizing file {path}: {error}") from None
    return float(loads[-1]), capacitance


def main(argv):
    if len(argv) != 1:
        raise PostError("usage: load_step_post.py (with SIGNOFF_CORNER and SIGNOFF_DIR set)")
    corner, folder = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_DIR")
    if not corner or not folder:
        raise PostError("SIGNOFF_CORNER and SIGNOFF_DIR must be set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise PostError(f"bench log {log} not found")
    text = log.read_text(errors="replace")
    bench = {name: measured(text, name, corner) for name in MEASURED}
    max_load, capacitance = sizing(Path("sizing") / "ldo.json")

    droop = bench["undershoot_mv"] * 1e-3
    quiescent = bench["iq_ua"] * 1e-6
    print(f"t_r_ps = {figures.response_time(capacitance, droop, max_load) * 1e12:.6g}")
    print(f"fom_ps = {figures.figure_of_merit(capacitance, droop, max_load, quiescent) * 1e12:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PostError as error:
        print(f"load_step_post.py: {error}", file=sys.stderr)
        sys.exit(1)
