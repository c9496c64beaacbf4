import json
from pathlib import Path


def _number(value_um):
    text = f"{value_um:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def mos_line(name, pins, model, size):
    return (f"{name} {' '.join(pins)} {model} "
            f"w={_number(size['w_um'])} l={_number(size['l_um'])} ng={size['ng']}")


def cell_netlist(sizing, source):
    cell = sizing["cell"]
    lines = [f"* {cell}: written by 'omegapole emit' from {source}; do not edit",
             f".subckt {cell} {' '.join(sizing['ports'])}"]
    for device in sizing["devices"]:
        pins = device["pins"]
        lines.append(mos_line(f"X{device['name']}", (pins["d"], pins["g"], pins["s"], pins["b"]),
                              device["model"], device))
    lines += [".ends", ""]
    return "\n".join(lines)


def write_cell(sizing_path, out_dir="netlist"):
    sizing_path = Path(sizing_path)
    sizing = json.loads(sizing_path.read_text())
    out = Path(out_dir) / f"{sizing['cell']}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(cell_netlist(sizing, sizing_path.as_posix()))
    return out
