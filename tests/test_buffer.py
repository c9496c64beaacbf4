import json
import math

import numpy as np
import pytest

from omegapole import chip as chips
from omegapole.ldo import buffer, size
from omegapole.ldo.circuit import Circuit, CircuitError, Mos, OperatingPoint

from conftest import ROOT


def _op(circuit, values):
    op = OperatingPoint({n: 0.0 for n in circuit.nodes})
    for device in circuit.devices:
        op.devices[device.name] = {"reversed": False, "gmb": 0.0, **values[device.name]}
    return op


# LETTER'S EQUATIONS

def test_equation_two_against_a_hand_calculation():
    # gm4 100 uS, ro4 1.5 MOhm, gm6 120 uS, gm5 130 uS, ro5 170 kOhm
    # gm4*gm6*ro4 = 1e-4 * 1.2e-4 * 1.5e6 = 0.018 S, gm5*ro5 = 22.1
    # rout = 1 / (0.018 * 22.1) = 1 / 0.3978 = 2.5138 Ohm
    assert buffer.rout_essf(100e-6, 120e-6, 1.5e6, 130e-6, 170e3) == pytest.approx(2.5138, rel=1e-4)


def test_equation_one_against_a_hand_calculation():
    # 1 / (1e-4 * 1.2e-4 * 1.5e6) = 1 / 0.018 = 55.556 Ohm
    assert buffer.rout_ssf(100e-6, 120e-6, 1.5e6) == pytest.approx(55.556, rel=1e-4)


def test_essf_to_ssf_ratio_is_gm5_ro5():
    gm5, ro5 = 90e-6, 400e3
    ratio = buffer.rout_ssf(80e-6, 200e-6, 2e6) / buffer.rout_essf(80e-6, 200e-6, 2e6, gm5, ro5)
    assert ratio == pytest.approx(gm5 * ro5, rel=1e-12)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_and_least_pick_in_either_order(order):
    values = {"tt": 12.0, "ss_hot": 27.5}
    values = {name: values[name] for name in order}
    assert buffer.worst(values) == ("ss_hot", 27.5)
    assert buffer.least(values) == ("tt", 12.0)


def test_worst_of_nothing_fails():
    with pytest.raises(buffer.BufferError):
        buffer.worst({})
    with pytest.raises(buffer.BufferError):
        buffer.least({})


# NODAL SOLUTION

def test_cascode_output_resistance_matches_the_closed_form():
    bottom = Mos("M1", "sg13_hv_nmos", "A", "G1", "VSS", "VSS", 1, 1)
    top = Mos("M2", "sg13_hv_nmos", "OUT", "G2", "A", "VSS", 1, 1)
    circuit = Circuit([bottom, top], {"VSS": 0.0, "G1": 0.8, "G2": 1.2})
    gm2, gds1, gds2, gmb2 = 100e-6, 1e-6, 2e-6, 20e-6
    op = _op(circuit, {"M1": {"gm": 80e-6, "gds": gds1},
                       "M2": {"gm": gm2, "gds": gds2, "gmb": gmb2}})
    ro1, ro2 = 1 / gds1, 1 / gds2
    expected = ro1 + ro2 + (gm2 + gmb2) * ro2 * ro1
    assert circuit.impedance(op, "OUT") == pytest.approx(expected, rel=1e-9)


def test_pmos_diode_impedance_is_one_over_gm_plus_gds():
    diode = Mos("M1", "sg13_hv_pmos", "D", "D", "VIN", "VIN", 1, 1)
    circuit = Circuit([diode], {"VIN": 3.3})
    op = _op(circuit, {"M1": {"gm": 50e-6, "gds": 1e-6}})
    assert circuit.impedance(op, "D") == pytest.approx(1 / 51e-6, rel=1e-9)


def test_impedance_at_a_fixed_node_fails():
    diode = Mos("M1", "sg13_hv_nmos", "D", "D", "VSS", "VSS", 1, 1)
    circuit = Circuit([diode], {"VSS": 0.0})
    op = _op(circuit, {"M1": {"gm": 50e-6, "gds": 1e-6}})
    with pytest.raises(CircuitError):
        circuit.impedance(op, "VSS")


