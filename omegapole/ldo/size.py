import json
from pathlib import Path

from omegapole import gmid
from omegapole.ldo import buffer
from omegapole.ldo.circuit import CircuitError

PORTS = {"ldo_essf": ["VIN", "VSS", "IN", "OUT", "PB", "NB", "VB", "X_DRV", "X"],
         "ldo_ssf": ["VIN", "VSS", "IN", "OUT", "PB", "NB"]}


class SizingError(Exception):
    pass


def corner_tables(corner, root):
    return {kind: gmid.load(kind=kind, process=corner.process, temp=corner.temp, root=root) for kind in ("nmos", "pmos")}


def check_corners(cell, devices, conditions, sizer, chip, table_root):
    predictions, margins = {}, {}
    units = sizer.units()
    for corner in chip.corners:
        tables = corner_tables(corner, table_root)
        try:
            circuit, op = buffer.solve_bench(devices, conditions, units, sizer.choices.mirror_l_um,
                                             chip.ibias, corner.vin, tables)
        except (CircuitError, gmid.GmidError) as error:
            raise SizingError(f"{cell} at {corner.name}: {error}") from None
        try:
            name, margin = buffer.check_saturation(buffer.saturation(circuit, op), f"{cell} at {corner.name}")
        except buffer.BufferError as error:
            raise SizingError(str(error)) from None
        predictions[corner.name] = buffer.predict(cell, circuit, op)
        predictions[corner.name]["nodes_v"] = {node: round(op[node], 4) for node in circuit.nodes}
        margins[corner.name] = {"device": name, "margin_v": round(margin, 4)}
    return predictions, margins


def size_buffers(chip, chip_path, table_root="build/gmid", out_dir="sizing"):
    typical = chip.corner("tt")
    sizer = buffer.Sizer(chip, corner_tables(typical, table_root))
    written = []
    for cell, build in (("ldo_essf", sizer.essf), ("ldo_ssf", sizer.ssf)):
        try:
            devices, conditions = build()
        except (CircuitError, gmid.GmidError, buffer.BufferError) as error:
            raise SizingError(f"{cell}: {error}") from None
        predictions, margins = check_corners(cell, devices, conditions, sizer, chip, table_root)
        wn, wp = sizer.units()
        report = {
            "generator": f"omegapole size {chip_path} (omegapole.ldo.size); do not edit",
            "cell": cell,
            "chip": chip.name,
            "ports": PORTS[cell],
            "devices": [device.to_json() for device in devices],
            "bench": {**conditions, "ibias_a": chip.ibias,
                      "reference_nmos": {"w_um": wn, "l_um": sizer.choices.mirror_l_um, "ng": buffer.unit_fingers(wn)},
                      "reference_pmos": {"w_um": wp, "l_um": sizer.choices.mirror_l_um, "ng": buffer.unit_fingers(wp)},
                      "gate_load": buffer.GATE_LOAD},
            "predictions": predictions,
            "saturation": margins,
        }
        path = Path(out_dir) / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(report, indent=1) + "\n")
        written.append(path)
    return written
