import dataclasses
import math
from dataclasses import dataclass

from omegapole.ldo.circuit import Circuit, CircuitError, Mos, OperatingPoint

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
SATURATION_MARGIN = 0.05          # VDS above VDSsat, every device at every corner
FINGER_MAX_UM = 5.0
FINGER_MIN_UM = 2.0               # narrower fingers leave the tables' 5 um width behind
WIDTH_GRID_UM = 0.05


class BufferError(Exception):
    pass


# LETTER'S EQUATIONS

def rout_ssf(gm4, gm6, ro4):
    """Equation (1) of the 312 ps letter, plain SSF."""
    return 1.0 / (gm4 * gm6 * ro4)


def rout_essf(gm4, gm6, ro4, gm5, ro5):
    """Equation (2) of the 312 ps letter, E-SSF."""
    return 1.0 / (gm4 * gm6 * ro4 * gm5 * ro5)


def worst(values):
    """The corner with the largest value, and the value."""
    if not values:
        raise BufferError("no corner to choose from")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def least(values):
    """The corner with the smallest value, and the value."""
    if not values:
        raise BufferError("no corner to choose from")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


# DESIGN CHOICES

@dataclass(frozen=True)
class Choices:
    mirror_l_um: float = 1.0
    mirror_gm_id: float = 10.0
    follower_gm_id: float = 12.0      # M4
    follower_l_um: float = 0.4
    common_gate_gm_id: float = 12.0   # M5
    common_gate_l_um: float = 1.0
    shunt_gm_id: float = 4.0          # M6, also sets X
    shunt_l_um: float = 3.0
    cascode_gm_id: float = 12.0
    nmos_cascode_l_um: float = 1.0
    pmos_cascode_l_um: float = 1.0
    bias_l_um: float = 2.0
    cascode_headroom: float = 0.12    # bottom device VDS above its VDSsat
    drive_drop_v: float = 1.5         # VIN - IN in the bench
    follower_units: int = 2           # I4 in IBIAS units
    common_gate_units: int = 2        # I5, the X source
    top_units: int = 4                # source into OUT


def _fingers(width_um):
    count = unit_fingers(width_um)
    finger = max(WIDTH_GRID_UM * round(width_um / count / WIDTH_GRID_UM), FINGER_MIN_UM)
    return count, round(finger * count, 4)


def unit_fingers(width_um):
    return max(1, min(math.ceil(width_um / FINGER_MAX_UM - 1e-9), math.floor(width_um / FINGER_MIN_UM + 1e-9)))


def _width(current, id_per_um):
    return current / id_per_um