def test_floating_node_makes_a_singular_matrix():
    gate_only = Mos("M1", "sg13_hv_nmos", "VSS", "G", "VSS", "VSS", 1, 1)
    circuit = Circuit([gate_only], {"VSS": 0.0})
    op = _op(circuit, {"M1": {"gm": 50e-6, "gds": 1e-6}})
    with pytest.raises(CircuitError, match="singular"):
        circuit.impedance(op, "G")


def test_saturation_margin_skips_diodes_and_flags_reversed_devices():
    diode = Mos("MD", "sg13_hv_nmos", "A", "A", "VSS", "VSS", 1, 1)
    flipped = Mos("MF", "sg13_hv_nmos", "B", "A", "C", "VSS", 1, 1)
    circuit = Circuit([diode, flipped], {"VSS": 0.0})
    op = OperatingPoint({})
    op.devices = {"MD": {"vds": 0.8, "vdss": 0.1, "reversed": False},
                  "MF": {"vds": 0.3, "vdss": 0.1, "reversed": True}}
    margins = buffer.saturation(circuit, op)
    assert list(margins) == ["MF"] and margins["MF"] == -math.inf


@pytest.mark.parametrize("order", [("MYS", "M5"), ("M5", "MYS")])
def test_saturation_just_past_the_margin_is_refused_in_either_order(order):
    margins = {"MYS": 0.120, "M5": 0.049}
    margins = {name: margins[name] for name in order}
    with pytest.raises(buffer.BufferError, match="M5 has VDS 49 mV"):
        buffer.check_saturation(margins, "ldo_essf at ss_cold")


def test_saturation_just_inside_the_margin_passes():
    assert buffer.check_saturation({"MYS": 0.120, "M5": 0.051}, "ldo_essf at ss_cold") == ("M5", 0.051)


# PREDICTION

def _ssf(gm6):
    follower = Mos("M4", "sg13_hv_pmos", "X", "IN", "OUT", "OUT", 1, 0.4)
    shunt = Mos("M6", "sg13_hv_nmos", "OUT", "X", "VSS", "VSS", 1, 3)
    sink = Mos("MXS", "sg13_hv_nmos", "X", "NB", "VSS", "VSS", 1, 1)
    top = Mos("MT", "sg13_hv_pmos", "OUT", "PB", "VIN", "VIN", 1, 1)
    circuit = Circuit([follower, shunt, sink, top], {"VIN": 3.3, "VSS": 0.0, "IN": 1.8, "NB": 0.8, "PB": 2.5})
    op = _op(circuit, {"M4": {"gm": 110e-6, "gds": 1 / 1.36e6}, "M6": {"gm": gm6, "gds": 1e-6},
                       "MXS": {"gm": 20e-6, "gds": 1e-8}, "MT": {"gm": 40e-6, "gds": 1e-7}})
    return circuit, op


def test_prediction_reports_the_positive_resistance():
    circuit, op = _ssf(43e-6)
    figures = buffer.predict("ldo_ssf", circuit, op)
    assert figures["rout_full_ohm"] == pytest.approx(float(circuit.impedance(op, "OUT")), rel=1e-12)
    assert figures["rout_full_ohm"] == pytest.approx(figures["rout_eq_ohm"], rel=0.05)
    assert figures["rout_eq_ohm"] == pytest.approx(1 / (110e-6 * 43e-6 * 1.36e6), rel=1e-12)


def test_negated_gate_stamp_is_refused():
    # M6's gate stamp with the wrong sign turns the shunt feedback positive
    circuit, op = _ssf(-43e-6)
    assert circuit.impedance(op, "OUT") < 0
    with pytest.raises(buffer.BufferError, match="ldo_ssf: .* output resistance of -"):
        buffer.predict("ldo_ssf", circuit, op)


# FULL-LOAD BIAS

def _regulator(units=(2.7e-6, 43e-6), loads=(1e-4, 5e-3), crossovers=(3.6e6, 26e6)):
    points = [{"load_a": loads[0], "unit_a": units[0]}, {"load_a": 7e-4, "unit_a": 8e-6},
              {"load_a": loads[1], "unit_a": units[1]}]
    return {"operating_points": {"tt": points},
            "predictions": {"tt": {"ugf_light_model_hz": crossovers[0], "ugf_heavy_model_hz": crossovers[1]}}}


