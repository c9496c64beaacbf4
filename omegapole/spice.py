import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .kit import Kit


class SpiceError(Exception):
    pass


DECK = "deck.cir"
LOG = "ngspice.log"
TIMEOUT = 600  # seconds, a safety net only: a run that reaches it fails
SEED = 1
LOG_TAIL = 30

_FAILURE = re.compile(
    r"\berror\b|\bfatal\b|\baborted\b|\bcannot\b|could not|no such|not found|unknown|"
    r"timestep too small|singular matrix|failed",
    re.IGNORECASE,
)
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a name and a number, as print, .meas and the node tables write them
_VALUE_LINE = re.compile(rf"^[^\s=]+(?:\s*=\s*|\s+){_NUMBER}(?:\s+at\s*=\s*{_NUMBER})?$")
_DEVICE_VECTOR = re.compile(r"^(?:[iv]\()?@([^\[\]]+)\[([^\[\]]+)\]\)?$", re.IGNORECASE)
_NODE_VECTOR = re.compile(r"^v\(([^()#]+)\)$", re.IGNORECASE)

OP_PARAMS = (
    "ids", "gm", "gds", "gmb", "vth", "vdss", "vds", "vgs", "vsb",
    "cgg", "cgs", "cgd", "cgb", "cdd", "cjd", "cjs", "cgsol", "cgdol", "lp_cgbov",
)


def default_jobs():
    value = os.environ.get("OMEGAPOLE_JOBS")
    if value is None or value.strip() == "":
        return os.cpu_count() or 1
    try:
        jobs = int(value)
    except ValueError:
        raise SpiceError(f"OMEGAPOLE_JOBS must be a whole number, not '{value}'") from None
    if jobs < 1:
        raise SpiceError(f"OMEGAPOLE_JOBS must be at least 1, not {jobs}")
    return jobs


def ngspice():
    program = os.environ.get("OMEGAPOLE_NGSPICE", "ngspice")
    path = shutil.which(program)
    if path is None:
        raise SpiceError(f"ngspice not found (looked for '{program}' on PATH)")
    return path


@dataclass(frozen=True)
class Job:
    deck: str
    folder: Path
    kit: Kit
    outputs: tuple = ()
    timeout: float = TIMEOUT
    seed: int = SEED


@dataclass
class Result:
    folder: Path
    log: str
    outputs: dict = field(default_factory=dict)  # file name -> path
    data: object = None  # what the reader made of the outputs


def tail(text, lines=LOG_TAIL):
    return "\n".join(text.splitlines()[-lines:])


def _words(text):
    return " ".join(text.split())


def echoes(deck):
    """Log lines that only repeat the deck's own text: its title and its echo commands."""
    lines = [line.strip() for line in deck.splitlines()]
    titles = lines[:1] + [line[len(".title"):] for line in lines if line.lower().startswith(".title")]
    found = {_words(f"Circuit: {title}") for title in titles}
    for line in lines:
        if line.lower().startswith("echo ") and "$" not in line:
            found.add(_words(line[len("echo "):].replace('"', "")))
    return found


def failures(log, deck, folder=None):
    """Lines of the log that hold a failure word in ngspice's own text."""
    skip = echoes(deck)
    found = []
    for line in log.splitlines():
        # The run folder is dropped before the search because a test folder can carry "error" in its name.
        text = _words(line.replace(str(folder), "") if folder is not None else line)
        if text in skip or _VALUE_LINE.match(text):
            continue
        if _FAILURE.search(text):
            found.append(line)
    return found


