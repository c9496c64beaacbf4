import math
from dataclasses import dataclass

import numpy as np

from omegapole.gmid import GmidError
from omegapole.ldo.circuit import MODELS, Circuit, Mos, stamps


LOAD_EDGE_S = 100e-9              # the edges of the load-step testbench


class ModelError(Exception):
    pass


def _devices(report, cell):
    for entry in report["cells"]:
        if entry["name"] == cell:
            return {device["name"]: device for device in entry["devices"]}
    raise ModelError(f"cell {cell} missing from the sizing report")


def _small_signal(device, nodes, tables):
    """Table values of one kit MOS at the terminal voltages of an operating point."""
    mos = Mos.from_json(device)
    voltages = {pin: nodes[pin] for pin in (mos.d, mos.g, mos.s, mos.b)}
    bias = Circuit.bias(mos, voltages)
    values = tables[mos.kind].at(mos.w_um, mos.l_um, bias.vgs, bias.vds, bias.vsb)
    return values


# PASSIVES AND WIRING

def passive_value(device, passives=None):
    """An rppd's ohm or a cap_cmim's pF: the kit's value at the corner where passives holds it, else as drawn."""
    key = "ohm" if device.get("model") == "rppd" else "pf"
    if passives is None:
        value = device.get(key)
    elif device["name"] in passives:
        value = passives[device["name"]]
    else:
        raise ModelError(f"{device['name']}: no value at the corner's passive sections")
    if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0):
        raise ModelError(f"{device['name']}: {device.get('model')} without a positive {key} value ({value!r})")
    return value


def corner_passives(report, corner_name):
    try:
        return report["passives"][corner_name]
    except (KeyError, TypeError):
        raise ModelError(f"the sizing report has no passive values for corner {corner_name}") from None


