import json
from pathlib import Path

from omegapole.emit.spice import mos_line
from omegapole.ldo.size import OPTIONS

TITLES = {"ldo_essf": ("essf", "E-SSF output impedance at the light-load and full-load bias"),
          "ldo_ssf": ("ssf", "Plain SSF output impedance at the light-load and full-load bias")}
FREQUENCY_HZ = 100.0
CROSSOVER_SPAN = 0.01             # the crossover sweep runs 1 % either side, so its middle point is the crossover


def rout_deck(sizing, source):
    """Title and circuit of the buffer bench. Its runs come from rout_runs, so that the circuit can also be
    simulated with other runs."""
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
    ]
    return "\n".join(lines)


def _crossover(figure, frequency):
    low, high = frequency * (1 - CROSSOVER_SPAN), frequency * (1 + CROSSOVER_SPAN)
    return [f"ac lin 3 {low:.9g} {high:.9g}",
            "let zout = mag(v(out))",
            f"meas ac {figure} find zout at={frequency:.9g}"]


def rout_runs(sizing):
    """Both bias points in one control section: the light-load bias of the sizing, then both references
    at the regulator's full-load unit current."""
    regulator = sizing["bench"]["regulator"]
    full_load = regulator["full_load_ibias_a"]
    return "\n".join([
        ".control",
        "* LIGHT-LOAD BIAS",
        "* v() in an AC measure is the real part, which at 100 Hz is the output resistance",
        "ac dec 10 10 1k",
        f"meas ac rout_ohm find v(out) at={FREQUENCY_HZ:g}",
        # meas does not take vm(), so the magnitude is a vector of its own
        *_crossover("zout_fc_light_ohm", regulator["crossover_light_hz"]),
        "",
        "* FULL-LOAD BIAS",
        f"* {regulator['unit_ratio']:.4g} times the light-load references, the adaptive unit's rise in the regulator",
        f"alter irefn dc = {full_load:.4g}",
        f"alter irefp dc = {full_load:.4g}",
        "ac dec 10 10 1k",
        f"meas ac rout_heavy_ohm find v(out) at={FREQUENCY_HZ:g}",
        *_crossover("zout_fc_heavy_ohm", regulator["crossover_heavy_hz"]),
        ".endc",
        ".end",
        "",
    ])


def write_bench(sizing_path, out_dir="benches"):
    sizing_path = Path(sizing_path)
    sizing = json.loads(sizing_path.read_text())
    out = Path(out_dir) / f"{TITLES[sizing['cell']][0]}.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(rout_deck(sizing, sizing_path.as_posix()) + "\n" + rout_runs(sizing))
    return out


# REGULATOR BENCHES

LDO_TITLES = {
    "dc": "Regulator output voltage, load and line regulation",
    "loop": "Regulator loop gains by Tian's probe over the load sweep",
    "psr": "Regulator supply rejection at both load ends",
    "iq": "Regulator quiescent and full-load ground current",
    "noise": "Regulator output noise from 10 Hz to 100 kHz at both load ends",
}
PROBES = (("main", "vg_drv", "vg"), ("essf", "x_drv", "x"), ("ea", "ea_drv", "vmir"))
DUT = "XDUT vin vss vout vref ibias vg_drv vg x_drv x ea_drv vmir ldo"


def _nodesets(sizing):
    # the rail offsets of sizing/ldo.json, with {vdd} for VIN so that they follow the corner
    ports = set(sizing["ports"])
    parts = []
    for node, (rail, offset) in sizing["bench"]["nodesets"].items():
        name = node.lower() if node in ports else f"xdut.{node.lower()}"
        parts.append(f"v({name})={{vdd{offset:+g}}}" if rail == "VIN" else f"v({name})={offset:g}")
    return ".nodeset " + " ".join(parts)


def ldo_deck(sizing, source, name):
    bench = sizing["bench"]
    loads = bench["loads_a"]
    light, heavy = loads[0], loads[-1]
    lines = [
        f"* {LDO_TITLES[name]}",
        f"* written by 'omegapole emit' from {source}; do not edit",
        "",
        "* SUPPLY, REFERENCE AND LOAD",
        "VIN vin 0 dc {vdd}" + (" ac 1" if name in ("psr", "noise") else ""),
        "VSS vss 0 0",
        f"VREF vref 0 {bench['vref_v']:g}",
        f"IBIAS vin ibias {bench['ibias_a']:g}",
        f"ILOAD vout 0 {light:g}",
        "",
        "* DEVICE UNDER TEST",
        DUT,
    ]
    if name == "loop":
        from omegapole.emit import probe
        lines += ["* the three probe breaks, each a voltage and a current injection"]
        for loop, drive, load in PROBES:
            lines += probe.tian_elements(loop, drive, load)
    else:
        lines += ["* the three probe breaks, closed outside the loop bench",
                  "VJMAIN vg vg_drv 0", "VJESSF x x_drv 0", "VJEA vmir ea_drv 0"]
    lines += [
        "",
        "* Newton from the nodesets, then source stepping; gmin stepping fails on this block",
        OPTIONS,
        _nodesets(sizing),
        "",
        ".control",
    ]
    if name == "dc":
        dc_loads = (1e-4, 1e-3, 2e-3, 5e-3)
        for index, load in enumerate(dc_loads, 1):
            lines += [f"alter iload dc = {load:g}", "op", "let vout_v = v(vout)", "print vout_v"]
        lines += [f"let load_reg_mv = abs(op1.v(vout) - op{len(dc_loads)}.v(vout)) * 1000", "print load_reg_mv",
                  f"alter iload dc = {light:g}",
                  "alter vin dc = 3.0", "op", "alter vin dc = 3.6", "op",
                  f"let line_reg_mv = abs(op{len(dc_loads) + 2}.v(vout) - op{len(dc_loads) + 1}.v(vout)) * 1000",
                  "print line_reg_mv"]
    elif name == "iq":
        lines += [f"alter iload dc = {light:g}", "op", f"let iq_ua = -i(vin) * 1e6 - {light * 1e6:g}", "print iq_ua",
                  f"alter iload dc = {heavy:g}", "op", f"let ignd_full_ua = -i(vin) * 1e6 - {heavy * 1e6:g}",
                  "print ignd_full_ua"]
    elif name == "psr":
        for load in (light, heavy):
            lines += [f"alter iload dc = {load:g}", "ac dec 20 10 1e9", "let psr_db = db(v(vout))",
                      "meas ac psr_10k_db find psr_db at=1e4", "meas ac psr_worst_db max psr_db from=10 to=1e9"]
    elif name == "noise":
        # each noise run adds a spectrum plot and then a plot of the integrated totals
        for index, load in enumerate((light, heavy)):
            lines += [f"alter iload dc = {load:g}", "noise v(vout) vin dec 20 10 1e5 1",
                      f"let vn_uvrms = noise{2 * index + 2}.onoise_total * 1e6", "print vn_uvrms"]
    elif name == "loop":
        from omegapole.emit import probe
        lines += probe.tian_control([loop for loop, _, _ in PROBES], loads, "ILOAD")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def write_ldo_benches(sizing_path, out_dir="benches"):
    sizing_path = Path(sizing_path)
    sizing = json.loads(sizing_path.read_text())
    written = []
    for name in LDO_TITLES:
        out = Path(out_dir) / f"{name}.sp"
        out.write_text(ldo_deck(sizing, sizing_path.as_posix(), name))
        written.append(out)
    return written
