#!/usr/bin/env python3
import json
import math
import os
import re
import sys
from pathlib import Path

# figures of the bench log and of the sizing report
MEASURED = ("rout_ohm", "rout_heavy_ohm", "zout_fc_light_ohm", "zout_fc_heavy_ohm")
PREDICTED = ("rout_eq_ohm", "rout_full_ohm", "rout_eq_heavy_ohm", "rout_full_heavy_ohm",
             "zout_fc_light_ohm", "zout_fc_heavy_ohm")


class PostError(Exception):
    pass


def measured(log_text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log_text, re.MULTILINE)
    if len(found) != 1:
        raise PostError(f"expected one '{name} = ...' line in the bench log, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise PostError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise PostError(f"{name} must be positive and finite, not {value}")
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
        values = {name: figures[name] for name in PREDICTED}
    except (KeyError, TypeError) as error:
        raise PostError(f"prediction file {sizing_path} has no usable prediction for corner {corner!r} ({error})") from None
    for name, value in values.items():
        # bool is an int to Python, and 1e999 reads as inf
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise PostError(f"prediction file {sizing_path}: {name} at corner {corner!r} is not a number ({value!r})")
        if not (math.isfinite(value) and value > 0):
            raise PostError(f"prediction file {sizing_path}: {name} at corner {corner!r} must be positive "
                            f"and finite, not {value}")
    return {name: float(value) for name, value in values.items()}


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
    text = log.read_text(errors="replace")
    bench = {name: measured(text, name) for name in MEASURED}
    model = predicted(Path("sizing") / f"{argv[1]}.json", corner)

    # light-load bias
    print(f"rout_err_pct = {error_pct(model['rout_eq_ohm'], bench['rout_ohm']):.3f}")
    print(f"rout_eq_ohm = {model['rout_eq_ohm']:.6g}")
    print(f"rout_full_ohm = {model['rout_full_ohm']:.6g}")
    print(f"rout_full_err_pct = {error_pct(model['rout_full_ohm'], bench['rout_ohm']):.3f}")

    # full-load bias
    print(f"rout_heavy_err_pct = {error_pct(model['rout_eq_heavy_ohm'], bench['rout_heavy_ohm']):.3f}")
    print(f"rout_eq_heavy_ohm = {model['rout_eq_heavy_ohm']:.6g}")
    print(f"rout_full_heavy_ohm = {model['rout_full_heavy_ohm']:.6g}")
    print(f"rout_full_heavy_err_pct = {error_pct(model['rout_full_heavy_ohm'], bench['rout_heavy_ohm']):.3f}")

    # main loop's crossover, named apart from the bench's own figures
    for end in ("light", "heavy"):
        name = f"zout_fc_{end}_ohm"
        print(f"zout_fc_{end}_model_ohm = {model[name]:.6g}")
        print(f"zout_fc_{end}_err_pct = {error_pct(model[name], bench[name]):.3f}")

if __name__ == "__main__":
    try:
        main(sys.argv)
    except PostError as error:
        print(f"rout_err.py: {error}", file=sys.stderr)
        sys.exit(1)
