#!/usr/bin/env python3
import cmath
import json
import math
import os
import re
import sys
from pathlib import Path

LOOPS = ("main", "ea", "essf")
COLUMNS = ("frequency", "vload_re", "vload_im", "iload_re", "iload_im")
LIGHT_A, HEAVY_A = 1e-4, 5e-3
MIDDLE_A = math.sqrt(LIGHT_A * HEAVY_A)
RELATIVE = 1e-6
PHASE_START_DEG = 60.0
FILE_NAME = re.compile(r"^loop_(\w+?)_(\d+)\.txt$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)


class PostError(Exception):
    pass


# LOOP FILES
def read_loop(path):
    """Frequencies and return ratios T of one loop_{name}_{k}.txt."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: loop file missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise PostError(f"{path}: empty")
    header = lines[0].split()
    if not header or header[0] != COLUMNS[0]:
        raise PostError(f"{path}: the first column must be {COLUMNS[0]}")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise PostError(f"{path}: columns missing: {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise PostError(f"{path}: repeated column names")
    where = {name: header.index(name) for name in COLUMNS}

    frequencies, ratios = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if any(NOT_FINITE.fullmatch(field) for field in fields):
            raise PostError(f"{path}:{number}: not a finite number in '{line.strip()}'")
        if len(fields) != len(header) or not all(NUMBER.fullmatch(field) for field in fields):
            raise PostError(f"{path}:{number}: cannot parse '{line.strip()}'")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"{path}:{number}: not a finite number in '{line.strip()}'")
        frequency = values[where["frequency"]]
        if frequency <= 0 or (frequencies and frequency <= frequencies[-1]):
            raise PostError(f"{path}:{number}: frequencies must be positive and rising")
        voltage = complex(values[where["vload_re"]], values[where["vload_im"]])
        current = complex(values[where["iload_re"]], values[where["iload_im"]])
        frequencies.append(frequency)
        ratios.append(return_ratio(voltage, current, f"{path}:{number}"))
    if len(frequencies) < 2:
        raise PostError(f"{path}: fewer than two frequencies")
    return frequencies, ratios


def return_ratio(voltage, current, where=""):
    # M. Tian et al., "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001
    # 1 / (1 + T) = i_load (IPRB run) - v_load (VPRB run)
    # VPRB sets v(drive) - v(load) = 1 V and IPRB drives 1 A into the load side. Putting
    # Tv = -v(drive) / v(load) and Ti = -i(VPRB) / i_load of the two runs into Middlebrook's
    # double-injection sum T = (Tv Ti - 1) / (Tv + Ti + 2) leaves the line above.
    closed = current - voltage
    if closed == 0:
        raise PostError(f"{where}: infinite return ratio")
    return 1 / closed - 1


def unwrap_deg(ratios):
    phases = [math.degrees(cmath.phase(ratios[0]))]
    for ratio in ratios[1:]:
        step = math.degrees(cmath.phase(ratio)) - phases[-1]
        phases.append(phases[-1] + step - 360.0 * round(step / 360.0))
    return phases


def margin(frequencies, ratios, label=""):
    """Phase margin (deg) and unity-gain frequency (Hz) of the worst falling crossing of |T| = 1."""
    phases = unwrap_deg(ratios)
    if abs(phases[0]) > PHASE_START_DEG:
        raise PostError(f"{label}: phase {phases[0]:.1f} deg at {frequencies[0]:g} Hz, "
                        "not a negative-feedback loop (probe sign or placement)")
    magnitudes = [abs(ratio) for ratio in ratios]
    if magnitudes[-1] >= 1:
        raise PostError(f"{label}: |T| = {magnitudes[-1]:.3g} still at or above 1 at {frequencies[-1]:g} Hz")

    crossings = []
    for index in range(len(ratios) - 1):
        upper, lower = magnitudes[index], magnitudes[index + 1]
        if not (upper >= 1 > lower):
            continue
        if lower == 0:
            raise PostError(f"{label}: zero |T| next to a crossing")
        # log-log interpolation, phase linear in log frequency
        share = math.log(upper) / (math.log(upper) - math.log(lower))
        low, high = math.log(frequencies[index]), math.log(frequencies[index + 1])
        frequency = math.exp(low + share * (high - low))
        phase = phases[index] + share * (phases[index + 1] - phases[index])
        crossings.append((180.0 + phase, frequency))
    if not crossings:
        raise PostError(f"{label}: |T| never falls through 1")
    return min(crossings)


def gain_db(ratios):
    """|T| in dB at the first frequency of the sweep, which starts below the loop's lowest pole."""
    return 20.0 * math.log10(abs(ratios[0]))


# SIZING FILE
def sizing(path, corner):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PostError(f"sizing file {path} not found") from None
    except json.JSONDecodeError as error:
        raise PostError(f"sizing file {path} is not JSON: {error}") from None
    try:
        loads = report["bench"]["loads_a"]
        figures = report["predictions"][corner]
        light = figures["ugf_light_model_hz"]
        heavy = figures["ugf_heavy_model_hz"]
    except (KeyError, TypeError) as error:
        raise PostError(f"sizing file {path} has no loads or no prediction for corner {corner!r} ({error})") from None
    for name, value in (("ugf_light_model_hz", light), ("ugf_heavy_model_hz", heavy)):
        if not positive(value):
            raise PostError(f"sizing file {path}: corner {corner!r} {name} must be a positive number, not {value!r}")
    return check_loads(loads, path), float(light), float(heavy)


def positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def close(value, target):
    return abs(value - target) <= RELATIVE * target


def check_loads(loads, path):
    if not isinstance(loads, list) or len(loads) < 2 or not all(positive(load) for load in loads):
        raise PostError(f"sizing file {path}: bench.loads_a must be a list of positive currents")
    if any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise PostError(f"sizing file {path}: bench.loads_a must rise")
    if not (close(loads[0], LIGHT_A) and close(loads[-1], HEAVY_A)):
        raise PostError(f"sizing file {path}: bench.loads_a must run from {LIGHT_A:g} to {HEAVY_A:g} A")
    if not any(close(load, MIDDLE_A) for load in loads):
        raise PostError(f"sizing file {path}: bench.loads_a lacks the middle load {MIDDLE_A:.6g} A")
    return [float(load) for load in loads]


# S2 RULE
def halves(loads, margins):
    """Least margin at or below the middle load and least at or above it; the middle counts in both."""
    light = [pm for load, pm in zip(loads, margins) if load < MIDDLE_A or close(load, MIDDLE_A)]
    heavy = [pm for load, pm in zip(loads, margins) if load > MIDDLE_A or close(load, MIDDLE_A)]
    return min(light), min(heavy)


def loop_files(folder, count):
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"run folder {folder} not found")
    found = {}
    for path in folder.glob("loop_*.txt"):
        match = FILE_NAME.match(path.name)
        if not match or match.group(1) not in LOOPS:
            raise PostError(f"unexpected loop file {path.name} in {folder}")
        found.setdefault(match.group(1), set()).add(int(match.group(2)))
    for name in LOOPS:
        indices = found.get(name, set())
        if indices != set(range(count)):
            raise PostError(f"{folder}: {len(indices)} files loop_{name}_*.txt for {count} loads "
                            f"(indices {sorted(indices)})")
    return {name: [folder / f"loop_{name}_{index}.txt" for index in range(count)] for name in LOOPS}