def write_spiceinit(folder, kit, seed=SEED):
    # The run folder is also HOME for ngspice, so only this file is read.
    lines = [
        "set num_threads=1",
        f"set rndseed={seed}",
        "set ngbehavior=hsa",
        *kit.spiceinit(),
    ]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(deck, kit, folder, outputs=(), timeout=TIMEOUT, seed=SEED):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in (LOG, *outputs):
        (folder / name).unlink(missing_ok=True)
    write_spiceinit(folder, kit, seed)
    (folder / DECK).write_text(deck if deck.endswith("\n") else deck + "\n")

    environment = dict(os.environ)
    environment.update(HOME=str(folder), OMP_NUM_THREADS="1")
    try:
        with open(folder / LOG, "w") as log:
            process = subprocess.run(
                [ngspice(), "-b", DECK],
                cwd=folder,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=log,
                stderr=subprocess.STDOUT,
                timeout=timeout,
            )
    except subprocess.TimeoutExpired:
        text = (folder / LOG).read_text(errors="replace")
        raise SpiceError(f"ngspice timed out after {timeout} s in {folder}\n{tail(text)}") from None
    text = (folder / LOG).read_text(errors="replace")

    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with {process.returncode} in {folder}\n{tail(text)}")
    reported = failures(text, deck, folder)
    if reported:
        raise SpiceError(f"ngspice reported '{reported[0].strip()}' in {folder}\n{tail(text)}")

    found = {}
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SpiceError(f"ngspice wrote no {name} in {folder}\n{tail(text)}")
        found[name] = path
    return Result(folder, text, found)


def run_job(job, reader=None):
    result = run(job.deck, job.kit, job.folder, job.outputs, job.timeout, job.seed)
    if reader is not None:
        result.data = reader(result)
    return result


def run_many(jobs, workers=None, reader=None):
    """Run jobs in a pool of worker processes and return the results in job order.

    reader, if given, must be a module-level function; it runs in the worker on each
    Result and its value is stored in Result.data. The first failure cancels the
    jobs not yet started and is raised.
    """
    jobs = list(jobs)
    workers = default_jobs() if workers is None else int(workers)
    if workers < 1:
        raise SpiceError(f"worker count must be at least 1, not {workers}")
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise SpiceError("two jobs share one run folder")
    if not jobs:
        return []

    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = [pool.submit(run_job, job, reader) for job in jobs]
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future.done() and future.exception() is not None:
                for other in pending:
                    other.cancel()
                raise future.exception()
        return [future.result() for future in futures]


# OUTPUT READERS
def read_wrdata(path, columns=None):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Every line must be either the header or a row of numbers of the header's width;
    appended runs repeat the header, which must then be identical.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: output file missing")
    header = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            raise SpiceError(f"{path}:{number}: empty line")
        if not re.fullmatch(_NUMBER, fields[0]):
            if header is None:
                header = fields
            elif fields != header:
                raise SpiceError(f"{path}:{number}: header differs from the first one")
            continue
        if header is None:
            raise SpiceError(f"{path}:{number}: data before the header")
        if len(fields) != len(header) or not all(re.fullmatch(_NUMBER, item) for item in fields):
            raise SpiceError(f"{path}:{number}: cannot parse '{line.strip()}'")
        rows.append([float(item) for item in fields])
    if header is None or not rows:
        raise SpiceError(f"{path}: no data")
    table = np.array(rows)
    data = {name: table[:, index] for index, name in enumerate(header)}
    if len(data) != len(header):
        raise SpiceError(f"{path}: repeated column names")
    if columns is not None:
        missing = [name for name in columns if name not in data]
        if missing:
            raise SpiceError(f"{path}: columns missing: {', '.join(missing)}")
        data = {name: data[name] for name in columns}
    return data


