import tomllib
from dataclasses import dataclass
from pathlib import Path


class ChipError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vin: float
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Chip:
    name: str
    kit: str
    vin_min: float
    vin_typ: float
    vin_max: float
    vout: float
    iload_min: float
    iload_max: float
    cl: float
    vref: float
    ibias: float
    corners: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ChipError(f"chip {self.name}: no corner named '{name}'")


SCHEMA = {
    "supply": {"vin_min_v": float, "vin_typ_v": float, "vin_max_v": float},
    "output": {"vout_v": float, "iload_min_ma": float, "iload_max_ma": float, "cl_pf": float},
    "reference": {"vref_v": float, "ibias_ua": float},
}


def _number(table, key, where):
    if key not in table:
        raise ChipError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ChipError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def _corners(limits_path):
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise ChipError(f"limits file {limits_path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ChipError(f"limits file {limits_path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ")))
        except KeyError as error:
            raise ChipError(f"limits file {limits_path}: corner without {error}") from None
    if not corners:
        raise ChipError(f"limits file {limits_path} has no [[corner]]")
    return tuple(corners)


def load(path, root="."):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ChipError(f"chip file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ChipError(f"chip file {path}: {error}") from None

    for key in ("name", "kit", "limits"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise ChipError(f"{path}: missing or empty '{key}'")
    unknown = set(data) - {"name", "kit", "limits", *SCHEMA}
    if unknown:
        raise ChipError(f"{path}: unknown keys {sorted(unknown)}")

    values = {}
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise ChipError(f"{path}: missing section [{section}]")
        extra = set(table) - set(keys)
        if extra:
            raise ChipError(f"{path}: unknown keys in [{section}]: {sorted(extra)}")
        for key in keys:
            values[key] = _number(table, key, f"{path} [{section}]")

    from omegapole.kit import Kit
    Kit(data["kit"])

    chip = Chip(
        name=data["name"], kit=data["kit"],
        vin_min=values["vin_min_v"], vin_typ=values["vin_typ_v"], vin_max=values["vin_max_v"],
        vout=values["vout_v"], iload_min=values["iload_min_ma"] * 1e-3, iload_max=values["iload_max_ma"] * 1e-3,
        cl=values["cl_pf"] * 1e-12, vref=values["vref_v"], ibias=values["ibias_ua"] * 1e-6,
        corners=_corners(Path(root) / data["limits"]))

    if not chip.vin_min <= chip.vin_typ <= chip.vin_max:
        raise ChipError(f"{path}: VIN range {chip.vin_min} to {chip.vin_max} V does not hold {chip.vin_typ} V")
    if not 0 < chip.iload_min < chip.iload_max:
        raise ChipError(f"{path}: load range must be 0 < min < max")
    if chip.vout >= chip.vin_min:
        raise ChipError(f"{path}: VOUT {chip.vout} V is not below VIN {chip.vin_min} V")
    for value, what in ((chip.cl, "cl_pf"), (chip.vref, "vref_v"), (chip.ibias, "ibias_ua")):
        if value <= 0:
            raise ChipError(f"{path}: {what} must be positive")
    return chip