def wiring_f(report):
    """Wiring capacitance of the extracted block by net (F), or none where the report carries no table."""
    table = report.get("wiring")
    if table is None:
        return {}
    try:
        nets = table["nets_ff"]
        missing = [net for net in WIRING_NETS if net not in nets]
        values = {net: float(value) * 1e-15 for net, value in nets.items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ModelError(f"garbled wiring table in the sizing report ({type(error).__name__}: {error})") from None
    if missing:
        raise ModelError(f"the wiring table has no entry for {', '.join(missing)}")
    bad = [net for net, value in values.items() if not (math.isfinite(value) and value >= 0)]
    if bad:
        raise ModelError(f"the wiring table has no valid capacitance for {', '.join(bad)}")
    return values


def load_capacitance(report, passives=None):
    """CL: every cap_cmim from VOUT to VSS, with VOUT's wiring."""
    total = sum(passive_value(device, passives) for device in flatten(report)
                if device.get("model") == "cap_cmim" and set(device["pins"].values()) == {"VOUT", GROUND})
    if not total > 0:
        raise ModelError("the block has no cap_cmim from VOUT to VSS")
    return total * 1e-12 + wiring_f(report).get("VOUT", 0.0)


def coupling_f(report, passives=None):
    return sum(passive_value(device, passives) for device in _devices(report, "ldo").values()
               if device.get("model") == "cap_cmim" and device["name"].startswith("CA2")) * 1e-12


def gain(report, point, tables, frequency=math.inf, passives=None):
    """Gain from VOUT to VG: gm1 into the diode MRD through CA2, then M3 and the E-SSF (at unity)."""
    top = _devices(report, "ldo")
    nodes = point["nodes_v"]
    gm1 = _small_signal(top["M1"], nodes, tables)["gm"]
    rd = _small_signal(top["MRD"], nodes, tables)
    m3 = _small_signal(top["M3"], nodes, tables)
    follower = m3["gm"] / (m3["gm"] + m3["gmb"] + m3["gds"])
    load = 1 / (rd["gm"] + rd["gds"])
    if math.isfinite(frequency):
        load = abs(load + 1 / (2j * math.pi * frequency * coupling_f(report, passives)))
    return gm1 * load * follower


def gain_hf(report, point, tables):
    return gain(report, point, tables)


def pass_gm(report, point, tables):
    device = _devices(report, "ldo_pass")["MP"]
    return _small_signal(device, point["nodes_v"], tables)["gm"]


def ugf_dominant(report, point, tables, passives=None, steps=60):
    """Unity-gain frequency of the output-pole-dominant model, A(f) gmP / (2 pi f CL) = 1.

    A(f) carries the lag of VA2 (CA2 in series with the diode MRD); the crossing is found by
    bisection on log f between 1 kHz and 10 GHz.
    """
    gmp, cl = pass_gm(report, point, tables), load_capacitance(report, passives)
    loop = lambda f: gain(report, point, tables, f, passives) * gmp / (2 * math.pi * f * cl)
    low, high = math.log(1e3), math.log(1e10)
    if not loop(math.exp(low)) > 1 > loop(math.exp(high)):
        raise ModelError("the output-pole-dominant loop gain does not cross unity between 1 kHz and 10 GHz")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if loop(math.exp(middle)) > 1 else (low, middle)
    return math.exp(0.5 * (low + high))


def vmir_drop(report, light, heavy, tables, edge_s=LOAD_EDGE_S, passives=None):
    """Fall of VMIR over the load edge before the EA answers: the change of M1R's current less the VMIR
    feed's between the load ends, into C1 for the time of the edge. Negative when VMIR rises."""
    top = _devices(report, "ldo")
    c1 = sum(passive_value(device, passives) for name, device in top.items()
             if name == "C1" or name.startswith("C1_")) * 1e-12
    if not c1 > 0:
        raise ModelError("the block has no C1 on VMIR")
    imbalance = [_small_signal(top["M1R"], point["nodes_v"], tables)["id"]
                 - _small_signal(top["MPF"], point["nodes_v"], tables)["id"] for point in (light, heavy)]
    return (imbalance[1] - imbalance[0]) * edge_s / c1


def undershoot_estimate(report, corner_points, tables):
    """Static error of the FVF loop over the load step, the integral of dVSG / A(IL) from 0.1 to 5 mA."""
    total = 0.0
    for low, high in zip(corner_points, corner_points[1:]):
        vsg = [p["nodes_v"]["VIN"] - p["nodes_v"]["VG"] for p in (low, high)]
        gains = [gain_hf(report, p, tables) for p in (low, high)]
        total += (vsg[1] - vsg[0]) * 0.5 * (1 / gains[0] + 1 / gains[1])
    return total


def undershoot_figures(report, points, tables, passives=None):
    """The static error and the fall of VMIR, which VOUT follows through M1R and M1, and their sum."""
    static = undershoot_estimate(report, points, tables)
    drop = vmir_drop(report, points[0], points[-1], tables, passives=passives)
    return {"undershoot_static_mv": round(static * 1e3, 2), "vmir_drop_mv": round(drop * 1e3, 2),
            "undershoot_estimate_mv": round((static + drop) * 1e3, 2)}


# NODAL MODEL

LOOPS = ("main", "essf", "ea")
# nets whose extracted wiring capacitance the model must have once a wiring table is read
WIRING_NETS = ("VOUT", "VG", "VG_DRV", "X", "X_DRV", "VMIR", "EA_DRV", "EAO", "VA1", "VA2", "VR", "VBUF", "VLS",
               "VSET", "FB", "XESSF.Y")
BREAKS = {"main": ("VG_DRV", "VG"), "essf": ("X_DRV", "X"), "ea": ("EA_DRV", "VMIR")}
GROUND = "VSS"
RAILS = ("VIN", "VREF")           # ideal sources of the bench, AC ground unless driven
SHUNT_S = 1e-12                   # the bench's rshunt=1e12 on every node
PER_DECADE = 20
LOOP_BAND_HZ = (1e-3, 1e10)
PSR_BAND_HZ = (10.0, 1e9)
PSR_SPOT_HZ = 1e4
PHASE_START_DEG = 60.0
RELATIVE = 1e-6
DIGITS = 4


def log_frequencies(start, stop, per_decade=PER_DECADE):
    decades = math.log10(stop / start)
    count = round(decades * per_decade)
    return start * 10.0 ** (np.arange(count + 1) / per_decade)


def flatten(report):
    """Leaf devices of ldo with their pins on flat net names, an instance's inner nets as INST.NET."""
    cells = {cell["name"]: cell for cell in report["cells"]}
    found = []

    def walk(name, prefix, outer):
        rename = lambda net: outer[net] if net in outer else prefix + net
        for device in cells[name]["devices"]:
            if "cell" not in device:
                found.append({**device, "name": prefix + device["name"],
                              "pins": {pin: rename(net) for pin, net in device["pins"].items()}})
                continue
            where = f"{prefix}{device['name']}"
            if device["cell"] not in cells:
                raise ModelError(f"cell {device['cell']} of {where} missing from the sizing report")
            ports = cells[device["cell"]]["ports"]
            if len(ports) != len(device["pins"]):
                raise ModelError(f"{where}: {len(device['pins'])} pins for the {len(ports)} ports of {device['cell']}")
            walk(device["cell"], where + ".", {port: rename(pin) for port, pin in zip(ports, device["pins"])})

    if "ldo" not in cells:
        raise ModelError("cell ldo missing from the sizing report")
    walk("ldo", "", {})
    return found


@dataclass
class Network:
    """Conductance and capacitance matrices of the block over all its nets, at one operating point."""
    nets: list
    conductance: np.ndarray
    capacitance: np.ndarray
    devices: dict                 # table values of every kit MOS

    def index(self, net):
        try:
            return self.nets.index(net)
        except ValueError:
            raise ModelError(f"net {net} is not in the block") from None

    def solve(self, frequencies, columns, driven=None, opened=()):
        """Node voltages and probe-source currents for each column of excitations.

        A column maps a net to the current injected into it (A) or "V:loop" to the voltage of
        that loop's probe source. Every probe break not in opened is a 0 V source from its
        driving to its load side, as in the bench. VSS and the rails are fixed, the rails at
        the AC voltage that driven gives (0 otherwise).
        """
        driven = dict(driven or {})
        fixed = [GROUND, *RAILS]
        free = [net for net in self.nets if net not in fixed]
        position = {net: row for row, net in enumerate(free)}
        closed = [loop for loop in LOOPS if loop not in opened]
        for loop in closed:
            position[f"V:{loop}"] = len(position)
        size = len(position)

        rows = [self.index(net) for net in free]
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        g[:len(free), :len(free)] = self.conductance[np.ix_(rows, rows)]
        c[:len(free), :len(free)] = self.capacitance[np.ix_(rows, rows)]
        absent = [net for loop in LOOPS for net in BREAKS[loop] if net not in position]
        if absent:
            raise ModelError(f"probe nets {', '.join(absent)} are not free nets of the block")
        for loop in closed:
            drive, load = (position[net] for net in BREAKS[loop])
            branch = position[f"V:{loop}"]
            g[drive, branch] = g[branch, drive] = 1.0
            g[load, branch] = g[branch, load] = -1.0

        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        omega = 2j * np.pi * frequencies[:, None, None]
        matrix = g[None] + omega * c[None]
        excitation = np.zeros((len(frequencies), size, len(columns)), dtype=complex)
        for column, entries in enumerate(columns):
            for name, value in entries.items():
                if name not in position:
                    raise ModelError(f"cannot excite {name}: fixed, opened or not in the block")
                excitation[:, position[name], column] += value
        for rail, volts in driven.items():
            if rail not in RAILS:
                raise ModelError(f"only {', '.join(RAILS)} can be driven, not {rail}")
            coupling = self.conductance[rows, self.index(rail)] + omega[:, :, 0] * self.capacitance[rows, self.index(rail)]
            excitation[:, :len(free), :] -= (coupling * volts)[:, :, None]
        try:
            solution = np.linalg.solve(matrix, excitation)
        except np.linalg.LinAlgError as error:
            raise ModelError(f"singular nodal matrix: {error}") from None
        return position, solution


def _conductance(matrix, index, a, b, siemens):
    i, j = index[a], index[b]
    matrix[i, i] += siemens
    matrix[j, j] += siemens
    matrix[i, j] -= siemens
    matrix[j, i] -= siemens


def _stamp(device, nodes, tables, overrides, index, g, c, passives):
    """Add one leaf device to the matrices; return the table values of a kit MOS."""
    name, model = device["name"], device.get("model")
    if model in MODELS:
        mos = Mos.from_json(device)
        missing = [net for net in (mos.d, mos.g, mos.s, mos.b) if net not in nodes]
        if missing:
            raise ModelError(f"{name}: no operating-point voltage for {', '.join(missing)}")
        bias = Circuit.bias(mos, nodes)
        try:
            values = tables[mos.kind].at(mos.w_um, mos.l_um, bias.vgs, bias.vds, bias.vsb)
        except GmidError as error:
            raise ModelError(f"{name}: {error}") from None
        values = {**values, "reversed": bias.reversed, **overrides.get(name, {})}
        entries, branches = stamps(mos, values)
        for row, column, siemens in entries:
            g[index[row], index[column]] += siemens
        for a, b, farads in branches:
            _conductance(c, index, a, b, farads)
        return values
    if model == "rppd":
        _conductance(g, index, device["pins"]["a"], device["pins"]["b"], 1.0 / passive_value(device, passives))
    elif model == "cap_cmim":
        _conductance(c, index, device["pins"]["plus"], device["pins"]["minus"], passive_value(device, passives) * 1e-12)
    else:
        raise ModelError(f"{name}: device model {model!r} is not modelled")
    return None


def network(report, point, tables, overrides=None, passives=None):
    """The small-signal network of the whole block at one operating point.

    overrides maps a flat device name (XPASS.MPS) to table values that replace the looked-up ones.
    passives maps a flat rppd or cap_cmim name to its value at the corner (drawn values without it).
    The wiring table of the report, where it has one, adds each net's capacitance to VSS.
    """
    overrides = overrides or {}
    try:
        nodes = point["nodes_v"]
        devices = flatten(report)
        nets = [GROUND, *RAILS]
        for device in devices:
            for net in device["pins"].values():
                if net not in nets:
                    nets.append(net)
    except (KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"garbled sizing report ({type(error).__name__}: {error})") from None
    index = {net: position for position, net in enumerate(nets)}
    g = np.eye(len(nets)) * SHUNT_S
    c = np.zeros((len(nets), len(nets)))
    values_by_name = {}
    unknown = set(overrides) - {device["name"] for device in devices}
    if unknown:
        raise ModelError(f"overrides name devices not in the block: {sorted(unknown)}")

    for device in devices:
        try:
            values = _stamp(device, nodes, tables, overrides, index, g, c, passives)
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{device['name']}: garbled device entry ({type(error).__name__}: {error})") from None
        if values is not None:
            values_by_name[device["name"]] = values

    # Coupling between two nets of the table is counted on both, to VSS.
    for net, farads in wiring_f(report).items():
        if net not in index:
            raise ModelError(f"wiring table net {net} is not a net of the block")
        c[index[net], index[net]] += farads
    return Network(nets, g, c, values_by_name)


# LOOP GAINS

def return_ratios(net, frequencies, loops=LOOPS):
    """Tian's two injections at each loop's break, the voltage run and the current run, in one solve."""
    unknown = [loop for loop in loops if loop not in BREAKS]
    if unknown:
        raise ModelError(f"unknown loops {unknown}")
    columns = []
    for loop in loops:
        columns += [{f"V:{loop}": 1.0}, {BREAKS[loop][1]: 1.0}]
    position, solution = net.solve(frequencies, columns)
    ratios = {}
    for number, loop in enumerate(loops):
        voltage = solution[:, position[BREAKS[loop][1]], 2 * number]
        current = solution[:, position[f"V:{loop}"], 2 * number + 1] + 1.0
        closed = current - voltage
        if np.any(closed == 0):
            raise ModelError(f"{loop} loop: infinite return ratio")
        ratios[loop] = 1.0 / closed - 1.0
    return ratios


def return_ratio(net, loop, frequencies):
    return return_ratios(net, frequencies, (loop,))[loop]


def unwrap_deg(ratios):
    phases = np.degrees(np.angle(ratios))
    steps = np.diff(phases)
    steps -= 360.0 * np.round(steps / 360.0)
    return np.concatenate(([phases[0]], phases[0] + np.cumsum(steps)))


def margin(frequencies, ratios, label=""):
    """Phase margin (deg) and unity-gain frequency (Hz) of the worst falling crossing of |T| = 1."""
    frequencies = np.asarray(frequencies, dtype=float)
    ratios = np.asarray(ratios, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != ratios.shape or len(frequencies) < 2:
        raise ModelError(f"{label}: need matching frequencies and ratios, at least two")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(ratios))):
        raise ModelError(f"{label}: frequencies and ratios must be finite")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ModelError(f"{label}: frequencies must be positive and rising")
    phases = unwrap_deg(ratios)
    if abs(phases[0]) > PHASE_START_DEG:
        raise ModelError(f"{label}: phase {phases[0]:.1f} deg at {frequencies[0]:g} Hz, "
                         "not a negative-feedback loop")
    magnitudes = np.abs(ratios)
    if magnitudes[-1] >= 1:
        raise ModelError(f"{label}: |T| = {magnitudes[-1]:.3g} still at or above 1 at {frequencies[-1]:g} Hz")

    crossings = []
    for index in np.flatnonzero((magnitudes[:-1] >= 1) & (magnitudes[1:] < 1)):
        upper, lower = magnitudes[index], magnitudes[index + 1]
        if lower == 0:
            raise ModelError(f"{label}: zero |T| next to a crossing")
        # log-log interpolation, phase linear in log frequency
        share = math.log(upper) / (math.log(upper) - math.log(lower))
        low, high = math.log(frequencies[index]), math.log(frequencies[index + 1])
        frequency = math.exp(low + share * (high - low))
        phase = phases[index] + share * (phases[index + 1] - phases[index])
        crossings.append((float(180.0 + phase), frequency))
    if not crossings:
        raise ModelError(f"{label}: |T| never falls through 1")
    return min(crossings)