class Sizer:
    """Sizes both buffers at the typical corner from the gm/ID tables."""

    def __init__(self, chip, tables, choices=Choices()):
        self.chip, self.tables, self.choices = chip, tables, choices
        self.unit = chip.ibias
        self.vin = chip.vin_typ
        self.unit_widths = self._unit_widths()

        # gates of the reference diodes: NB above VSS, PB as VSG below VIN
        wn, wp = self.unit_widths
        self.nb_v = tables["nmos"].vgs_for(self.unit, wn, choices.mirror_l_um, 0.8, 0.0)
        self.pb_vsg = tables["pmos"].vgs_for(self.unit, wp, choices.mirror_l_um, 0.9, 0.0)

    def _device(self, name, model, pins, width_um, l_um, ng=None):
        if ng is None:
            ng, width_um = _fingers(width_um)
        d, g, s, b = pins
        return Mos(name, model, d, g, s, b, round(width_um, 4), l_um, ng)

    def _at_gmid(self, model, gm_id, l_um, vds, vsb):
        kind = "nmos" if model == NMOS else "pmos"
        return self.tables[kind].at_gmid(gm_id, l_um, vds, vsb)

    def _unit_widths(self):
        c = self.choices
        nmos = self._at_gmid(NMOS, c.mirror_gm_id, c.mirror_l_um, 0.8, 0.0)
        pmos = self._at_gmid(PMOS, c.mirror_gm_id, c.mirror_l_um, 0.9, 0.0)
        return _fingers(_width(self.unit, nmos["id_w"]))[1], _fingers(_width(self.unit, pmos["id_w"]))[1]

    def units(self):
        return self.unit_widths

    def _mirror(self, name, model, pins, units, unit_width):
        fingers = unit_fingers(unit_width)
        return self._device(name, model, pins, unit_width * units, self.choices.mirror_l_um, ng=units * fingers)

    def _sized(self, name, model, pins, current, gm_id, l_um, vds, vsb):
        point = self._at_gmid(model, gm_id, l_um, vds, vsb)
        return self._device(name, model, pins, _width(current, point["id_w"]), l_um)

    def _bias_diode(self, name, model, pins, current, vgs):
        """Diode that sits at vgs with the given current: as wide as bias_l_um allows, else one finger
        of FINGER_MIN_UM with the length found by bisection."""
        table = self.tables["nmos" if model == NMOS else "pmos"]
        width = current / table.at(1.0, self.choices.bias_l_um, vgs, vgs, 0.0)["id"]
        if width >= FINGER_MIN_UM:
            return self._device(name, model, pins, width, self.choices.bias_l_um)
        drop = lambda l_um: table.vgs_for(current, FINGER_MIN_UM, l_um, vgs, 0.0) - vgs
        short, long = self.choices.bias_l_um, float(table.lengths[-1])
        if drop(long) < 0:
            raise BufferError(f"{name}: a diode of L up to {long} um stays below {vgs:.3f} V at {current * 1e6:.1f} uA")
        for _ in range(40):
            middle = 0.5 * (short + long)
            short, long = (middle, long) if drop(middle) < 0 else (short, middle)
        return self._device(name, model, pins, FINGER_MIN_UM, round(long, 2), ng=1)

    def _start(self, voltages):
        """Design voltages as the solver's start, each against the rail it sits near so that it follows VIN."""
        voltages = dict(voltages, NB=self.nb_v, PB=self.vin - self.pb_vsg)
        return {node: ["VSS", round(v, 4)] if v < self.vin / 2 else ["VIN", round(v - self.vin, 4)]
                for node, v in voltages.items()}

    def _vgs(self, device, current, vds, vsb):
        return self.tables[device.kind].vgs_for(current, device.w_um, device.l_um, vds, vsb)

    # NMOS CASCODE BIAS

    def _nmos_cascode(self, bottom, cascode, current, top_node_v):
        """Gate voltage of an NMOS cascode that leaves the bottom device cascode_headroom above VDSsat."""
        vdsat = self.tables["nmos"].at(bottom.w_um, bottom.l_um, self.nb_v, 0.3, 0.0)["vdss"]
        foot = vdsat + self.choices.cascode_headroom
        return foot, foot + self._vgs(cascode, current, top_node_v - foot, foot)

    def _pmos_cascode(self, bottom, cascode, current, top_node_v):
        vdsat = self.tables["pmos"].at(bottom.w_um, bottom.l_um, self.pb_vsg, 0.3, 0.0)["vdss"]
        foot = vdsat + self.choices.cascode_headroom          # VSD of the bottom device
        head = self.vin - foot
        return head, head - self._vgs(cascode, current, head - top_node_v, foot)

    # CELLS

    def essf(self):
        c, u = self.choices, self.unit
        wn, wp = self.units()
        i4, i5, itop = c.follower_units * u, c.common_gate_units * u, c.top_units * u
        iy, i6 = i4 + i5, itop - i4

        out_v = self.vin - c.drive_drop_v + 0.8
        m4 = self._sized("M4", PMOS, ("Y", "IN", "OUT", "OUT"), i4, c.follower_gm_id, c.follower_l_um, 1.8, 0.0)
        m6 = self._sized("M6", NMOS, ("OUT", "X", "VSS", "VSS"), i6, c.shunt_gm_id, c.shunt_l_um, out_v, 0.0)
        x_v = self._vgs(m6, i6, out_v, 0.0)
        m5 = self._sized("M5", NMOS, ("X_DRV", "VB", "Y", "VSS"), i5, c.common_gate_gm_id, c.common_gate_l_um, 0.35, 0.5)
        myc = self._sized("MYC", NMOS, ("Y", "NC", "YC", "VSS"), iy, c.cascode_gm_id, c.nmos_cascode_l_um, 0.35, 0.25)
        mys = self._mirror("MYS", NMOS, ("YC", "NB", "VSS", "VSS"), c.follower_units + c.common_gate_units, wn)
        mxc = self._sized("MXC", PMOS, ("X_DRV", "PC", "XC", "VIN"), i5, c.cascode_gm_id, c.pmos_cascode_l_um, 1.5, 0.3)
        mxs = self._mirror("MXS", PMOS, ("XC", "PB", "VIN", "VIN"), c.common_gate_units, wp)
        mt = self._mirror("MT", PMOS, ("OUT", "PB", "VIN", "VIN"), c.top_units, wp)

        # Y sits midway between the Y sink's floor and M5's ceiling
        yc_v, nc_v = self._nmos_cascode(mys, myc, iy, 0.6)
        myc_vdsat = self.tables["nmos"].at(myc.w_um, myc.l_um, nc_v - yc_v, 0.4, yc_v)["vdss"]
        y_floor = yc_v + myc_vdsat + c.cascode_headroom
        m5_vdsat = self.tables["nmos"].at(m5.w_um, m5.l_um, 0.75, 0.4, 0.5)["vdss"]
        y_ceiling = x_v - m5_vdsat - c.cascode_headroom
        if y_ceiling <= y_floor:
            raise BufferError(f"E-SSF: no room for Y between {y_floor:.3f} and {y_ceiling:.3f} V")
        y_v = 0.5 * (y_floor + y_ceiling)
        vb = round(y_v + self._vgs(m5, i5, x_v - y_v, y_v), 2)

        xc_v, pc_v = self._pmos_cascode(mxs, mxc, i5, x_v)
        mnc = self._bias_diode("MNC", NMOS, ("NC", "NC", "VSS", "VSS"), u, nc_v)
        mncp = self._mirror("MNCP", PMOS, ("NC", "PB", "VIN", "VIN"), 1, wp)
        mpc = self._bias_diode("MPC", PMOS, ("PC", "PC", "VIN", "VIN"), u, self.vin - pc_v)
        mpcn = self._mirror("MPCN", NMOS, ("PC", "NB", "VSS", "VSS"), 1, wn)

        devices = [mt, mxs, mxc, mpc, mpcn, mncp, mnc, m4, m5, mys, myc, m6]
        start = self._start({"OUT": out_v, "X": x_v, "Y": y_v, "YC": yc_v, "NC": nc_v, "XC": xc_v, "PC": pc_v})
        return devices, {"vb_v": vb, "drive_drop_v": c.drive_drop_v, "start": start}

    def ssf(self):
        c, u = self.choices, self.unit
        wn, wp = self.units()
        i4, itop = c.follower_units * u, c.top_units * u
        i6 = itop - i4

        out_v = self.vin - c.drive_drop_v + 0.8
        m4 = self._sized("M4", PMOS, ("X", "IN", "OUT", "OUT"), i4, c.follower_gm_id, c.follower_l_um, 1.6, 0.0)
        m6 = self._sized("M6", NMOS, ("OUT", "X", "VSS", "VSS"), i6, c.shunt_gm_id, c.shunt_l_um, out_v, 0.0)
        x_v = self._vgs(m6, i6, out_v, 0.0)
        mxc = self._sized("MXC", NMOS, ("X", "NC", "XC", "VSS"), i4, c.cascode_gm_id, c.nmos_cascode_l_um, 0.4, 0.25)
        mxs = self._mirror("MXS", NMOS, ("XC", "NB", "VSS", "VSS"), c.follower_units, wn)
        mt = self._mirror("MT", PMOS, ("OUT", "PB", "VIN", "VIN"), c.top_units, wp)
        xc_v, nc_v = self._nmos_cascode(mxs, mxc, i4, x_v)
        mnc = self._bias_diode("MNC", NMOS, ("NC", "NC", "VSS", "VSS"), u, nc_v)
        mncp = self._mirror("MNCP", PMOS, ("NC", "PB", "VIN", "VIN"), 1, wp)
        devices = [mt, m4, mxs, mxc, mncp, mnc, m6]
        start = self._start({"OUT": out_v, "X": x_v, "XC": xc_v, "NC": nc_v})
        return devices, {"drive_drop_v": c.drive_drop_v, "start": start}


