import json
import re

import pytest

from omegapole import chip as chips
from omegapole import spice
from omegapole.emit import bench
from omegapole.kit import Kit
from omegapole.ldo import buffer, size

from conftest import ROOT


def _sizing(cell):
    return json.loads((ROOT / "sizing" / f"{cell}.json").read_text())


def _model(cell, corner, table_root):
    uc1 = chips.load(ROOT / "chips" / "uc1.toml", ROOT)
    sizing = _sizing(cell)
    devices = [buffer.Mos.from_json(entry) for entry in sizing["devices"]]
    conditions = sizing["bench"]
    units = (conditions["reference_nmos"]["w_um"], conditions["reference_pmos"]["w_um"])
    tables = size.corner_tables(uc1.corner(corner), table_root)
    circuit, op = buffer.solve_bench(devices, conditions, units, conditions["reference_nmos"]["l_um"],
                                     uc1.ibias, uc1.corner(corner).vin, tables)
    return uc1.corner(corner), sizing, circuit, op


def _bench_body(cell, vin):
    """The emitted bench with its supply filled in and its own analysis taken out."""
    deck = bench.rout_deck(_sizing(cell), "test")
    body = [line for line in deck.splitlines()[1:] if not line.startswith((".ac", ".meas", ".end"))]
    netlist = (ROOT / "netlist" / f"{cell}.spice").read_text()
    return netlist + "\n" + "\n".join(body).replace("{vdd}", str(vin))


@pytest.mark.parametrize("cell", ["ldo_essf", "ldo_ssf"])
@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_table_operating_point_matches_ngspice(cell, corner_name, table_root, tmp_path):
    corner, sizing, circuit, op = _model(cell, corner_name, table_root)
    body = _bench_body(cell, corner.vin)
    names = [f"xdut.x{d['name'].lower()}" for d in sizing["devices"]]
    paths = {name: f"n.{name}.n{d['model']}" for name, d in zip(names, sizing["devices"])}
    direct = spice.operating_point(body, Kit("ihp-sg13g2"), corner.process, corner.temp,
                                   devices=paths, params=("ids",), folder=tmp_path)
    for node in circuit.nodes:
        spice_name = node.lower() if node in sizing["ports"] else f"xdut.{node.lower()}"
        assert op[node] == pytest.approx(direct.nodes[spice_name], abs=0.015), node
    for name, entry in zip(names, sizing["devices"]):
        model_current = abs(op.devices[entry["name"]]["id"])
        assert model_current == pytest.approx(abs(direct.devices[name]["ids"]), rel=0.02), entry["name"]


@pytest.mark.parametrize("cell", ["ldo_essf", "ldo_ssf"])
def test_full_expression_matches_ngspice_ac(cell, table_root, tmp_path):
    corner, sizing, circuit, op = _model(cell, "tt", table_root)
    kit = Kit("ihp-sg13g2")
    deck = "\n".join(["* output impedance", *kit.lib_lines("tt"), _bench_body(cell, corner.vin), ".temp 27",
                      ".control", "ac lin 1 100 100", "set wr_vecnames", "set wr_singlescale",
                      "wrdata zout.txt real(v(out)) imag(v(out))", ".endc", ".end"])
    result = spice.run(deck, kit, tmp_path, outputs=("zout.txt",))
    data = spice.read_wrdata(result.outputs["zout.txt"])
    real, imaginary = (float(values[0]) for name, values in data.items() if name != "frequency")
    # the bench reads the real part; at 100 Hz it equals the magnitude
    assert abs(complex(real, imaginary)) == pytest.approx(real, rel=1e-3)
    model = float(abs(circuit.impedance(op, "OUT")))
    assert model == pytest.approx(real, rel=0.10)
    # the report holds six significant digits
    assert sizing["predictions"]["tt"]["rout_full_ohm"] == pytest.approx(model, rel=1e-5)


def test_sizing_reproduces_the_committed_reports(table_root, tmp_path):
    uc1 = chips.load(ROOT / "chips" / "uc1.toml", ROOT)
    size.size_buffers(uc1, "chips/uc1.toml", table_root, tmp_path)
    for cell in ("ldo_essf", "ldo_ssf"):
        fresh = json.loads((tmp_path / f"{cell}.json").read_text())
        committed = _sizing(cell)
        assert fresh["devices"] == committed["devices"]
        assert {k: v for k, v in fresh["bench"].items() if k != "start"} == \
               {k: v for k, v in committed["bench"].items() if k != "start"}
        for corner, figures in committed["predictions"].items():
            assert fresh["predictions"][corner]["rout_eq_ohm"] == pytest.approx(figures["rout_eq_ohm"], rel=1e-3)


def test_a_bias_that_starves_m5_is_refused(table_root):
    uc1 = chips.load(ROOT / "chips" / "uc1.toml", ROOT)
    sizing = _sizing("ldo_essf")
    devices = [buffer.Mos.from_json(entry) for entry in sizing["devices"]]
    conditions = dict(sizing["bench"], vb_v=sizing["bench"]["vb_v"] + 0.2)
    sizer = buffer.Sizer(uc1, size.corner_tables(uc1.corner("tt"), table_root))
    with pytest.raises(size.SizingError, match=r"ldo_essf at \w+: M5 has VDS"):
        size.check_corners("ldo_essf", devices, conditions, sizer, uc1, table_root)


def test_prediction_on_the_bench_keeps_its_sign(table_root):
    corner, sizing, circuit, op = _model("ldo_essf", "tt", table_root)
    figures = buffer.predict("ldo_essf", circuit, op)
    assert figures["rout_full_ohm"] == pytest.approx(sizing["predictions"]["tt"]["rout_full_ohm"], rel=1e-5)
    op.devices["M6"] = dict(op.devices["M6"], gm=-op.devices["M6"]["gm"])
    assert circuit.impedance(op, "OUT") < 0
    with pytest.raises(buffer.BufferError, match="ldo_essf: .* output resistance of -"):
        buffer.predict("ldo_essf", circuit, op)
