import argparse
import json
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from omegapole import chip as chips
from omegapole import gmid, spice
from omegapole.emit import spice as emit_spice
from omegapole.kit import Kit, KitError
from omegapole.ldo import model, size

LOAD_LINE = re.compile(r"^alter\s+iload\s+dc\s*=\s*(\S+)\s*$", re.IGNORECASE)
LOOP_COLUMNS = ("frequency", "vload_re", "vload_im", "iload_re", "iload_im")


class BenchmarkError(Exception):
    pass


def deck_loads(deck):
    loads = []
    for line in deck.splitlines():
        match = LOAD_LINE.match(line.strip())
        if match:
            try:
                loads.append(float(match.group(1)))
            except ValueError:
                raise BenchmarkError(f"loop deck: cannot read the load in '{line.strip()}'") from None
    return loads


def corner_deck(bench, netlist, kit, corner):
    """The loop bench with the corner's models, supply and temperature, and the block's netlist."""
    title, _, body = bench.partition("\n")
    return "\n".join([
        title,
        *kit.lib_lines(corner.process, corner.res),
        f".param vdd={corner.vin:g}",
        f".temp {corner.temp:g}",
        netlist,
        body,
    ])


def loop_files(count):
    return tuple(f"loop_{loop}_{index}.txt" for index in range(count) for loop in model.LOOPS)


def read_loops(result):
    """Return ratios of every loop file of one run, by Tian's formula as loop_post.py has it."""
    ratios = {}
    for name, path in result.outputs.items():
        data = spice.read_wrdata(path, LOOP_COLUMNS)
        voltage = data["vload_re"] + 1j * data["vload_im"]
        current = data["iload_re"] + 1j * data["iload_im"]
        closed = current - voltage
        if np.any(closed == 0):
            raise BenchmarkError(f"{path}: infinite return ratio")
        ratios[name] = (data["frequency"], 1.0 / closed - 1.0)
    return ratios


def model_sweep(report, chip, table_root):
    found = {}
    for corner in chip.corners:
        tables = size.corner_tables(corner, table_root)
        results, _, _ = model.loop_margins(report, corner.name, report["operating_points"][corner.name], tables,
                                           passives=model.corner_passives(report, corner.name))
        found[corner.name] = results
    return found


def spice_sweep(report, chip, bench, folder, workers):
    kit = Kit(chip.kit)
    netlist = emit_spice.cell_netlist(report, "sizing/ldo.json")
    count = len(report["bench"]["loads_a"])
    jobs = [spice.Job(corner_deck(bench, netlist, kit, corner), Path(folder) / corner.name, kit,
                      outputs=loop_files(count)) for corner in chip.corners]
    runs = spice.run_many(jobs, workers=workers, reader=read_loops)
    found = {}
    for corner, run in zip(chip.corners, runs):
        found[corner.name] = {loop: [model.margin(*run.data[f"loop_{loop}_{index}.txt"],
                                                  label=f"{corner.name} loop_{loop}_{index}")
                                     for index in range(count)] for loop in model.LOOPS}
    return found


def compare(modelled, simulated, loads):
    """Largest phase-margin gap (deg) and unity-gain-frequency gap (%), each with where it is."""
    worst_pm, worst_ugf = (0.0, None), (0.0, None)
    for corner, loops in simulated.items():
        for loop, points in loops.items():
            for index, (pm, ugf) in enumerate(points):
                model_pm, model_ugf = modelled[corner][loop][index]
                where = f"{corner}, {loop} loop, {loads[index] * 1e3:.3g} mA"
                gap_pm = abs(model_pm - pm)
                gap_ugf = abs(model_ugf - ugf) / ugf * 100.0
                if gap_pm >= worst_pm[0]:
                    worst_pm = (gap_pm, where)
                if gap_ugf >= worst_ugf[0]:
                    worst_ugf = (gap_ugf, where)
    return worst_pm, worst_ugf


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m omegapole.ldo.benchmark",
                                     description="Time the loop model against the ngspice loop bench.")
    parser.add_argument("--chip", default="chips/uc1.toml")
    parser.add_argument("--sizing", default="sizing/ldo.json")
    parser.add_argument("--bench", default="benches/loop.sp")
    parser.add_argument("--root", default="build/gmid", help="gm/ID tables (default %(default)s)")
    parser.add_argument("--work", default="build/benchmark", help="ngspice run folders (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=None,
                        help="ngspice workers (default OMEGAPOLE_JOBS or the CPU count)")
    options = parser.parse_args(argv)
    try:
        chip = chips.load(options.chip)
        report = json.loads(Path(options.sizing).read_text())
        bench = Path(options.bench).read_text()
        loads = report["bench"]["loads_a"]
        swept = deck_loads(bench)
        if len(swept) != len(loads) or not np.allclose(swept, loads, rtol=1e-6, atol=0):
            raise BenchmarkError(f"{options.bench} sweeps the loads {swept}, {options.sizing} has {loads}: "
                                 "emit the benches again")
        workers = spice.default_jobs() if options.jobs is None else options.jobs

        start = time.perf_counter()
        modelled = model_sweep(report, chip, options.root)
        model_s = time.perf_counter() - start

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.perf_counter()
        simulated = spice_sweep(report, chip, bench, options.work, workers)
        spice_s = time.perf_counter() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice_cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    except (OSError, KeyError, json.JSONDecodeError, BenchmarkError, chips.ChipError, KitError,
            gmid.GmidError, model.ModelError, spice.SpiceError) as error:
        print(f"benchmark: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    (pm_gap, pm_where), (ugf_gap, ugf_where) = compare(modelled, simulated, loads)
    runs = len(chip.corners) * len(loads) * len(model.LOOPS)
    print(f"sweep: {len(chip.corners)} corners x {len(loads)} loads x {len(model.LOOPS)} loops ({runs} loop gains)")
    print(f"model: {model_s:.2f} s in one process")
    print(f"ngspice: {spice_s:.2f} s on {min(workers, len(chip.corners))} workers, {spice_cpu_s:.2f} s of CPU")
    print(f"time ratio ngspice / model: {spice_s / model_s:.1f} (CPU time {spice_cpu_s / model_s:.1f})")
    print(f"largest phase-margin gap: {pm_gap:.2f} deg ({pm_where})")
    print(f"largest unity-gain-frequency gap: {ugf_gap:.1f} % ({ugf_where})")
    for loop in model.LOOPS:
        only = lambda found: {corner: {loop: loops[loop]} for corner, loops in found.items()}
        (pm_gap, pm_where), (ugf_gap, ugf_where) = compare(only(modelled), only(simulated), loads)
        print(f"  {loop} loop: {pm_gap:.2f} deg ({pm_where}), {ugf_gap:.1f} % ({ugf_where})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
