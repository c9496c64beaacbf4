import json
from pathlib import Path

from omegapole import gmid
from omegapole.ldo import buffer
from omegapole.ldo.circuit import CircuitError
from omegapole.report import write_json

PORTS = {"ldo_essf": ["VIN", "VSS", "IN", "OUT", "PB", "NB", "VB", "X_DRV", "X"],
         "ldo_ssf": ["VIN", "VSS", "IN", "OUT", "PB", "NB"]}


class SizingError(Exception):
    pass


def corner_tables(corner, root):
    return {kind: gmid.load(kind=kind, process=corner.process, temp=corner.temp, root=root) for kind in ("nmos", "pmos")}


def check_corners(cell, devices, conditions, sizer, chip, table_root):
    predictions, margins, full_load_margins = {}, {}, {}
    units = sizer.units()
    regulator = conditions["regulator"]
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
        figures = buffer.predict(cell, circuit, op)
        figures["nodes_v"] = {node: round(op[node], 4) for node in circuit.nodes}
        margins[corner.name] = {"device": name, "margin_v": round(margin, 4)}

        # full-load bias
        try:
            heavy_circuit, heavy_op = buffer.solve_full_load(devices, conditions, units, sizer.choices.mirror_l_um,
                                                             chip.ibias, corner.vin, tables, op)
            heavy = buffer.predict(cell, heavy_circuit, heavy_op)
            figures |= {"rout_eq_heavy_ohm": heavy["rout_eq_ohm"], "rout_full_heavy_ohm": heavy["rout_full_ohm"],
                        "zout_fc_light_ohm": buffer.zout(circuit, op, tables, regulator["crossover_light_hz"]),
                        "zout_fc_heavy_ohm": buffer.zout(heavy_circuit, heavy_op, tables,
                                                         regulator["crossover_heavy_hz"])}
        except (CircuitError, gmid.GmidError, buffer.BufferError) as error:
            raise SizingError(f"{cell} at {corner.name}, full-load bias: {error}") from None
        figures["nodes_heavy_v"] = {node: round(heavy_op[node], 4) for node in heavy_circuit.nodes}
        predictions[corner.name] = figures
        full_load_margins[corner.name] = buffer.full_load_margin(heavy_circuit, heavy_op)
    return predictions, margins, full_load_margins


def size_buffers(chip, chip_path, table_root="build/gmid", out_dir="sizing", block_path="sizing/ldo.json", log=print):
    # The full-load bias and the crossovers come from the regulator's report, which 'omegapole size' writes
    # before the buffers.
    try:
        block = json.loads(Path(block_path).read_text())
    except FileNotFoundError:
        raise SizingError(f"regulator report {block_path} not found: the full-load bias of the buffer benches "
                          f"comes from it") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"regulator report {block_path} is not JSON: {error}") from None
    try:
        regulator = buffer.regulator_figures(block, chip.ibias, (chip.iload_min, chip.iload_max))
    except buffer.BufferError as error:
        raise SizingError(f"{block_path}: {error}") from None
    regulator["source"] = f"{Path(block_path).as_posix()} at tt"

    typical = chip.corner("tt")
    sizer = buffer.Sizer(chip, corner_tables(typical, table_root))
    written = []
    for cell, build in (("ldo_essf", sizer.essf), ("ldo_ssf", sizer.ssf)):
        try:
            devices, conditions = build()
        except (CircuitError, gmid.GmidError, buffer.BufferError) as error:
            raise SizingError(f"{cell}: {error}") from None
        conditions = dict(conditions, regulator=regulator)
        predictions, margins, full_load_margins = check_corners(cell, devices, conditions, sizer, chip, table_root)
        for corner, entry in full_load_margins.items():
            if entry["below_limit"]:
                state = "reversed" if entry["reversed"] else f"at VDS - VDSsat = {entry['margin_v'] * 1e3:.0f} mV"
                log(f"{cell} at {corner}, full-load bias: {entry['device']} is {state} (recorded, not refused)")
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
            # the cells are sized at the light-load bias; these margins are recorded and gate nothing
            "saturation_full_load": full_load_margins,
        }
        written.append(write_json(Path(out_dir) / f"{cell}.json", report))
    return written


# REGULATOR