# BENCH AND PREDICTION

GATE_LOAD = {"w_um": 250.0, "l_um": 0.4, "ng": 25}     # MP's size


# The E-SSF loop breaks at X: X_DRV (drains of M5 and the X source) and X (gate of M6) are
# separate ports, which every bench but the loop bench joins.
JOINED = {"X_DRV": "X"}


def bench_circuit(devices, conditions, unit_widths, mirror_l_um, ibias, vin):
    """The isolated buffer as its bench drives it: ideal IBIAS references into unit diodes."""
    wn, wp = unit_widths
    devices = [dataclasses.replace(device, **{pin: JOINED.get(getattr(device, pin), getattr(device, pin))
                                               for pin in "dgsb"}) for device in devices]
    reference = [Mos("XREFN", NMOS, "NB", "NB", "VSS", "VSS", wn, mirror_l_um, unit_fingers(wn)),
                 Mos("XREFP", PMOS, "PB", "PB", "VIN", "VIN", wp, mirror_l_um, unit_fingers(wp))]
    fixed = {"VIN": vin, "VSS": 0.0, "IN": vin - conditions["drive_drop_v"]}
    if "vb_v" in conditions:
        fixed["VB"] = conditions["vb_v"]
    sources = [(ibias, "VIN", "NB"), (ibias, "PB", "VSS")]
    return Circuit(list(devices) + reference, fixed, sources)


