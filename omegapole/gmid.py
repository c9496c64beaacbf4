import argparse
import hashlib
import json
import math
import os
import shutil
import sys
import time
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import spice
from .kit import Kit, KitError


class GmidError(Exception):
    pass


FORMAT = "omegapole-gmid-1"
DEFAULT_KIT = "ihp-sg13g2"
DEFAULT_ROOT = "build/gmid"
SWEEP_FILE = "sweep.txt"

# Stored caps are terminal values: PSP's intrinsic cXY = -dQx/dVy, cXX = +dQx/dVx, plus overlaps (cdd also holds cjd).
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgs", "cgd", "cgb", "cdd", "cjd", "cjs")
CAPACITANCES = ("cgg", "cgs", "cgd", "cgb", "cdd", "cjd", "cjs")
VOLTAGES = ("vth", "vdss")
LOGARITHMIC = ("id", "gm", "gds", "gmb") + CAPACITANCES

# Currents, conductances and capacitances are interpolated as asinh(value / SCALE). This is
# log(2 value / SCALE) for values well above SCALE and stays defined for the tiny negative gm
# that PSP gives at VGS = 0 and high VDS.
SCALE = 1e-20
PSP_PARAMS = ("ids", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgs", "cgd", "cgb", "cdd",
              "cjd", "cjs", "cgsol", "cgdol", "lp_cgbov")
UNITS = {"id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um", "vth": "V", "vdss": "V",
         **{name: "F/um" for name in CAPACITANCES}}