def lowest_pole(frequencies, ratios, label=""):
    """Frequency where |T| has fallen 3 dB below its value at the first point, on log-log lines."""
    magnitudes = np.abs(np.asarray(ratios, dtype=complex))
    level = magnitudes[0] / math.sqrt(2.0)
    below = np.flatnonzero(magnitudes <= level)
    if len(below) == 0:
        raise ModelError(f"{label}: |T| never falls 3 dB below its value at {frequencies[0]:g} Hz")
    index = int(below[0])
    # A pole within the first decade of the sweep cannot be told from a loop that starts above it.
    if frequencies[index] < 10 * frequencies[0]:
        raise ModelError(f"{label}: |T| falls 3 dB below {10 * frequencies[0]:g} Hz, too near the sweep's start")
    upper, lower = magnitudes[index - 1], magnitudes[index]
    share = math.log(upper / level) / math.log(upper / lower) if upper > lower else 1.0
    low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
    return math.exp(low + share * (high - low))


def halves(loads, margins):
    """Least margin at or below the geometric middle load and least at or above it; the middle counts in both."""
    if len(loads) != len(margins) or len(loads) < 2:
        raise ModelError(f"{len(margins)} margins for {len(loads)} loads, need two or more of each")
    middle = math.sqrt(loads[0] * loads[-1])
    near = lambda load: abs(load - middle) <= RELATIVE * middle
    light = [pm for load, pm in zip(loads, margins) if load < middle or near(load)]
    heavy = [pm for load, pm in zip(loads, margins) if load > middle or near(load)]
    return min(light), min(heavy)


