import json
import math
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
    "load_step": "Regulator load step from 0.1 to 5 mA and back with 100 ns edges",
    "line_step": "Regulator line step from 3.0 to 3.6 V and back with 1 us edges at both load ends",
    "startup": "Regulator start-up from a 10 us ramp of VIN into both load ends",
}
PROBES = (("main", "vg_drv", "vg"), ("essf", "x_drv", "x"), ("ea", "ea_drv", "vmir"))
LOOP_STOP_HZ = 10e9
DUT = "XDUT vin vss vout vref ibias vg_drv vg x_drv x ea_drv vmir ldo"

# TRANSIENT TIMING
REST_S = 2e-6                     # before the first edge
HOLD_S = 10e-6                    # at each level after an edge
LOAD_EDGE_S = 100e-9
LOAD_MAX_STEP_S = 1e-9           # at 3 ns and above ngspice stops on a time step too small while VOUT rings
LINE_EDGE_S = 1e-6
LINE_MAX_STEP_S = 10e-9
LINE_V = (3.0, 3.6)
LINE_SWEEP_STEP_V = 0.1           # the dc bench's steps of VIN from the corner's vdd to each end
STARTUP_RAMP_S = 10e-6
STARTUP_READ_S = 50e-6            # 40 us after the end of the ramp
STARTUP_STOP_S = 52e-6
STARTUP_MAX_STEP_S = 10e-9             # at 20 ns ngspice stops on a time step too small as VIN reaches vdd
STARTUP_LOADS_OHM = (12e3, 240.0)
# ngspice's noise analysis refuses KLU, so the noise bench keeps the default solver
SOLVER = ("* KLU, because the R/C extraction runs three times slower on ngspice's default sparse solver",
          ".options klu")
# With ngspice's default pivrel of 1e-3, the source stepping of the R/C extraction stopped on a singular
# matrix in 3 of the 40 mismatch samples of the dc bench, and in none with 1e-6.
PIVOT = ("* partial pivoting down to a millionth of a column's largest entry, because with the default",
         "* thousandth the source stepping of the R/C extraction stops on a singular matrix in some samples",
         ".options pivrel=1e-6")
TRAN_OPTIONS = ("* gear integration, because with trap ngspice stops on a time step too small while VOUT rings",
                ".options method=gear")


# Nodes of the sizing report's operating points that get no nodeset: the sources' own nodes, and the
# E-SSF's inner nodes, which the extraction names otherwise (xessf_y for XESSF.Y).
NODESET_SKIPPED = ("VIN", "VSS", "VREF")
NODESET_CORNER = "tt"


def _operating_point(sizing, load):
    """Node voltages of the sizing report's typical operating point at a load, interpolated in log(load)
    between the two sized loads around it."""
    try:
        points = sorted(sizing["operating_points"][NODESET_CORNER], key=lambda point: point["load_a"])
    except (KeyError, TypeError):
        raise BenchError(f"the sizing report has no operating points at {NODESET_CORNER}, so the benches "
                         "have no nodesets: size the block again") from None
    loads = [point["load_a"] for point in points]
    if not loads or not loads[0] <= load <= loads[-1]:
        raise BenchError(f"no operating point of the sizing report reaches a load of {load:g} A")
    upper = next(index for index, value in enumerate(loads) if value >= load)
    lower = max(upper - 1, 0)
    if loads[upper] == load or upper == lower:
        return dict(points[upper]["nodes_v"])
    share = math.log(load / loads[lower]) / math.log(loads[upper] / loads[lower])
    low, high = points[lower]["nodes_v"], points[upper]["nodes_v"]
    return {node: low[node] + share * (high[node] - low[node]) for node in low if node in high}


def _below_vin(sizing):
    """{node: True where the nodeset is an offset below VIN}: the nodes above half of the typical VIN at
    the lightest sized load, so that they follow the corner's vdd. The choice holds at every load."""
    point = _operating_point(sizing, min(sizing["bench"]["loads_a"]))
    return {node: volts > point["VIN"] / 2 for node, volts in sorted(point.items())
            if node not in NODESET_SKIPPED and "." not in node}