OP_PARAMS = ("ids", "vds", "vdss", "vgs", "gm", "gds")
# A = gm1 / gm(MRD) times the follower gain of M3: the band that MRD's tracking of the load holds it in
GAIN_BAND = (0.9, 1.8)
# Newton from the nodesets, then source stepping: gmin stepping fails on this block at every corner
# and leaves the rppd model's vmax warnings behind, so it is skipped. rshunt keeps the high-impedance
# nodes (VA2 at DC, the filtered bias rails) from floating while the sources ramp.
OPTIONS = ".options rshunt=1e12 gminsteps=0"
# Starting voltages of the DC solution, against the rail they sit near, so that they follow VIN.
NODESETS = {"VOUT": ("VSS", 1.2), "VMIR": ("VSS", 1.2), "EA_DRV": ("VSS", 1.2), "FB": ("VSS", 0.6),
            "VG": ("VIN", -0.8), "VG_DRV": ("VIN", -0.8), "VA2": ("VIN", -0.5), "VBUF": ("VIN", -1.4),
            "VLS": ("VIN", -1.2), "VSET": ("VSS", 0.6), "VA1": ("VSS", 0.65)}


def block_report(chip, chip_path, block_obj):
    from omegapole.ldo import block as blocks
    cells = block_obj.cells()
    return {
        "generator": f"omegapole size {chip_path} (omegapole.ldo.size); do not edit",
        "cell": "ldo",
        "chip": chip.name,
        "ports": blocks.PORTS["ldo"],
        "cells": [cell.to_json() for cell in cells],
        "bench": {"loads_a": list(blocks.LOADS_A), "vref_v": chip.vref, "ibias_a": chip.ibias,
                  "cl_f": chip.cl, "nodesets": NODESETS},
    }


def mos_paths(report):
    """Every kit MOS of the block as (name in the report, ngspice instance path of its PSP model)."""
    cells = {cell["name"]: cell for cell in report["cells"]}
    found = []

    def walk(cell, prefix):
        for device in cells[cell]["devices"]:
            if "cell" in device:
                walk(device["cell"], prefix + [device["name"].lower()])
            elif device["model"].startswith("sg13_hv"):
                path = ".".join(prefix + ["x" + device["name"].lower()])
                found.append(("/".join(prefix[1:] + [device["name"]]), f"n.{path}.n{device['model']}",
                              device["pins"]["d"] == device["pins"]["g"]))

    walk("ldo", ["xdut"])
    return found


def nodeset_line(report, vin, instance="xdut"):
    """Node names of the bench for the nodesets: a port as it is, an inner node through the instance."""
    ports = set(report["ports"])
    return " ".join(f"v({node.lower() if node in ports else instance + '.' + node.lower()})="
                    f"{(vin if rail == 'VIN' else 0.0) + offset:g}"
                    for node, (rail, offset) in report["bench"]["nodesets"].items())


def op_deck(report, netlist, kit, corner, load_a):
    bench = report["bench"]
    vin = corner.vin
    sets = nodeset_line(report, vin)
    vectors = [f"@{path}[{param}]" for _, path, _ in mos_paths(report) for param in OP_PARAMS]
    return "\n".join([
        f"* ldo operating point at {corner.name}, {load_a * 1e3:g} mA",
        *kit.lib_lines(corner.process, corner.res),
        netlist,
        f"VIN vin 0 {vin}",
        "VSS vss 0 0",
        f"VREF vref 0 {bench['vref_v']}",
        f"IBIAS vin ibias {bench['ibias_a']:g}",
        f"ILOAD vout 0 {load_a:g}",
        "VJMAIN vg vg_drv 0",
        "VJESSF x x_drv 0",
        "VJEA vmir ea_drv 0",
        "XDUT vin vss vout vref ibias vg_drv vg x_drv x ea_drv vmir ldo",
        OPTIONS,
        f".nodeset {sets}",
        f".temp {corner.temp:g}",
        ".control",
        "save all " + " ".join(vectors),
        "op",
        "set filetype=ascii",
        "write op.raw",
        ".endc",
        ".end",
    ])


def _read_op(result):
    from omegapole import spice
    return spice.read_raw(result.outputs["op.raw"])


def block_operating_points(report, netlist, chip, folder, jobs=None):
    """ngspice operating points of the block at every corner and load of the sweep."""
    from omegapole import spice
    from omegapole.kit import Kit
    kit = Kit(chip.kit)
    jobs_list, keys = [], []
    for corner in chip.corners:
        for index, load in enumerate(report["bench"]["loads_a"]):
            deck = op_deck(report, netlist, kit, corner, load)
            jobs_list.append(spice.Job(deck, Path(folder) / f"{corner.name}_{index}", kit, outputs=("op.raw",)))
            keys.append((corner.name, index, load))
    results = spice.run_many(jobs_list, workers=jobs, reader=_read_op)
    paths = mos_paths(report)
    instances = {device["name"].upper() for cell in report["cells"] if cell["name"] == "ldo"
                 for device in cell["devices"] if "cell" in device}
    points = {}
    for (corner, index, load), result in zip(keys, results):
        raw = result.data
        nodes = {}
        for name, values in raw.items():
            if not name.startswith("v(") or "@" in name or "#" in name:
                continue
            node = name[2:-1].upper()
            if node.startswith("XDUT."):
                node = node[len("XDUT."):]
            elif "." in node:
                continue
            # nets of ldo and of our own subcircuits, not the inner nodes of kit devices
            if "." in node and node.split(".")[0] not in instances or node.count(".") > 1:
                continue
            nodes[node] = float(values[0])
        devices = {}
        for name, path, diode in paths:
            values = {}
            for param in OP_PARAMS:
                keys_raw = [f"@{path}[{param}]", f"i(@{path}[{param}])", f"v(@{path}[{param}])"]
                hit = next((key for key in keys_raw if key in raw), None)
                if hit is None:
                    raise SizingError(f"ldo at {corner}, {load * 1e3:g} mA: {param} of {name} missing from the output")
                values[param] = float(raw[hit][0])
            values["diode"] = diode
            devices[name] = values
        supply = -float(raw["i(vin)"][0]) if "i(vin)" in raw else None
        points.setdefault(corner, []).append({"load_a": load, "nodes": nodes, "devices": devices,
                                              "supply_a": supply, "unit_a": abs(devices["MNBIAS"]["ids"])})
    return points