def test_full_load_bias_is_the_unit_ratio_between_the_load_ends():
    figures = buffer.regulator_figures(_regulator(), 5e-6, (1e-4, 5e-3))
    # 43 / 2.7 = 15.9259, times 5 uA = 79.63 uA
    assert figures["unit_ratio"] == pytest.approx(15.9259, abs=1e-4)
    assert figures["full_load_ibias_a"] == 7.963e-05
    assert (figures["crossover_light_hz"], figures["crossover_heavy_hz"]) == (3.6e6, 26e6)


def test_full_load_bias_takes_the_ends_of_the_sweep_not_its_middle():
    report = _regulator()
    report["operating_points"]["tt"][1]["unit_a"] = 100e-6
    assert buffer.regulator_figures(report, 5e-6, (1e-4, 5e-3))["unit_ratio"] == pytest.approx(15.9259, abs=1e-4)


@pytest.mark.parametrize("loads", [(5e-3, 1e-4), (1e-4, 4.9e-3), (1.01e-4, 5e-3)])
def test_full_load_bias_from_other_load_ends_is_refused(loads):
    with pytest.raises(buffer.BufferError, match="loads run from"):
        buffer.regulator_figures(_regulator(loads=loads), 5e-6, (1e-4, 5e-3))


@pytest.mark.parametrize("units", [(0.0, 43e-6), (2.7e-6, -1.0), (2.7e-6, math.nan), (True, 43e-6), ("2.7e-6", 43e-6)])
def test_full_load_bias_from_a_garbled_unit_current_is_refused(units):
    with pytest.raises(buffer.BufferError, match="unit_a"):
        buffer.regulator_figures(_regulator(units=units), 5e-6, (1e-4, 5e-3))


@pytest.mark.parametrize("crossovers", [(0.0, 26e6), (3.6e6, math.inf), (3.6e6, None)])
def test_full_load_bias_from_a_garbled_crossover_is_refused(crossovers):
    with pytest.raises(buffer.BufferError, match="ugf_"):
        buffer.regulator_figures(_regulator(crossovers=crossovers), 5e-6, (1e-4, 5e-3))


@pytest.mark.parametrize("path", [("operating_points",), ("predictions",), ("operating_points", "tt"),
                                  ("predictions", "tt", "ugf_heavy_model_hz")])
def test_full_load_bias_from_an_incomplete_report_is_refused(path):
    report = _regulator()
    parent = report
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(buffer.BufferError, match="no usable tt"):
        buffer.regulator_figures(report, 5e-6, (1e-4, 5e-3))


def test_full_load_bias_from_an_empty_sweep_is_refused():
    report = _regulator()
    report["operating_points"]["tt"] = []
    with pytest.raises(buffer.BufferError, match="no usable tt"):
        buffer.regulator_figures(report, 5e-6, (1e-4, 5e-3))


def _margin_op(margins, reversed_=()):
    devices = [Mos(name, "sg13_hv_nmos", "D" + name, "G", "VSS", "VSS", 1, 1) for name in margins]
    circuit = Circuit(devices, {"VSS": 0.0, "G": 1.0})
    op = OperatingPoint({})
    op.devices = {name: {"vds": 0.5 + margin, "vdss": 0.5, "reversed": name in reversed_}
                  for name, margin in margins.items()}
    return circuit, op


@pytest.mark.parametrize("order", [("MYC", "MT"), ("MT", "MYC")])
def test_full_load_margin_records_the_least_in_either_order_without_refusing(order):
    margins = {"MYC": -0.96, "MT": 0.2}
    circuit, op = _margin_op({name: margins[name] for name in order})
    assert buffer.full_load_margin(circuit, op) == {"device": "MYC", "margin_v": -0.96, "reversed": False,
                                                    "below_limit": True}


@pytest.mark.parametrize("margin, below", [(0.049, True), (0.051, False)])
def test_full_load_margin_flags_a_point_just_past_the_limit(margin, below):
    circuit, op = _margin_op({"M5": margin, "MYS": 0.3})
    assert buffer.full_load_margin(circuit, op)["below_limit"] is below


def test_full_load_margin_of_a_reversed_device_is_not_a_number():
    circuit, op = _margin_op({"M5": 0.3, "MYS": 0.3}, reversed_=("MYS",))
    entry = buffer.full_load_margin(circuit, op)
    assert entry == {"device": "MYS", "margin_v": None, "reversed": True, "below_limit": True}


# IMPEDANCE AT A FREQUENCY

