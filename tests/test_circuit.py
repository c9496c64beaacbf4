import pytest

from omegapole import gmid
from omegapole.ldo.circuit import Circuit, CircuitError, Mos


@pytest.fixture(scope="module")
def tables(table_root):
    return {kind: gmid.load(kind, "tt", 27, table_root) for kind in ("nmos", "pmos")}


def _diode(amps):
    diode = Mos("MD", "sg13_hv_nmos", "A", "A", "VSS", "VSS", 5.0, 1.0)
    return Circuit([diode], {"VIN": 3.3, "VSS": 0.0}, [(amps, "VIN", "A")])


def test_diode_settles_at_its_current(tables):
    op = _diode(10e-6).solve(tables, {"A": 0.8})
    assert op.devices["MD"]["id"] == pytest.approx(10e-6, rel=1e-5)
    assert 0.3 < op["A"] < 1.5


def test_current_the_diode_cannot_carry_does_not_converge(tables):
    # 1 A is far above what a 5 um device carries at the top of the table
    with pytest.raises(CircuitError, match="did not converge"):
        _diode(1.0).solve(tables, {"A": 0.8})


def test_missing_start_voltage_names_the_node(tables):
    follower = Mos("M1", "sg13_hv_nmos", "VIN", "A", "B", "VSS", 5.0, 1.0)
    diode = Mos("MD", "sg13_hv_nmos", "A", "A", "VSS", "VSS", 5.0, 1.0)
    circuit = Circuit([diode, follower], {"VIN": 3.3, "VSS": 0.0}, [(10e-6, "VIN", "A"), (10e-6, "B", "VSS")])
    with pytest.raises(CircuitError, match=r"no starting voltage for nodes \['B'\]"):
        circuit.solve(tables, {"A": 0.8})