VDS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8, 2.2, 2.6, 3.0, 3.3)
LENGTHS = {
    "nmos": (0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
    "pmos": (0.4, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
}
EDGE = 1e-9  # slack on the grid edges for rounded requests
CURVES = 2048  # VGS interpolants kept per table


@dataclass(frozen=True)
class Grid:
    kinds: tuple = ("nmos", "pmos")
    processes: tuple = ("tt", "ss", "ff")
    temps: tuple = (0, 27, 85)
    vgs_max: float = 3.3
    vgs_step: float = 0.025
    vds: tuple = VDS
    vsb: tuple = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5)
    lengths: dict = field(default_factory=lambda: dict(LENGTHS))  # kind -> um
    width: float = 5.0  # um, ng = 1
    timeout: float = spice.TIMEOUT

    def vgs(self):
        count = round(self.vgs_max / self.vgs_step)
        if count < 2 or abs(count * self.vgs_step - self.vgs_max) > 1e-9:
            raise GmidError(f"VGS step {self.vgs_step} V does not divide {self.vgs_max} V")
        return tuple(round(index * self.vgs_step, 9) for index in range(count + 1))

    def check(self):
        self.vgs()
        for name, axis in (("vds", self.vds), ("vsb", self.vsb)):
            _check_axis(name, axis, minimum=2 if name == "vds" else 1)
        if self.vds[0] <= 0:
            raise GmidError(f"VDS grid must start above 0 V, not at {self.vds[0]}")
        if self.vsb[0] < 0:
            raise GmidError(f"VSB grid must not be negative ({self.vsb[0]})")
        for kind in self.kinds:
            if kind not in self.lengths:
                raise GmidError(f"no lengths given for device kind '{kind}'")
            _check_axis(f"{kind} length", self.lengths[kind], minimum=1)
        if not self.width > 0:
            raise GmidError(f"reference width must be positive, not {self.width}")


def _check_axis(name, axis, minimum):
    if len(axis) < minimum:
        raise GmidError(f"{name} grid needs at least {minimum} points, has {len(axis)}")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise GmidError(f"{name} grid must rise strictly: {list(axis)}")


def table_name(kit_name, kind, process, temp):
    return f"{kit_name}_{kind}_{process}_{temp:g}C.npz"


def _table_hash(header):
    keyed = {key: header[key] for key in ("format", "kit", "device", "section", "temp",
                                          "width_um", "axes", "model_hash")}
    return hashlib.sha256(json.dumps(keyed, sort_keys=True).encode()).hexdigest()


def _header(kit, device, process, temp, grid):
    header = {
        "format": FORMAT,
        "kit": kit.name,
        "kind": device.kind,
        "device": device.name,
        "process": process,
        "section": kit.mos[device.flavour].section(process),
        "temp": temp,
        "width_um": grid.width,
        "ng": 1,
        "axes": {
            "l_um": list(grid.lengths[device.kind]),
            "vsb": list(grid.vsb),
            "vds": list(grid.vds),
            "vgs": list(grid.vgs()),
        },
        "quantities": list(QUANTITIES),
        "units": UNITS,
        "capacitances": "terminal: cgg, cgs, cgd, cgb include cgsol, cgdol, lp_cgbov; cdd includes cgdol and cjd",
        "model_hash": kit.model_hash(device.flavour),
    }
    if device.polarity < 0:
        header["note"] = "p-channel stored as magnitudes: vgs is VSG, vds is VSD, vsb is VBS"
    header["hash"] = _table_hash(header)
    return header


# SWEEP DECKS
def sweep_deck(kit, device, process, temp, length, vsb, grid):
    sign = device.polarity
    instance = f"n.xm1.{device.instance}"
    vectors = ["v(g)", "v(d)", "v(b)"] + [f"@{instance}[{param}]" for param in PSP_PARAMS]
    drains = " ".join(f"{sign * vds:g}" for vds in grid.vds)
    return "\n".join([
        f"* omegapole gm/ID sweep {device.name} {process} {temp} C L={length}u VSB={vsb}",
        kit.mos_line(device.flavour, process),
        "vd d 0 0",
        "vg g 0 0",
        f"vb b 0 {-sign * vsb:g}",
        f"xm1 d g 0 b {device.name} w={grid.width:g}u l={length:g}u ng=1",
        f".temp {temp:g}",
        ".control",
        "save " + " ".join(vectors),
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        "option numdgt=10",
        f"foreach vds {drains}",
        "  alter vd dc = $vds",
        f"  dc vg 0 {sign * grid.vgs_max:g} {sign * grid.vgs_step:g}",
        f"  wrdata {SWEEP_FILE} " + " ".join(vectors),
        "end",
        ".endc",
        ".end",
    ])


def _read_sweep(result):
    return spice.read_wrdata(result.outputs[SWEEP_FILE])


def _sweep_arrays(data, device, vsb, grid, where):
    vgs = np.array(grid.vgs())
    vds = np.array(grid.vds)
    shape = (len(vds), len(vgs))
    count = shape[0] * shape[1]
    rows = len(data["v(g)"])
    if rows != count:
        raise GmidError(f"{where}: {rows} sweep points, expected {count}")

    sign = device.polarity
    expected = {
        "v(g)": sign * np.broadcast_to(vgs, shape),
        "v(d)": sign * np.broadcast_to(vds[:, None], shape),
        "v(b)": np.full(shape, -sign * vsb),
    }
    for name, values in expected.items():
        if not np.allclose(data[name].reshape(shape), values, rtol=0, atol=1e-6):
            raise GmidError(f"{where}: column {name} does not follow the grid")

    instance = f"n.xm1.{device.instance}"
    psp = {param: data[f"@{instance}[{param}]"].reshape(shape) for param in PSP_PARAMS}
    width = grid.width
    arrays = {
        "id": psp["ids"] / width,
        "gm": psp["gm"] / width,
        "gds": psp["gds"] / width,
        "gmb": psp["gmb"] / width,
        "vth": psp["vth"],
        "vdss": psp["vdss"],
        "cgg": (psp["cgg"] + psp["cgsol"] + psp["cgdol"] + psp["lp_cgbov"]) / width,
        "cgs": (psp["cgs"] + psp["cgsol"]) / width,
        "cgd": (psp["cgd"] + psp["cgdol"]) / width,
        "cgb": (psp["cgb"] + psp["lp_cgbov"]) / width,
        "cdd": (psp["cdd"] + psp["cgdol"] + psp["cjd"]) / width,
        "cjd": psp["cjd"] / width,
        "cjs": psp["cjs"] / width,
    }
    worst = float(arrays["id"].min())
    if not worst > 0:
        raise GmidError(f"{where}: id reaches {worst:.3e} A/um, must stay positive")
    for name, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise GmidError(f"{where}: {name} is not finite everywhere")
    return arrays


# BUILD
def build(kit_name=DEFAULT_KIT, root=DEFAULT_ROOT, jobs=None, force=False, grid=None, log=print):
    """Build every table of the grid that is missing or stale; return all table paths."""
    try:
        kit = Kit(kit_name)
    except KitError as error:
        raise GmidError(str(error)) from None
    grid = grid or Grid()
    grid.check()
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    jobs = spice.default_jobs() if jobs is None else int(jobs)

    devices = {}
    for kind in grid.kinds:
        try:
            device = kit.device(kind)
        except KitError as error:
            raise GmidError(str(error)) from None
        if grid.lengths[kind][0] < device.lmin_um - EDGE:
            raise GmidError(f"{kind} length {grid.lengths[kind][0]} um is below the kit minimum "
                            f"{device.lmin_um} um")
        devices[kind] = device

    paths = []
    todo = []
    for kind, device in devices.items():
        for process in grid.processes:
            for temp in grid.temps:
                try:
                    header = _header(kit, device, process, temp, grid)
                except KitError as error:
                    raise GmidError(str(error)) from None
                path = root / table_name(kit.name, kind, process, temp)
                paths.append(path)
                if force or not _current(path, header["hash"]):
                    todo.append((path, device, process, temp, header))

    if not todo:
        log(f"gm/ID tables up to date in {root} ({len(paths)} files), nothing to build")
        return paths

    runs = root / "runs"
    sweeps = []
    for path, device, process, temp, header in todo:
        for length in grid.lengths[device.kind]:
            for vsb in grid.vsb:
                folder = runs / f"{path.stem}_L{length:g}_vsb{vsb:g}"
                deck = sweep_deck(kit, device, process, temp, length, vsb, grid)
                sweeps.append(spice.Job(deck, folder, kit, outputs=(SWEEP_FILE,), timeout=grid.timeout))

    log(f"building {len(todo)} gm/ID tables from {len(sweeps)} ngspice runs on {jobs} workers")
    start = time.monotonic()
    results = iter(spice.run_many(sweeps, workers=jobs, reader=_read_sweep))

    for path, device, process, temp, header in todo:
        lengths = grid.lengths[device.kind]
        stack = {name: np.empty((len(lengths), len(grid.vsb), len(grid.vds), len(grid.vgs())))
                 for name in QUANTITIES}
        for index_length, length in enumerate(lengths):
            for index_vsb, vsb in enumerate(grid.vsb):
                result = next(results)
                arrays = _sweep_arrays(result.data, device, vsb, grid, str(result.folder))
                for name in QUANTITIES:
                    stack[name][index_length, index_vsb] = arrays[name]
        _write(path, header, stack)
        log(f"wrote {path}")

    shutil.rmtree(runs, ignore_errors=True)
    log(f"built {len(todo)} tables in {time.monotonic() - start:.1f} s")
    return paths


def _write(path, header, arrays):
    partial_path = path.with_name(path.name + ".partial")
    with open(partial_path, "wb") as stream:
        np.savez(stream, header=np.array(json.dumps(header, sort_keys=True)), **arrays)
    os.replace(partial_path, path)


def _current(path, expected):
    """True if the table at path reads back whole and was built for the expected hash."""
    try:
        with np.load(path, allow_pickle=False) as archive:
            header = json.loads(str(archive["header"]))
            arrays = {name: np.array(archive[name]) for name in QUANTITIES}
        Table(header, arrays, path)
    except (GmidError, OSError, ValueError, KeyError, TypeError, EOFError, zipfile.BadZipFile):
        return False
    return header["hash"] == expected


# LOOKUP
_cache = {}  # tables by path, file time and size, and model hash


def load(kind="nmos", process="tt", temp=27, root=DEFAULT_ROOT, kit=DEFAULT_KIT):
    try:
        kit = Kit(kit)
        device = kit.device(kind)
        kit.mos[device.flavour].section(process)
    except KitError as error:
        raise GmidError(str(error)) from None

    path = Path(root) / table_name(kit.name, kind, process, temp)
    if not path.is_file():
        raise GmidError(f"no gm/ID table for {kind} {process} {temp} C: {path} is missing "
                        f"(build it with python -m omegapole.gmid)")
    status = path.stat()
    current = kit.model_hash(device.flavour)
    key = (str(path), status.st_mtime_ns, status.st_size, current)
    if key in _cache:
        return _cache[key]

    try:
        with np.load(path, allow_pickle=False) as archive:
            header = json.loads(str(archive["header"]))
            arrays = {name: np.array(archive[name]) for name in QUANTITIES}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
        raise GmidError(f"{path}: garbled gm/ID table ({type(error).__name__}: {error})") from None
    if not isinstance(header, dict):
        raise GmidError(f"{path}: garbled gm/ID table (header is not a JSON object)")

    table = Table(header, arrays, path)
    # Kind and process are outside the header hash, so device and section must agree with them.
    section = kit.mos[device.flavour].section(process)
    held = (table.kit, table.kind, table.process, table.temp, header["device"], header["section"])
    if held != (kit.name, kind, process, temp, device.name, section):
        raise GmidError(f"{path}: holds {table.kit} {table.kind} {table.process} {table.temp} C "
                        f"({header['device']} {header['section']}), not {kit.name} {kind} {process} {temp} C "
                        f"({device.name} {section})")
    if header["model_hash"] != current:
        raise GmidError(f"{path}: stale, the {kit.name} model files changed since it was built "
                        f"(rebuild with python -m omegapole.gmid)")
    _cache[key] = table
    return table


class Table:
    def __init__(self, header, arrays, path="table"):
        self.path = Path(path)
        try:
            self.header = header
            self.kit = header["kit"]
            self.kind = header["kind"]
            self.process = header["process"]
            self.temp = header["temp"]
            axes = header["axes"]
            self.lengths = np.array(axes["l_um"], dtype=float)
            self.vsb = np.array(axes["vsb"], dtype=float)
            self.vds = np.array(axes["vds"], dtype=float)
            self.vgs = np.array(axes["vgs"], dtype=float)
            self.model_hash = header["model_hash"]
            stored = header["hash"]
            computed = _table_hash(header)
        except (KeyError, TypeError, ValueError) as error:
            raise GmidError(f"{self.path}: garbled header ({type(error).__name__}: {error})") from None
        if header.get("format") != FORMAT:
            raise GmidError(f"{self.path}: format {header.get('format')!r}, expected {FORMAT}")
        if computed != stored:
            raise GmidError(f"{self.path}: header hash does not match its contents")

        shape = (len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))
        layers = []
        for name in QUANTITIES:
            values = arrays[name]
            if values.shape != shape:
                raise GmidError(f"{self.path}: {name} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise GmidError(f"{self.path}: {name} holds values that are not finite")
            if name == "id" and not np.all(values > 0):
                raise GmidError(f"{self.path}: id must be positive everywhere")
            if name in LOGARITHMIC:
                values = np.arcsinh(values / SCALE)
            layers.append(values)
        self._data = np.stack(layers)  # quantity, L, VSB, VDS, VGS
        self._logarithmic = np.array([name in LOGARITHMIC for name in QUANTITIES])
        self._along_vds = {}
        self._curves = {}

    def __repr__(self):
        return f"Table({self.kit} {self.kind} {self.process} {self.temp} C)"

    # AXES
    def _where(self):
        return f"{self.kind} {self.process} {self.temp} C"

    def _check(self, axis, value, values, unit):
        if not (math.isfinite(value) and values[0] - EDGE <= value <= values[-1] + EDGE):
            raise GmidError(f"{axis} = {value:g} {unit} is outside the table range "
                            f"{values[0]:g} to {values[-1]:g} {unit} ({self._where()})")

    def _weights(self, axis, value, values, unit, logarithmic=False):
        self._check(axis, value, values, unit)
        if len(values) == 1:
            return ((0, 1.0),)
        upper = int(np.clip(np.searchsorted(values, value), 1, len(values) - 1))
        low, high = values[upper - 1], values[upper]
        if logarithmic:
            value, low, high = math.log(value), math.log(low), math.log(high)
        fraction = (value - low) / (high - low)
        fraction = min(max(fraction, 0.0), 1.0)
        return ((upper - 1, 1.0 - fraction), (upper, fraction))

    def _curve(self, key, vds):
        """Interpolant along VGS of one (L, VSB) slice at one VDS, in transformed values."""
        if (key, vds) not in self._curves:
            if key not in self._along_vds:
                block = self._data[:, key[0], key[1]]  # quantity, VDS, VGS
                self._along_vds[key] = PchipInterpolator(self.vds, block, axis=1)
            if len(self._curves) >= CURVES:
                self._curves.pop(next(iter(self._curves)))
            self._curves[(key, vds)] = PchipInterpolator(self.vgs, self._along_vds[key](vds), axis=1)
        return self._curves[(key, vds)]

    def _slice(self, key, vgs, vds):
        """Transformed values of one (L, VSB) slice: shape (quantity, VGS)."""
        return self._curve(key, vds)(vgs)

    def _slices(self, l_um, vds, vsb):
        self._check("vds", vds, self.vds, "V")
        slices = []
        for index_length, weight_length in self._weights("l", l_um, self.lengths, "um", logarithmic=True):
            for index_vsb, weight_vsb in self._weights("vsb", vsb, self.vsb, "V"):
                if weight_length * weight_vsb > 0.0:
                    slices.append(((index_length, index_vsb), weight_length * weight_vsb))
        return slices

    def _restore(self, values):
        values = np.array(values, dtype=float)
        values[self._logarithmic] = SCALE * np.sinh(values[self._logarithmic])
        return values

    def _evaluate(self, l_um, vgs, vds, vsb):
        """Values per um at one (L, VDS, VSB) for an array of VGS: shape (quantity, VGS).

        Neighbouring slices in L and VSB are blended at equal VGS - VTH rather than at
        equal VGS, because their thresholds differ by tens of mV and a blend at equal
        VGS is then off by tens of percent in moderate inversion. The L weights are taken
        on log L, which with logarithmic values follows a power law in L exactly.
        """
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        for value in (vgs.min(), vgs.max()):
            self._check("vgs", float(value), self.vgs, "V")
        slices = self._slices(l_um, vds, vsb)
        if len(slices) == 1:
            return self._restore(self._slice(slices[0][0], vgs, vds))

        index = QUANTITIES.index("vth")
        thresholds = [self._slice(key, vgs, vds)[index] for key, _ in slices]
        threshold = sum(weight * vth for (_, weight), vth in zip(slices, thresholds))
        blend = 0.0
        for (key, weight), vth in zip(slices, thresholds):
            shifted = np.clip(vgs + vth - threshold, self.vgs[0], self.vgs[-1])
            blend = blend + weight * self._slice(key, shifted, vds)
        blend[index] = threshold
        return self._restore(blend)

    # LOOKUPS
    def at(self, w_um, l_um, vgs, vds, vsb):
        if not (math.isfinite(w_um) and w_um > 0):
            raise GmidError(f"w = {w_um} um must be positive ({self._where()})")
        values = self._evaluate(l_um, vgs, vds, vsb)[:, 0]
        return {name: float(value) if name in VOLTAGES else float(value) * w_um
                for name, value in zip(QUANTITIES, values)}

    def vgs_for(self, id, w_um, l_um, vds, vsb):
        if not (math.isfinite(w_um) and w_um > 0):
            raise GmidError(f"w = {w_um} um must be positive ({self._where()})")
        if not (math.isfinite(id) and id > 0):
            raise GmidError(f"id = {id} A must be positive ({self._where()})")
        target = id / w_um
        index = QUANTITIES.index("id")
        curve = self._evaluate(l_um, self.vgs, vds, vsb)[index]
        if not curve[0] <= target <= curve[-1]:
            raise GmidError(f"id = {id:g} A at w = {w_um:g} um is outside the table range "
                            f"{curve[0] * w_um:g} to {curve[-1] * w_um:g} A at l = {l_um:g} um, "
                            f"vds = {vds:g} V, vsb = {vsb:g} V ({self._where()})")
        upper = max(int(np.argmax(curve >= target)), 1)
        return self._bisect(lambda vgs: self._evaluate(l_um, vgs, vds, vsb)[index, 0],
                            target, self.vgs[upper - 1], self.vgs[upper], rising=True)

    def at_gmid(self, gm_id, l_um, vds, vsb):
        """Values per um where gm/ID equals gm_id.

        Every neighbouring (L, VSB) slice is solved for gm_id on its own and the results
        are blended, because a blend at fixed VGS moves gm/ID and near the weak-inversion
        plateau a small move in gm/ID is a large move in current density.
        """
        if not (math.isfinite(gm_id) and gm_id > 0):
            raise GmidError(f"gm/ID = {gm_id} must be positive ({self._where()})")
        slices = self._slices(l_um, vds, vsb)
        blend = 0.0
        vgs = 0.0
        for key, weight in slices:
            slice_vgs = self._solve_gmid(key, gm_id, vds, l_um, vsb)
            blend = blend + weight * self._slice(key, [slice_vgs], vds)[:, 0]
            vgs += weight * slice_vgs
        values = dict(zip(QUANTITIES, self._restore(blend).tolist()))
        result = {
            "vgs": float(vgs),
            "gm_id": values["gm"] / values["id"],
            "id_w": values["id"],
            "gm_w": values["gm"],
            "gds_w": values["gds"],
            "gm_gds": values["gm"] / values["gds"],
            "ft": values["gm"] / (2 * math.pi * values["cgg"]),
            "vth": values["vth"],
            "vdss": values["vdss"],
        }
        result.update({name: values[name] for name in CAPACITANCES})
        return result

    def _solve_gmid(self, key, gm_id, vds, l_um, vsb):
        def gm_over_id(vgs):
            values = self._restore(self._slice(key, vgs, vds))
            return values[QUANTITIES.index("gm")] / values[QUANTITIES.index("id")]

        # Only the falling branch above the peak of gm/ID is searched because the
        # weak-inversion plateau below it is not monotonic.
        ratio = gm_over_id(self.vgs)
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise GmidError(f"gm/ID = {gm_id:g} 1/V is outside the table range {falling[-1]:.3g} "
                            f"to {falling[0]:.3g} 1/V at l = {self.lengths[key[0]]:g} um, "
                            f"vds = {vds:g} V, vsb = {self.vsb[key[1]]:g} V (asked for l = {l_um:g} um, "
                            f"vsb = {vsb:g} V, {self._where()})")
        upper = peak + max(int(np.argmax(falling <= gm_id)), 1)
        return self._bisect(lambda vgs: float(gm_over_id([vgs])[0]), gm_id,
                            self.vgs[upper - 1], self.vgs[upper], rising=False)

    @staticmethod
    def _bisect(function, target, low, high, rising, tolerance=1e-9, limit=100):
        for _ in range(limit):
            middle = 0.5 * (low + high)
            if (function(middle) < target) == rising:
                low = middle
            else:
                high = middle
            if high - low < tolerance:
                break
        return float(0.5 * (low + high))


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m omegapole.gmid",
                                     description="Build the gm/ID tables of a kit.")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("--root", default=DEFAULT_ROOT, help="table folder (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=None,
                        help="worker processes (default OMEGAPOLE_JOBS or the CPU count)")
    parser.add_argument("--force", action="store_true", help="rebuild tables that are up to date")
    options = parser.parse_args(argv)
    try:
        build(options.kit, options.root, options.jobs, options.force)
    except (GmidError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # Run through the package module so the pool pickles omegapole.gmid, not __main__.
    from omegapole import gmid as module

    sys.exit(module.main())