def _nodeset_values(sizing, load):
    """{parameter: value} of the nodesets at a load, each an offset below VIN or a voltage (_below_vin)."""
    point = _operating_point(sizing, load)
    values = {}
    for node, below in _below_vin(sizing).items():
        if node not in point:
            raise BenchError(f"the sizing report's operating point at {load:g} A has no node {node}")
        values[f"ns_{node.lower()}"] = round(point["VIN"] - point[node] if below else point[node], 5)
    return values


def _nodesets(sizing, load):
    """The nodeset line, whose values are parameters, and the .param line of their values at a load."""
    ports = set(sizing["ports"])
    parts = []
    for node, below in _below_vin(sizing).items():
        name = node.lower() if node in ports else f"xdut.{node.lower()}"
        parameter = f"ns_{node.lower()}"
        parts.append(f"v({name})={{vdd-{parameter}}}" if below else f"v({name})={{{parameter}}}")
    values = _nodeset_values(sizing, load)
    return [".param " + " ".join(f"{key}={value:g}" for key, value in values.items()),
            ".nodeset " + " ".join(parts)]


def _nodesets_at(sizing, load):
    """Control lines that move the nodesets to a load; they take effect at the next reset."""
    return [f"alterparam {key} = {value:g}" for key, value in _nodeset_values(sizing, load).items()]


def _time(seconds):
    return f"{seconds * 1e9:.6g}n" if seconds < 1e-6 else f"{seconds * 1e6:.6g}u"


def _pwl(points):
    words = []
    for time, value in points:
        words += [_time(time) if time else "0", value if isinstance(value, str) else f"{value:g}"]
    return f"pwl({' '.join(words)})"


def _steps(low, high, edge):
    """Corners of a rest at low, an edge up to high, a hold, an edge back and a hold, with the edge starts."""
    rise = REST_S
    fall = rise + edge + HOLD_S
    stop = fall + edge + HOLD_S
    points = [(0, low), (rise, low), (rise + edge, high), (fall, high), (fall + edge, low), (stop, low)]
    return points, (rise, fall), stop


def _supply(name):
    if name == "line_step":
        points, _, _ = _steps(*LINE_V, LINE_EDGE_S)
        return ["* VIN is the step itself, so the corner's vdd sets only the nodesets in this bench",
                f"VIN vin 0 {_pwl(points)}"]
    if name == "startup":
        return [f"VIN vin 0 {_pwl([(0, 0), (STARTUP_RAMP_S, '{vdd}')])}"]
    return ["VIN vin 0 dc {vdd}" + (" ac 1" if name in ("psr", "noise") else "")]


def _load(name, light, heavy):
    if name == "load_step":
        points, _, _ = _steps(light, heavy, LOAD_EDGE_S)
        return ["* Each level is held for 10 us, 25 time constants of the outer loop at its lowest crossover",
                "* (0.4 MHz), so VOUT has settled before the next edge.",
                f"ILOAD vout 0 {_pwl(points)}"]
    if name == "startup":
        return ["* resistors, because a current source cannot start from 0 V",
                f"RLOAD vout 0 {STARTUP_LOADS_OHM[0]:g}"]
    return [f"ILOAD vout 0 {light:g}"]


def _larger(first, second):
    # the control language has no two-argument max
    return f"({first} + {second} + abs({first} - {second})) / 2"


def _edge_points(edges):
    """Index of the last time point at or before each edge; the PWL corners put a point on every edge."""
    lines = ["let point = vector(length(time))", "let last = length(time) - 1"]
    return lines + [f"let {label} = vecmax(point * (time le {_time(time)}))" for label, time in edges]


def _load_step_runs(light, heavy):
    _, (rise, fall), stop = _steps(light, heavy, LOAD_EDGE_S)
    windows = (("rise", "rise, fall"), ("fall", "fall, last"))
    lines = [f"tran 1n {_time(stop)} 0 {_time(LOAD_MAX_STEP_S)}", *_edge_points((("rise", rise), ("fall", fall))), ""]
    lines += ["* REST AT THE LIGHT LOAD",
              f"let iq_ua = -i(vin)[rise] * 1e6 - {light * 1e6:g}", "print iq_ua", ""]
    lines.append("* VOUT AND VMIR AGAINST THEIR VALUES AT EACH EDGE")
    for edge, span in windows:
        lines += [f"let drop_{edge} = v(vout)[{edge}] - vecmin(v(vout)[{span}])",
                  f"let rise_{edge} = vecmax(v(vout)[{span}]) - v(vout)[{edge}]",
                  f"let vmir_{edge} = vecmax(abs(v(vmir)[{span}] - v(vmir)[{edge}]))"]
    lines += [f"let undershoot_mv = {_larger('drop_rise', 'drop_fall')} * 1000", "print undershoot_mv",
              f"let overshoot_mv = {_larger('rise_rise', 'rise_fall')} * 1000", "print overshoot_mv",
              f"let vmir_dev_mv = {_larger('vmir_rise', 'vmir_fall')} * 1000", "print vmir_dev_mv"]
    return lines


