import json
from pathlib import Path

from omegapole.emit.spice import mos_line

TITLES = {"ldo_essf": ("essf", "E-SSF output resistance at the operating point"),
          "ldo_ssf": ("ssf", "Plain SSF output resistance at the operating point")}
FREQUENCY_HZ = 100.0


def rout_deck(sizing, source):
    cell = sizing["cell"]
    bench = sizing["bench"]
    name, title = TITLES[cell]
    ports = {"VIN": "vin", "VSS": "vss", "IN": "in", "OUT": "out", "PB": "pb", "NB": "nb", "VB": "vb",
             "X_DRV": "x_drv", "X": "x"}
    lines = [
        f"* {title}",
        f"* written by 'omegapole emit' from {source}; do not edit",
        "",
        "* SUPPLY AND DRIVE",
        "VIN vin 0 {vdd}",
        "VSS vss 0 0",
        f"VDRIVE vin in {bench['drive_drop_v']}",
    ]
    if "vb_v" in bench:
        lines.append(f"VBIAS vb 0 {bench['vb_v']}")
    lines += [
        "",
        "* BIAS REFERENCES",
        f"IREFN vin nb {bench['ibias_a']:.4g}",
        mos_line("XREFN", ("nb", "nb", "vss", "vss"), "sg13_hv_nmos", bench["reference_nmos"]),
        f"IREFP pb vss {bench['ibias_a']:.4g}",
        mos_line("XREFP", ("pb", "pb", "vin", "vin"), "sg13_hv_pmos", bench["reference_pmos"]),
        "",
        "* GATE OF MP AS THE LOAD",
        mos_line("XLOAD", ("vin", "out", "vin", "vin"), "sg13_hv_pmos", bench["gate_load"]),
        "",
        "* DEVICE UNDER TEST",
        f"XDUT {' '.join(ports[p] for p in sizing['ports'])} {cell}",
        *(["* the E-SSF loop's probe break, closed outside the loop bench", "VJOIN x_drv x 0"]
          if "X_DRV" in sizing["ports"] else []),
        "ITEST vss out dc 0 ac 1",
        "",
        "* v() in an AC measure is the real part, which at 100 Hz is the output resistance",
        ".ac dec 10 10 1k",
        f".meas ac rout_ohm find v(out) at={FREQUENCY_HZ:g}",
        ".end",
        "",
    ]
    return "\n".join(lines)


def write_bench(sizing_path, out_dir="benches"):
    sizing_path = Path(sizing_path)
    sizing = json.loads(sizing_path.read_text())
    out = Path(out_dir) / f"{TITLES[sizing['cell']][0]}.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(rout_deck(sizing, sizing_path.as_posix()))
    return out