def read_raw(path):
    """Read an ngspice ASCII raw file of real data into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: output file missing")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    fields = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, colon, value = lines[index].partition(":")
        if not colon:
            raise SpiceError(f"{path}:{index + 1}: cannot parse '{lines[index]}'")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        flags = fields["Flags"]
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: raw header incomplete") from None
    if flags != "real":
        raise SpiceError(f"{path}: only real data is read, not '{flags}'")

    names = []
    for offset in range(count):
        line = lines[index + 1 + offset] if index + 1 + offset < len(lines) else ""
        parts = line.split()
        if len(parts) != 3 or parts[0] != str(offset):
            raise SpiceError(f"{path}:{index + 2 + offset}: bad variable line '{line}'")
        names.append(parts[1])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise SpiceError(f"{path}: 'Values:' missing")

    values = []
    for number, line in enumerate(lines[index + 1:], index + 2):
        parts = line.split()
        position = len(values) % count
        expected = 2 if position == 0 else 1
        if len(parts) != expected or not all(re.fullmatch(_NUMBER, item) for item in parts):
            raise SpiceError(f"{path}:{number}: cannot parse '{line}'")
        if position == 0 and int(parts[0]) != len(values) // count:
            raise SpiceError(f"{path}:{number}: point index {parts[0]} out of order")
        values.append(float(parts[-1]))
    if len(values) != count * points:
        raise SpiceError(f"{path}: {len(values)} values for {count} variables x {points} points")
    table = np.array(values).reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}


# OPERATING POINT
@dataclass
class OperatingPoint:
    devices: dict  # instance name -> {op-param: value}
    nodes: dict  # node name -> voltage
    log: str


def device_paths(netlist, kit, devices):
    """Map instance names to the PSP instance path inside each kit subcircuit."""
    if isinstance(devices, dict):
        return dict(devices)
    lines = {}
    for line in netlist.splitlines():
        parts = line.split()
        if parts:
            lines[parts[0].lower()] = parts
    paths = {}
    for name in devices:
        parts = lines.get(name.lower())
        if parts is None:
            raise SpiceError(f"device {name} not found in the netlist")
        kinds = [kit.device_by_name(part) for part in parts[1:] if kit.device_by_name(part)]
        if len(kinds) != 1:
            raise SpiceError(f"device {name} is not an instance of one {kit.name} MOS device")
        paths[name] = f"n.{name.lower()}.{kinds[0].instance}"
    return paths


def operating_point(netlist, kit, process="tt", temp=27, devices=(), params=OP_PARAMS,
                    passives="typ", folder=None, timeout=TIMEOUT):
    """Run one .op on a netlist body and return op-params of named devices and node voltages.

    netlist holds sources and instances only; the kit libraries and the temperature are
    added here. devices is a list of instance names (xm1) of kit MOS subcircuits, or a
    dict from a name to a full PSP instance path (n.x1.xm1.nsg13_hv_nmos). Values are as
    PSP reports them, which for p-channel devices are magnitudes.
    """
    if isinstance(kit, str):
        kit = Kit(kit)
    paths = device_paths(netlist, kit, devices)
    vectors = [f"@{path}[{param}]" for path in paths.values() for param in params]
    deck = "\n".join([
        "* omegapole operating point",
        *kit.lib_lines(process, passives),
        netlist.strip(),
        f".temp {temp}",
        ".control",
        "save all " + " ".join(vectors),
        "op",
        "set filetype=ascii",
        "write op.raw",
        ".endc",
        ".end",
    ])

    scratch = None
    if folder is None:
        scratch = tempfile.TemporaryDirectory(prefix="omegapole-op-")
        folder = scratch.name
    try:
        result = run(deck, kit, folder, outputs=("op.raw",), timeout=timeout)
        raw = read_raw(result.outputs["op.raw"])
    finally:
        if scratch is not None:
            scratch.cleanup()

    found = {}
    nodes = {}
    for name, values in raw.items():
        match = _DEVICE_VECTOR.match(name)
        if match:
            found[(match.group(1).lower(), match.group(2).lower())] = float(values[0])
            continue
        match = _NODE_VECTOR.match(name)
        if match:
            nodes[match.group(1).lower()] = float(values[0])

    result_devices = {}
    for name, path in paths.items():
        values = {}
        for param in params:
            key = (path.lower(), param.lower())
            if key not in found:
                raise SpiceError(f"op-param {param} of {name} ({path}) missing from the output")
            values[param] = found[key]
        result_devices[name] = values
    return OperatingPoint(result_devices, nodes, result.log)