def _guess(circuit, vin, conditions):
    start = conditions["start"]
    missing = [node for node in circuit.nodes if node not in start]
    if missing:
        raise BufferError(f"no starting voltage for {missing}")
    return {node: (vin if start[node][0] == "VIN" else 0.0) + start[node][1] for node in circuit.nodes}


def solve_bench(devices, conditions, unit_widths, mirror_l_um, ibias, vin, tables):
    circuit = bench_circuit(devices, conditions, unit_widths, mirror_l_um, ibias, vin)
    return circuit, circuit.solve(tables, _guess(circuit, vin, conditions))


def saturation(circuit, op):
    """VDS - VDSsat of every device that is not a diode."""
    margins = {}
    for device in circuit.devices:
        if device.d == device.g:
            continue
        point = op.devices[device.name]
        if point["reversed"]:
            margins[device.name] = -math.inf
        else:
            margins[device.name] = point["vds"] - point["vdss"]
    return margins


def check_saturation(margins, where):
    """The device with the least margin; a sizing below SATURATION_MARGIN is refused."""
    name, margin = least(margins)
    if margin < SATURATION_MARGIN:
        raise BufferError(f"{where}: {name} has VDS {margin * 1e3:.0f} mV above VDSsat, "
                          f"below the {SATURATION_MARGIN * 1e3:.0f} mV the sizing needs")
    return name, margin


def predict(cell, circuit, op):
    m4, m6 = op.devices["M4"], op.devices["M6"]
    ro4 = 1.0 / m4["gds"]
    if cell == "ldo_essf":
        m5 = op.devices["M5"]
        letter = rout_essf(m4["gm"], m6["gm"], ro4, m5["gm"], 1.0 / m5["gds"])
    else:
        letter = rout_ssf(m4["gm"], m6["gm"], ro4)
    # The signed DC value is kept so that a sign error in the small-signal model shows.
    full = complex(circuit.impedance(op, "OUT")).real
    if not (math.isfinite(full) and full > 0):
        raise BufferError(f"{cell}: the small-signal model gives an output resistance of {full:.4g} ohm, "
                          f"which must be positive")
    figures = {"rout_eq_ohm": letter, "rout_full_ohm": full,
               "gm4_s": m4["gm"], "ro4_ohm": ro4, "gm6_s": m6["gm"]}
    if cell == "ldo_essf":
        figures |= {"gm5_s": op.devices["M5"]["gm"], "ro5_ohm": 1.0 / op.devices["M5"]["gds"],
                    "gmb5_s": op.devices["M5"]["gmb"]}
    return figures


# FULL-LOAD BIAS

FULL_LOAD_STEPS = 8               # geometric steps of IBIAS from the light-load solution