def _line_step_runs(light, heavy, at):
    _, (rise, fall), stop = _steps(*LINE_V, LINE_EDGE_S)
    lines = []
    for label, load in (("LIGHT", light), ("FULL", heavy)):
        lines += [f"* {label} LOAD", *at(load),
                  f"tran 1n {_time(stop)} 0 {_time(LINE_MAX_STEP_S)}",
                  *_edge_points((("rise", rise), ("fall", fall))),
                  "let dev_rise = vecmax(abs(v(vout)[rise, fall] - v(vout)[rise]))",
                  "let dev_fall = vecmax(abs(v(vout)[fall, last] - v(vout)[fall]))",
                  f"let dev = {_larger('dev_rise', 'dev_fall')}", ""]
    # each run leaves its own plot, tran1 and tran2
    lines += [f"let dev_mv = {_larger('tran1.dev', 'tran2.dev')} * 1000", "print dev_mv"]
    return lines


def _startup_runs(light, heavy):
    lines = []
    for label, ohm in zip(("LIGHT", "FULL"), STARTUP_LOADS_OHM):
        lines += [f"* {label} LOAD", "reset", f"alter rload = {ohm:g}",
                  f"tran 1n {_time(STARTUP_STOP_S)} 0 {_time(STARTUP_MAX_STEP_S)}",
                  f"meas tran vout_settled_v find v(vout) at={_time(STARTUP_READ_S)}",
                  "meas tran vout_peak_v max v(vout)", ""]
    return lines[:-1]


TRANSIENT = {"load_step": _load_step_runs, "line_step": _line_step_runs, "startup": _startup_runs}


# LOOP SWEEPS

class BenchError(Exception):
    pass


def loop_starts(sizing):
    """Start of each loop's sweep: the decade at or below a tenth of its lowest predicted pole over the corners.

    loop_post.py refuses a loop whose phase at the first point is far from zero, so a sweep that
    starts above the dominant pole would fail a sound loop and read its low-frequency gain short.
    """
    predictions = sizing.get("predictions")
    if not isinstance(predictions, dict) or not predictions:
        raise BenchError("the sizing report has no predictions, so the loop sweeps have no start")
    starts = {}
    for loop, _, _ in PROBES:
        poles = []
        for corner, figures in predictions.items():
            try:
                pole = figures["pole_lowest_hz"][loop]
            except (KeyError, TypeError):
                raise BenchError(f"the sizing report has no pole_lowest_hz of the {loop} loop at {corner}: "
                                 "size the block again") from None
            if isinstance(pole, bool) or not isinstance(pole, (int, float)) or not math.isfinite(pole) or pole <= 0:
                raise BenchError(f"pole_lowest_hz of the {loop} loop at {corner} must be a positive number, "
                                 f"not {pole!r}")
            poles.append(pole)
        start = 10.0 ** (math.floor(math.log10(min(poles))) - 1)
        if start >= LOOP_STOP_HZ:
            raise BenchError(f"the {loop} loop's lowest pole, {min(poles):g} Hz, leaves no sweep below "
                             f"{LOOP_STOP_HZ:g} Hz")
        starts[loop] = start
    return starts