# CLOSED-LOOP FIGURES

def supply_rejection(net, frequencies):
    """VOUT for 1 V on VIN, every loop closed."""
    position, solution = net.solve(frequencies, [{}], driven={"VIN": 1.0})
    return solution[:, position["VOUT"], 0]


def impedance(net, node, frequencies, opened=()):
    position, solution = net.solve(frequencies, [{node: 1.0}], opened=opened)
    return solution[:, position[node], 0]


def transimpedance(net, source, sense, frequencies):
    """Voltage at sense for 1 A injected into source, every loop closed."""
    position, solution = net.solve(frequencies, [{source: 1.0}])
    return solution[:, position[sense], 0]


def essf_impedance(net, frequencies):
    """Output impedance of the E-SSF at VG_DRV with the main loop open at its break."""
    return impedance(net, "VG_DRV", frequencies, opened=("main",))


# FULL MODEL

def _significant(value, digits=DIGITS):
    return float(f"{value:.{digits}g}")


def loop_margins(report, corner_name, points, tables, frequencies=None, passives=None):
    """Margin and unity-gain frequency of every loop at every load, the lowest pole of every loop and
    load, and the networks."""
    frequencies = log_frequencies(*LOOP_BAND_HZ) if frequencies is None else frequencies
    networks, results, poles = [], {loop: [] for loop in LOOPS}, {loop: [] for loop in LOOPS}
    for point in points:
        net = network(report, point, tables, passives=passives)
        networks.append(net)
        for loop, ratios in return_ratios(net, frequencies).items():
            label = f"{corner_name}, {point['load_a'] * 1e3:.3g} mA, {loop} loop"
            results[loop].append(margin(frequencies, ratios, label))
            poles[loop].append(lowest_pole(frequencies, ratios, label))
    return results, networks, poles