def error_pct(prediction, measurement):
    return abs(prediction - measurement) / measurement * 100.0


def main(argv):
    if len(argv) != 1:
        raise PostError("usage: loop_post.py (with SIGNOFF_CORNER and SIGNOFF_DIR set)")
    corner, folder = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_DIR")
    if not corner or not folder:
        raise PostError("SIGNOFF_CORNER and SIGNOFF_DIR must be set")
    loads, light_model, heavy_model = sizing(Path("sizing") / "ldo.json", corner)

    results, gains = {}, {}
    for name, paths in loop_files(folder, len(loads)).items():
        results[name], gains[name] = [], []
        for path in paths:
            frequencies, ratios = read_loop(path)
            results[name].append(margin(frequencies, ratios, label=path.name))
            gains[name].append(gain_db(ratios))

    figures = []
    for name, prefix in (("main", "pm"), ("ea", "pm_ea"), ("essf", "pm_essf")):
        light, heavy = halves(loads, [pm for pm, _ in results[name]])
        figures += [(f"{prefix}_light_deg", f"{light:.3f}"), (f"{prefix}_heavy_deg", f"{heavy:.3f}")]
    ugf_light, ugf_heavy = results["main"][0][1], results["main"][-1][1]
    figures += [
        ("ugf_light_hz", f"{ugf_light:.6g}"),
        ("ugf_heavy_hz", f"{ugf_heavy:.6g}"),
        ("ugf_light_err_pct", f"{error_pct(light_model, ugf_light):.3f}"),
        ("ugf_heavy_err_pct", f"{error_pct(heavy_model, ugf_heavy):.3f}"),
    ]
    for name in LOOPS:
        for index, (pm, ugf) in enumerate(results[name]):
            figures += [(f"{name}_load{index}_pm_deg", f"{pm:.3f}"), (f"{name}_load{index}_ugf_hz", f"{ugf:.6g}")]
    for name in LOOPS:
        figures += [(f"{name}_load{index}_gain_lf_db", f"{gain:.3f}") for index, gain in enumerate(gains[name])]
        figures.append((f"{name}_gain_lf_db", f"{min(gains[name]):.3f}"))
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PostError as error:
        print(f"loop_post.py: {error}", file=sys.stderr)
        sys.exit(1)
