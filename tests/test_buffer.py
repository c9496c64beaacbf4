import math

import pytest

from omegapole.ldo import buffer
from omegapole.ldo.circuit import Circuit, CircuitError, Mos, OperatingPoint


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