def ldo_deck(sizing, source, name):
    bench = sizing["bench"]
    loads = bench["loads_a"]
    light, heavy = loads[0], loads[-1]
    lines = [
        f"* {LDO_TITLES[name]}",
        f"* written by 'omegapole emit' from {source}; do not edit",
        "",
        "* SUPPLY, REFERENCE AND LOAD",
        *_supply(name),
        "VSS vss 0 0",
        f"VREF vref 0 {bench['vref_v']:g}",
        f"IBIAS vin ibias {bench['ibias_a']:g}",
        *_load(name, light, heavy),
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
    if name == "startup":
        lines += ["", "* VIN starts from 0 V, so the run has no nodesets", OPTIONS]
    else:
        lines += ["", "* Newton from the nodesets, then source stepping; gmin stepping fails on this block",
                  OPTIONS,
                  "* every node at the typical operating point of the sizing report, VIN-relative above VIN/2;",
                  "* the control lines move them to each load before its reset, and the first load is set here",
                  *_nodesets(sizing, light)]
    lines += PIVOT
    if name != "noise":
        lines += SOLVER
    if name in TRANSIENT:
        lines += TRAN_OPTIONS
    lines += ["", ".control"]
    if name != "load_step":
        lines += ["* reset before each analysis, so that every operating point starts from the nodesets; on the R/C",
                  "* extraction the source stepping failed in some mismatch samples from the states of the run before"]

    def at(load):
        return [*_nodesets_at(sizing, load), "reset", f"alter iload dc = {load:g}"]

    if name == "dc":
        dc_loads = (1e-4, 1e-3, 2e-3, 5e-3)
        for index, load in enumerate(dc_loads, 1):
            lines += [*at(load), "op", "let vout_v = v(vout)", "print vout_v"]
        # every node at full load, for the drop from MP's drain to the VOUT pin (benches/dc_post.py)
        lines += ["set filetype=ascii", "write dc_full_load.raw"]
        # VIN is swept from the corner's vdd to each end, so that only the first point, the state of op1,
        # starts from the nodesets: on a clean clone a fresh .op at 3.6 V failed in one mismatch sample.
        # A sweep of one point is a scalar, which cannot be indexed, so each end is read through a mask,
        # and the first sweep's plot is kept by name, because ngspice numbers its plots unevenly.
        low, high = LINE_V
        half = LINE_SWEEP_STEP_V / 2
        lines += [f"let load_reg_mv = abs(op1.v(vout) - op{len(dc_loads)}.v(vout)) * 1000", "print load_reg_mv",
                  *at(light), "let vin_v = @vin[dc]", f"dc vin $&vin_v {low:g} {-LINE_SWEEP_STEP_V:g}",
                  f"let vout_low = mean(v(vout) * (v(vin) lt {low + half:g})) * length(v(vout))",
                  "set line_low = $curplot",
                  *at(light), "let vin_v = @vin[dc]", f"dc vin $&vin_v {high:g} {LINE_SWEEP_STEP_V:g}",
                  f"let vout_high = mean(v(vout) * (v(vin) gt {high - half:g})) * length(v(vout))",
                  "let line_reg_mv = abs(vout_high - {$line_low}.vout_low) * 1000",
                  "print line_reg_mv"]
    elif name == "iq":
        lines += [*at(light), "op", f"let iq_ua = -i(vin) * 1e6 - {light * 1e6:g}", "print iq_ua",
                  *at(heavy), "op", f"let ignd_full_ua = -i(vin) * 1e6 - {heavy * 1e6:g}",
                  "print ignd_full_ua"]
    elif name == "psr":
        for load in (light, heavy):
            lines += [*at(load), "ac dec 20 10 1e9", "let psr_db = db(v(vout))",
                      "meas ac psr_10k_db find psr_db at=1e4", "meas ac psr_worst_db max psr_db from=10 to=1e9"]
    elif name == "noise":
        # each noise run adds a spectrum plot and then a plot of the integrated totals
        for index, load in enumerate((light, heavy)):
            lines += [*at(load), "noise v(vout) vin dec 20 10 1e5 1",
                      f"let vn_uvrms = noise{2 * index + 2}.onoise_total * 1e6", "print vn_uvrms"]
    elif name == "loop":
        from omegapole.emit import probe
        lines += ["* each loop's sweep starts a decade below its lowest predicted pole"]
        lines += probe.tian_control([loop for loop, _, _ in PROBES], loads, "ILOAD", fstart=loop_starts(sizing),
                                    fstop=LOOP_STOP_HZ, before=[_nodesets_at(sizing, load) for load in loads])
    elif name == "line_step":
        lines += _line_step_runs(light, heavy, at)
    elif name in TRANSIENT:
        lines += TRANSIENT[name](light, heavy)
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
