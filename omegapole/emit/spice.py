import json
from pathlib import Path


def _number(value_um):
    text = f"{value_um:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def mos_line(name, pins, model, size):
    return (f"{name} {' '.join(pins)} {model} "
            f"w={_number(size['w_um'])} l={_number(size['l_um'])} ng={size['ng']}")


def device_line(device):
    """One instance line of a sizing report's device: a kit MOS, rppd, cap_cmim or a subcircuit of ours."""
    pins = device.get("pins")
    if "cell" in device:
        return f"{device['name']} {' '.join(pins)} {device['cell']}"
    model = device["model"]
    if model == "rppd":
        return (f"X{device['name']} {pins['a']} {pins['b']} {pins['bn']} rppd "
                f"w={_number(device['w_um'])} l={_number(device['l_um'])}")
    if model == "cap_cmim":
        return (f"X{device['name']} {pins['plus']} {pins['minus']} cap_cmim "
                f"w={_number(device['w_um'])} l={_number(device['l_um'])}")
    return mos_line(f"X{device['name']}", (pins["d"], pins["g"], pins["s"], pins["b"]), model, device)


def subcircuit(name, ports, devices):
    return [f".subckt {name} {' '.join(ports)}", *(device_line(device) for device in devices), ".ends"]


def cell_netlist(sizing, source):
    cell = sizing["cell"]
    lines = [f"* {cell}: written by 'omegapole emit' from {source}; do not edit"]
    if "cells" in sizing:
        for index, entry in enumerate(sizing["cells"]):
            if index:
                lines.append("")
            lines += subcircuit(entry["name"], entry["ports"], entry["devices"])
    else:
        lines += subcircuit(cell, sizing["ports"], sizing["devices"])
    lines.append("")
    return "\n".join(lines)


def write_cell(sizing_path, out_dir="netlist"):
    sizing_path = Path(sizing_path)
    sizing = json.loads(sizing_path.read_text())
    out = Path(out_dir) / f"{sizing['cell']}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(cell_netlist(sizing, sizing_path.as_posix()))
    return out