def _positive(value, what):
    # bool is an int to Python
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise BufferError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def regulator_figures(report, ibias, loads, corner="tt"):
    """IBIAS scaled by the rise of the regulator's adaptive unit from the lightest to the heaviest load
    at one corner, and the main loop's crossover at both ends, from the regulator's sizing report."""
    try:
        points = report["operating_points"][corner]
        light, heavy = points[0], points[-1]
        ends = (light["load_a"], heavy["load_a"])
        units = (light["unit_a"], heavy["unit_a"])
        figures = report["predictions"][corner]
        crossovers = (figures["ugf_light_model_hz"], figures["ugf_heavy_model_hz"])
    except (KeyError, IndexError, TypeError) as error:
        raise BufferError(f"the regulator's report has no usable {corner} operating points and crossovers "
                          f"({type(error).__name__}: {error})") from None
    for load, expected in zip(ends, loads):
        if not math.isclose(_positive(load, "load_a"), expected, rel_tol=1e-6):
            raise BufferError(f"the regulator's {corner} loads run from {ends[0]:g} to {ends[-1]:g} A, "
                              f"not from {loads[0]:g} to {loads[-1]:g} A")
    ratio = _positive(units[1], "unit_a at the heaviest load") / _positive(units[0], "unit_a at the lightest load")
    light_hz, heavy_hz = (_positive(value, name) for value, name in
                          zip(crossovers, ("ugf_light_model_hz", "ugf_heavy_model_hz")))
    return {"unit_ratio": round(ratio, 4), "full_load_ibias_a": float(f"{ibias * ratio:.4g}"),
            "crossover_light_hz": float(f"{light_hz:.6g}"), "crossover_heavy_hz": float(f"{heavy_hz:.6g}")}


def solve_full_load(devices, conditions, unit_widths, mirror_l_um, ibias, vin, tables, light_op):
    """The bench at the full-load IBIAS, reached in geometric steps from the light-load solution."""
    target = conditions["regulator"]["full_load_ibias_a"]
    guess = dict(light_op.voltages)
    for step in range(1, FULL_LOAD_STEPS + 1):
        current = target if step == FULL_LOAD_STEPS else ibias * (target / ibias) ** (step / FULL_LOAD_STEPS)
        circuit = bench_circuit(devices, conditions, unit_widths, mirror_l_um, current, vin)
        op = circuit.solve(tables, guess)
        guess = op.voltages
    return circuit, op


def full_load_margin(circuit, op):
    """The least VDS - VDSsat at the full-load bias, recorded and never refused: the cells are sized
    for the light-load bias."""
    name, margin = least(saturation(circuit, op))
    entry = {"device": name, "margin_v": round(margin, 4) if math.isfinite(margin) else None,
             "reversed": not math.isfinite(margin)}
    entry["below_limit"] = entry["reversed"] or margin < SATURATION_MARGIN
    return entry


# IMPEDANCE AT A FREQUENCY

def gate_loaded(circuit, op, tables):
    """The bench circuit with the gate of MP on OUT, as the bench loads it. Drain, source and bulk of
    the load sit on VIN, so only its gate capacitance enters the admittance matrix."""
    load = Mos("XLOAD", PMOS, "VIN", "OUT", "VIN", "VIN", GATE_LOAD["w_um"], GATE_LOAD["l_um"], GATE_LOAD["ng"])
    table = tables["pmos"]
    vsg = op["VIN"] - op["OUT"]
    # The load sits at VDS = 0, below the table's first VDS, so the capacitances are read there instead.
    values = table.at(load.w_um, load.l_um, vsg, float(table.vds[0]), 0.0)
    devices = dict(op.devices, XLOAD={"vgs": vsg, "vds": 0.0, "vsb": 0.0, "reversed": False, **values})
    return Circuit(circuit.devices + [load], circuit.fixed, circuit.sources), OperatingPoint(op.voltages, devices)


def zout(circuit, op, tables, frequency):
    """|Z| at OUT at one frequency, device capacitances and the gate load included."""
    loaded, loaded_op = gate_loaded(circuit, op, tables)
    value = abs(complex(loaded.impedance(loaded_op, "OUT", frequency, with_caps=True)))
    if not (math.isfinite(value) and value > 0):
        raise BufferError(f"the small-signal model gives |Z| = {value:.4g} ohm at {frequency:.4g} Hz")
    return value
