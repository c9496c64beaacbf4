#!/usr/bin/env python3
import json
import math
import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*rout_ohm\s*=\s*(\S+)", re.MULTILINE)


class PostError(Exception):
    pass


def measured(log_text):
    found = FIGURE.findall(log_text)
    if len(found) != 1:
        raise PostError(f"expected one 'rout_ohm = ...' line in the bench log, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise PostError(f"rout_ohm is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise PostError(f"rout_ohm must be positive and finite, not {value}")
    return value


def predicted(sizing_path, corner):
    try:
        report = json.loads(Path(sizing_path).read_text())
    except FileNotFoundError:
        raise PostError(f"prediction file {sizing_path} not found") from None
    except json.JSONDecodeError as error:
        raise PostError(f"prediction file {sizing_path} is not JSON: {error}") from None
    try:
        figures = report["predictions"][corner]
        values = [figures[name] for name in ("rout_eq_ohm", "rout_full_ohm")]
    except (KeyError, TypeError) as error:
        raise PostError(f"prediction file {sizing_path} has no usable prediction for corner {corner!r} ({error})") from None
    for name, value in zip(("rout_eq_ohm", "rout_full_ohm"), values):
        # bool is an int to Python, and 1e999 reads as inf
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise PostError(f"prediction file {sizing_path}: {name} at corner {corner!r} is not a number ({value!r})")
        if not (math.isfinite(value) and value > 0):
            raise PostError(f"prediction file {sizing_path}: {name} at corner {corner!r} must be positive "
                            f"and finite, not {value}")
    letter, full = values
    return float(letter), float(full)


def error_pct(prediction, measurement):
    return abs(prediction - measurement) / measurement * 100.0


def main(argv):
    if len(argv) != 2:
        raise PostError("usage: rout_err.py CELL (with SIGNOFF_CORNER and SIGNOFF_DIR set)")
    corner, folder = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_DIR")
    if not corner or not folder:
        raise PostError("SIGNOFF_CORNER and SIGNOFF_DIR must be set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise PostError(f"bench log {log} not found")
    value = measured(log.read_text(errors="replace"))
    letter, full = predicted(Path("sizing") / f"{argv[1]}.json", corner)
    print(f"rout_err_pct = {error_pct(letter, value):.3f}")
    print(f"rout_eq_ohm = {letter:.6g}")
    print(f"rout_full_ohm = {full:.6g}")
    print(f"rout_full_err_pct = {error_pct(full, value):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PostError as error:
        print(f"rout_err.py: {error}", file=sys.stderr)
        sys.exit(1)
