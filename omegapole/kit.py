import hashlib
import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Library:
    file: Path
    sections: dict  # corner name -> .LIB section name

    def section(self, corner):
        if corner not in self.sections:
            known = ", ".join(sorted(self.sections))
            raise KitError(f"{self.file.name}: no corner '{corner}' (known: {known})")
        return self.sections[corner]

    def line(self, corner):
        return f".lib {self.file} {self.section(corner)}"


@dataclass(frozen=True)
class Device:
    kind: str  # nmos, pmos, lv_nmos, lv_pmos
    name: str  # kit subcircuit
    flavour: str  # hv or lv, selects the MOS corner library
    polarity: int  # +1 for n-channel, -1 for p-channel
    lmin_um: float

    @property
    def instance(self):
        """Name of the PSP instance inside the kit subcircuit."""
        return "n" + self.name


# KIT DATA
MOS_CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}

KITS = {
    "ihp-sg13g2": {
        "models": "libs.tech/ngspice/models",
        "osdi": "libs.tech/ngspice/osdi",
        "osdi_files": ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"),
        "mos": {
            "hv": ("cornerMOShv.lib", MOS_CORNERS),
            "lv": ("cornerMOSlv.lib", MOS_CORNERS),
        },
        "res": ("cornerRES.lib", {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}),
        "cap": ("cornerCAP.lib", {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}),
        "devices": (
            Device("nmos", "sg13_hv_nmos", "hv", +1, 0.45),
            Device("pmos", "sg13_hv_pmos", "hv", -1, 0.40),
            Device("lv_nmos", "sg13_lv_nmos", "lv", +1, 0.13),
            Device("lv_pmos", "sg13_lv_pmos", "lv", -1, 0.13),
        ),
    },
}

DEFAULT_PDK_ROOT = "/opt/pdk"

_LIB_SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
_REFERENCE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^\s'\"]+)['\"]?", re.IGNORECASE)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path = None
    models: Path = field(init=False)
    osdi: tuple = field(init=False)
    mos: dict = field(init=False)
    res: Library = field(init=False)
    cap: Library = field(init=False)
    devices: dict = field(init=False)

    def __post_init__(self):
        if self.name not in KITS:
            known = ", ".join(sorted(KITS))
            raise KitError(f"unknown kit '{self.name}' (known kits: {known})")
        data = KITS[self.name]

        base = Path(self.root) if self.root is not None else pdk_root()
        folder = base / self.name
        if not folder.is_dir():
            raise KitError(f"kit '{self.name}': PDK folder {folder} not found (PDK_ROOT={base})")
        models = folder / data["models"]
        if not models.is_dir():
            raise KitError(f"kit '{self.name}': ngspice model folder {models} not found")
        osdi = tuple(folder / data["osdi"] / name for name in data["osdi_files"])
        for path in osdi:
            if not path.is_file():
                raise KitError(f"kit '{self.name}': OSDI file {path} not found")

        def library(entry):
            file = models / entry[0]
            if not file.is_file():
                raise KitError(f"kit '{self.name}': corner library {file} not found")
            present = _sections(file)
            for section in entry[1].values():
                if section.lower() not in present:
                    raise KitError(f"kit '{self.name}': section {section} missing from {file}")
            return Library(file, dict(entry[1]))

        object.__setattr__(self, "root", base)
        object.__setattr__(self, "models", models)
        object.__setattr__(self, "osdi", osdi)
        object.__setattr__(self, "mos", {flavour: library(entry) for flavour, entry in data["mos"].items()})
        object.__setattr__(self, "res", library(data["res"]))
        object.__setattr__(self, "cap", library(data["cap"]))
        object.__setattr__(self, "devices", {device.kind: device for device in data["devices"]})

    @property
    def folder(self):
        return self.root / self.name

    def device(self, kind):
        if kind not in self.devices:
            known = ", ".join(sorted(self.devices))
            raise KitError(f"kit '{self.name}': unknown device kind '{kind}' (known: {known})")
        return self.devices[kind]

    def device_by_name(self, name):
        for device in self.devices.values():
            if device.name == name.lower():
                return device
        return None

    def mos_line(self, flavour, process):
        if flavour not in self.mos:
            raise KitError(f"kit '{self.name}': no MOS library for flavour '{flavour}'")
        return self.mos[flavour].line(process)

    def lib_lines(self, process="tt", passives="typ"):
        """The .lib lines for every MOS flavour at one process and for the passives."""
        lines = [self.mos_line(flavour, process) for flavour in self.mos]
        lines += [self.res.line(passives), self.cap.line(passives)]
        return lines

    def spiceinit(self):
        """Lines for a .spiceinit that loads this kit with absolute paths only."""
        lines = [f"osdi '{path}'" for path in self.osdi]
        lines.append(f"setcs sourcepath = ( {self.models} )")
        return lines

    def model_files(self, flavour):
        """The MOS corner library of a flavour, every file it pulls in, and the OSDI files."""
        files = _closure(self.mos[flavour].file, self.models)
        return sorted(files) + list(self.osdi)

    def model_hash(self, flavour):
        digest = hashlib.sha256()
        for path in self.model_files(flavour):
            digest.update(path.name.encode())
            digest.update(b"\0")
            digest.update(_file_digest(path))
        return digest.hexdigest()


def _sections(path):
    present = set()
    for line in path.read_text(errors="replace").splitlines():
        match = _LIB_SECTION.match(line)
        if match:
            present.add(match.group(1).lower())
    return present


def _closure(start, folder):
    seen = set()
    pending = [start]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        for line in path.read_text(errors="replace").splitlines():
            match = _REFERENCE.match(line)
            if not match:
                continue
            name = match.group(1)
            target = Path(name) if Path(name).is_absolute() else folder / name
            if target.is_file():
                pending.append(target)
            elif not _LIB_SECTION.match(line):
                raise KitError(f"{path}: included file {target} not found")
    return seen


_digests = {}


def _file_digest(path):
    status = path.stat()
    key = (str(path), status.st_mtime_ns, status.st_size)
    if key not in _digests:
        _digests[key] = hashlib.sha256(path.read_bytes()).digest()
    return _digests[key]