def predict_full(report, corner_name, points, tables, passives=None):
    loads = [point["load_a"] for point in points]
    results, networks, poles = loop_margins(report, corner_name, points, tables, passives=passives)
    figures = {"pole_lowest_hz": {loop: _significant(min(poles[loop])) for loop in LOOPS}}
    for loop, prefix in (("main", "pm"), ("ea", "pm_ea"), ("essf", "pm_essf")):
        light, heavy = halves(loads, [pm for pm, _ in results[loop]])
        figures[f"{prefix}_light_deg"] = _significant(light)
        figures[f"{prefix}_heavy_deg"] = _significant(heavy)
    ends = (0, len(points) - 1)
    figures["ugf_main_light_hz"] = _significant(results["main"][0][1])
    figures["ugf_main_heavy_hz"] = _significant(results["main"][-1][1])

    band = log_frequencies(*PSR_BAND_HZ)
    spot, worst, zout = [], [], []
    for end in ends:
        net = networks[end]
        spot.append(_significant(20 * math.log10(abs(supply_rejection(net, [PSR_SPOT_HZ])[0]))))
        worst.append(float(np.max(20 * np.log10(np.abs(supply_rejection(net, band))))))
        zout.append(_significant(abs(essf_impedance(net, [results["main"][end][1]])[0])))
    figures["psr_10k_db"] = spot
    figures["psr_worst_db"] = _significant(max(worst))
    figures["zout_essf_at_ugf_ohm"] = zout
    return figures


def predict(report, corner, tables):
    points = report["operating_points"][corner.name]
    if len(points) < 2:
        raise ModelError(f"{corner.name}: fewer than two operating points")
    light, heavy = points[0], points[-1]
    passives = corner_passives(report, corner.name)
    return {
        "ugf_light_model_hz": round(ugf_dominant(report, light, tables, passives), 1),
        "ugf_heavy_model_hz": round(ugf_dominant(report, heavy, tables, passives), 1),
        "gain_hf_light": round(gain_hf(report, light, tables), 4),
        "gain_hf_heavy": round(gain_hf(report, heavy, tables), 4),
        "gm_pass_light_s": pass_gm(report, light, tables),
        "gm_pass_heavy_s": pass_gm(report, heavy, tables),
        **undershoot_figures(report, points, tables, passives),
        "iq_light_ua": round((light["supply_a"] - light["load_a"]) * 1e6, 2),
        "vout_v": [round(p["nodes_v"]["VOUT"], 5) for p in points],
        **predict_full(report, corner.name, points, tables, passives),
    }