def block_saturation(points):
    """The least VDS - VDSsat of every corner, with the device and load; a sizing under the margin is refused."""
    worst = {}
    for corner, loads in points.items():
        for point in loads:
            for name, values in point["devices"].items():
                if values["diode"]:
                    continue
                margin = abs(values["vds"]) - abs(values["vdss"])
                if margin < buffer.SATURATION_MARGIN:
                    raise SizingError(f"ldo at {corner}, {point['load_a'] * 1e3:.3g} mA: {name} has VDS "
                                      f"{margin * 1e3:.0f} mV above VDSsat, below the "
                                      f"{buffer.SATURATION_MARGIN * 1e3:.0f} mV the sizing needs")
                if corner not in worst or margin < worst[corner]["margin_v"]:
                    worst[corner] = {"device": name, "load_a": point["load_a"], "margin_v": round(margin, 4)}
    return worst


def size_block(chip, chip_path, table_root="build/gmid", out_dir="sizing", work="build/size", log=print,
               choices=None, write=True, wiring_table=None):
    from omegapole.emit import spice as emit_spice
    from omegapole.ldo import block as blocks
    choices = choices or blocks.Choices()
    typical = chip.corner("tt")
    sizer = buffer.Sizer(chip, corner_tables(typical, table_root))
    design = blocks.Block(chip, sizer.units(), sizer.choices.mirror_l_um, choices)
    report = block_report(chip, chip_path, design)
    netlist = emit_spice.cell_netlist(report, "sizing")
    log(f"ldo: operating points at {len(chip.corners)} corners and {len(report['bench']['loads_a'])} loads")
    points = block_operating_points(report, netlist, chip, Path(work) / "ldo")
    report["saturation"] = block_saturation(points)
    if not write:
        return report
    from omegapole.ldo import passives
    log(f"ldo: passive values at {len(chip.corners)} corners")
    report["passives"] = passives.corner_values(report, chip, Path(work) / "passives")
    table = Path(wiring_table) if wiring_table is not None else Path(out_dir) / "ldo_wiring.toml"
    if table.is_file():
        from omegapole import wiring
        try:
            nets = wiring.read_table(table)
        except wiring.WiringError as error:
            raise SizingError(str(error)) from None
        report["wiring"] = {"source": table.as_posix(), "nets_ff": nets}
        log(f"ldo: wiring capacitance of {len(nets)} nets from {table}")
    else:
        log(f"ldo: no wiring table {table}, so the loop model carries no wiring capacitance")
    report["operating_points"] = {corner: [{"load_a": point["load_a"],
                                            "supply_a": point["supply_a"],
                                            "unit_a": point["unit_a"],
                                            "nodes_v": {node: round(value, 5) for node, value in sorted(point["nodes"].items())}}
                                           for point in loads] for corner, loads in points.items()}
    from omegapole.ldo import model
    report["predictions"] = {}
    for corner in chip.corners:
        log(f"ldo: loop model at {corner.name}")
        report["predictions"][corner.name] = model.predict(report, corner, corner_tables(corner, table_root))
    report["gain_band"] = list(GAIN_BAND)
    check_gain_band(report["predictions"])
    return write_json(Path(out_dir) / "ldo.json", report)


def check_gain_band(predictions):
    """A above the lag of VA2 at both load ends of every corner lies in GAIN_BAND, or the sizing is refused."""
    low, high = GAIN_BAND
    for corner, figures in predictions.items():
        for end in ("light", "heavy"):
            value = figures[f"gain_hf_{end}"]
            if not low <= value <= high:
                raise SizingError(f"ldo at {corner}: the gain from VOUT to VG above the lag is {value:.3f} at the "
                                  f"{end} end, outside the band {low} to {high} that the design holds")