class _GateTable:
    """Stands in for the PMOS table: fixed gate capacitances, read only at the table's first VDS."""
    vds = np.array([0.05, 0.1])

    def at(self, w_um, l_um, vgs, vds, vsb):
        assert vds == 0.05 and vsb == 0.0
        return {"id": 0.0, "gm": 0.0, "gds": 0.0, "gmb": 0.0, "cgs": 2e-13, "cgd": 1.5e-13, "cgb": 0.5e-13,
                "cjd": 1e-12, "cjs": 1e-12}


def test_impedance_at_a_frequency_includes_the_gate_load():
    # 100 uS on OUT in parallel with 0.4 pF of gate: |Z| = 1 / |1e-4 + j 2 pi 100 MHz 0.4 pF|
    # = 1 / |1e-4 + j 2.513e-4| = 1 / 2.705e-4 = 3697 Ohm
    diode = Mos("M1", "sg13_hv_pmos", "OUT", "OUT", "VIN", "VIN", 1, 1)
    circuit = Circuit([diode], {"VIN": 3.3})
    op = OperatingPoint({"VIN": 3.3, "OUT": 2.5})
    op.devices = {"M1": {"gm": 99e-6, "gds": 1e-6, "gmb": 0.0, "reversed": False,
                         "cgs": 0.0, "cgd": 0.0, "cgb": 0.0, "cjd": 0.0, "cjs": 0.0}}
    z = buffer.zout(circuit, op, {"pmos": _GateTable()}, 100e6)
    assert z == pytest.approx(1 / abs(complex(1e-4, 2 * math.pi * 100e6 * 0.4e-12)), rel=1e-9)
    assert z == pytest.approx(3697, rel=1e-3)
    # the circuit handed in is left as it was
    assert [device.name for device in circuit.devices] == ["M1"] and "XLOAD" not in op.devices


# COMMITTED REPORTS

@pytest.mark.parametrize("cell", ["ldo_essf", "ldo_ssf"])
def test_committed_buffer_reports_follow_the_regulator_report(cell):
    # 'omegapole size' writes the buffers before the regulator, so a change of the block needs a second run
    sizing = json.loads((ROOT / "sizing" / f"{cell}.json").read_text())
    block = json.loads((ROOT / "sizing" / "ldo.json").read_text())
    fresh = buffer.regulator_figures(block, sizing["bench"]["ibias_a"], (1e-4, 5e-3))
    assert {key: value for key, value in sizing["bench"]["regulator"].items() if key != "source"} == fresh


@pytest.mark.parametrize("cell", ["ldo_essf", "ldo_ssf"])
def test_committed_full_load_margins_match_their_flags(cell):
    sizing = json.loads((ROOT / "sizing" / f"{cell}.json").read_text())
    assert set(sizing["saturation_full_load"]) == set(sizing["predictions"])
    for corner, entry in sizing["saturation_full_load"].items():
        assert entry["below_limit"] == (entry["reversed"] or entry["margin_v"] < buffer.SATURATION_MARGIN), corner
        for name in ("rout_eq_heavy_ohm", "rout_full_heavy_ohm", "zout_fc_light_ohm", "zout_fc_heavy_ohm"):
            assert sizing["predictions"][corner][name] > 0, (corner, name)


def test_full_load_solution_reproduces_the_committed_report(table_root):
    uc1 = chips.load(ROOT / "chips" / "uc1.toml", ROOT)
    sizing = json.loads((ROOT / "sizing" / "ldo_essf.json").read_text())
    devices = [Mos.from_json(entry) for entry in sizing["devices"]]
    conditions = sizing["bench"]
    units = (conditions["reference_nmos"]["w_um"], conditions["reference_pmos"]["w_um"])
    corner = uc1.corner("tt")
    tables = size.corner_tables(corner, table_root)
    _, light = buffer.solve_bench(devices, conditions, units, 1.0, uc1.ibias, corner.vin, tables)
    circuit, op = buffer.solve_full_load(devices, conditions, units, 1.0, uc1.ibias, corner.vin, tables, light)
    assert [amps for amps, _, _ in circuit.sources] == [conditions["regulator"]["full_load_ibias_a"]] * 2
    for node, value in sizing["predictions"]["tt"]["nodes_heavy_v"].items():
        assert op[node] == pytest.approx(value, abs=1e-3), node
